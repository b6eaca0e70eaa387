set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require gorse::liberty

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set"
    exit 1
}
set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
    sky130_fd_sc_hd__tt_025C_1v80.lib]

# gorse parser
set start [clock milliseconds]
set library [::gorse::liberty::parse_file $path]
set parse_ms [expr {[clock milliseconds] - $start}]
set cells [llength [::gorse::liberty::children_of $library cell]]

# OpenSTA reader
set script [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    gorse-parse-speed-[pid].tcl]
set channel [open $script w]
puts $channel "set start \[clock milliseconds\]"
puts $channel "read_liberty [list $path]"
puts $channel "puts \"read_liberty_ms \[expr {\[clock milliseconds\] - \$start}\]\""
close $channel
set command [list sta -no_init -exit $script]
try {
    set log [exec {*}$command 2>@1]
} finally {
    file delete $script
}
if {![regexp -line {^read_liberty_ms (\d+)$} $log -> sta_ms]} {
    puts stderr "no timing in the OpenSTA log:\n$log"
    exit 1
}

puts "file            $path ([file size $path] bytes, $cells cells)"
puts "parse_file      $parse_ms ms (tclsh [info patchlevel], one run)"
puts "read_liberty    $sta_ms ms (OpenSTA, one run)"
puts "command         $command"
puts "sta script      set start \[clock milliseconds\]; read_liberty FILE;\
    puts \[expr {\[clock milliseconds\] - \$start}\]"
