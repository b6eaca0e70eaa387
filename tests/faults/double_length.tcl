# deliberate test bug: doubles the channel length of X0 in the built nor3_1 netlist, the only
# pull-down that A drives, searches nor3_1's axes again into the copy's committed axes, since their
# stamp names the netlist, and rebuilds nor3_1 at tt_025C_1v80 from the damaged copy.
# signoff simulates the kit's own netlist, so the A to Y fall delay it measures no longer
# matches the rebuilt table.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set path [file join $root build netlists sky130_fd_sc_hd__nor3_1.spice]

set channel [open $path r]
set text [read $channel]
close $channel

set damaged [regsub -line {^(X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=\S+ l=)150000u} $text {\1300000u}]
if {$damaged eq $text} {
  puts stderr "double_length: X0 of nor3_1 was not found as expected in $path"
  exit 1
}

set channel [open $path w]
puts -nonewline $channel $damaged
close $channel

cd $root
exec tclsh bin/gorse axes -cell nor3_1 -corner tt_025C_1v80 -update >@ stdout 2>@ stderr
exec tclsh bin/gorse characterise -cell nor3_1 -corner tt_025C_1v80 >@ stdout 2>@ stderr
