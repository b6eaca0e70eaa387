package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

package require gorse::liberty

set cases [file join $root tests cases map]
set scratch [file join $root build tests map]
file delete -force -- $scratch
file mkdir $scratch

proc run {program args} {
  set status [catch {exec {*}$program {*}$args 2>@1} output]
  if {$status && [lindex $::errorCode 0] eq "CHILDSTATUS"} {
    set status [lindex $::errorCode 2]
  }
  return [list $status [regsub {\nchild process exited abnormally$} $output ""]]
}

proc gorse {args} {
  run [list [info nameofexecutable] [file join $::root bin gorse]] {*}$args
}

proc map {args} {
  run [list [info nameofexecutable] [file join $::root synth map.tcl]] -out [file join $::scratch run] {*}$args
}

proc library {name} {
  file join $::scratch $name
}

proc design {name} {
  list -design [file join $::cases $name.v] -top $name
}

# library cells named in the printed counts
proc used_cells {output} {
  lsort [regexp -all -inline {sky130_fd_sc_hd__\w+} $output]
}

# libraries

set merged [library samples.lib]
lassign [gorse merge $merged {*}[lsort [glob -directory [file join $root liberty tt_025C_1v80] *.lib]]] status output
if {$status} {
  error "the committed samples did not merge: $output"
}

# mapping

test map-1.1 {the small design maps onto the merged samples} -body {
  lassign [map $merged] status output
  list $status [regexp {\$_} $output] [expr {[llength [used_cells $output]] > 0}] \
    [regexp -line {^\s+[1-9]\d*  cells, area [0-9.]+$} $output] \
    [file exists [file join $scratch run mapped.v]]
} -result {0 0 1 1 1}

test map-1.2 {a library with buf_8 alone fails} -body {
  gorse subset $merged [library buf.lib] -cells buf_8
  lassign [map [library buf.lib]] status output
  list $status [string match "map: Yosys failed on small and [library buf.lib]*" $output]
} -result {1 1}

test map-1.3 {an inverter and a two-input NAND are enough, an inverter and a NOR3 are not} -body {
  gorse subset $merged [library inv_nand.lib] -cells {inv_1 nand2_1 buf_8}
  gorse subset $merged [library inv_nor.lib] -cells {inv_1 nor3_1 buf_8}
  lassign [map [library inv_nand.lib]] nand_status nand_output
  lassign [map [library inv_nor.lib]] nor_status nor_output
  list $nand_status [used_cells $nand_output] $nor_status [string match "map: Yosys failed*" $nor_output]
} -result {0 {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1} 1 1}

test map-1.5 {a library without a buffer maps, with ABC's map command} -body {
  gorse subset $merged [library unbuffered.lib] -cells {inv_1 nand2_1 nor3_1}
  lassign [map [library unbuffered.lib]] status output
  list $status [used_cells $output]
} -result {0 {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor3_1}}

# a scaled corner is written once it holds inv_1 and nand2_1; the subsets that such a corner can hold,
# each with the outcome that design review finding 21 gives: ABC counts a three-state cell in no class
test map-1.10 {an inverter and a NAND alone, or with a three-state buffer, do not map; with nor3_1 or buf_8 they do} -body {
  set found {}
  foreach {name cells} {pair {inv_1 nand2_1} three_state {inv_1 nand2_1 ebufn_4} nor {inv_1 nand2_1 nor3_1}
      buffer {inv_1 nand2_1 buf_8}} {
    gorse subset $merged [library $name.lib] -cells $cells
    lassign [map [library $name.lib]] status output
    lappend found $name $status [expr {$status ? [regexp {ABC script did not complete successfully} $output] : [used_cells $output]}]
  }
  set found
} -result {pair 1 1 three_state 1 1 nor 0 {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor3_1} buffer 0 {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1}}

# Yosys keeps the SCL form of a library on disk by path and time stamp, so both
# versions here get the same time stamp.
test map-1.4 {a library rewritten in place with the same time stamp maps with its new cells} -body {
  set path [library rewritten.lib]
  set stamp [clock scan "2026-01-01 00:00:00" -gmt 1]
  gorse subset $merged $path -cells {inv_1 nand2_1 buf_8}
  file mtime $path $stamp
  lassign [map $path] first_status
  gorse subset $merged $path -cells {inv_1 nor3_1 buf_8}
  file mtime $path $stamp
  lassign [map $path] second_status second
  list $first_status $second_status [string match "map: Yosys failed*" $second]
} -result {0 1 1}

test map-1.9 {one inverter is one library cell and passes} -body {
  map {*}[design inverter] $merged
} -result [list 0 "map: inverter on $merged\n       1  sky130_fd_sc_hd__inv_1\n       1  cells, area 2.760000"]

test map-1.6 {a design that places no cell fails} -body {
  map {*}[design constant] $merged
} -result [list 1 "map: constant uses no cell of $merged"]

test map-1.7 {an internal cell left in the netlist fails} -body {
  map {*}[design latch] $merged
} -result [list 1 "map: latch still holds internal cells on $merged: \$_DLATCH_P_ (1)"]

test map-1.8 {a cell that the library does not define fails} -body {
  map {*}[design blackbox] $merged
} -result [list 1 "map: blackbox holds cells that $merged does not define: spare (1)"]

# inputs and tools

test input-2.1 {a missing or garbled library fails} -body {
  lassign [map [library nokit.lib]] missing_status missing
  lassign [map [file join $root tests cases edit garbled.lib]] garbled_status garbled
  list $missing_status [string match "map: cannot read Liberty file *nokit.lib*" $missing] \
    $garbled_status [string match "map: *garbled.lib:49: *never closed*" $garbled]
} -result {1 1 1 1}

test input-2.2 {a library with no cell fails} -body {
  set library [::gorse::liberty::remove_children [::gorse::liberty::parse_file $merged] cell]
  ::gorse::liberty::write_file $library [library empty.lib]
  map [library empty.lib]
} -result [list 1 "map: [library empty.lib] holds no cell"]

test input-2.3 {a missing or garbled design fails} -body {
  lassign [map -design [file join $cases nokit.v] $merged] missing_status missing
  lassign [map {*}[design garbled] $merged] garbled_status garbled
  list $missing_status [string match "map: cannot read design *nokit.v" $missing] \
    $garbled_status [string match "map: Yosys failed on garbled*syntax error*" $garbled]
} -result {1 1 1 1}

test input-2.4 {no library argument fails} -body {
  lindex [map] 0
} -result 1

test tool-3.1 {a machine without yosys fails} -body {
  set saved $::env(PATH)
  try {
    set ::env(PATH) [file join $scratch empty]
    map $merged
  } finally {
    set ::env(PATH) $saved
  }
} -result {1 {map: yosys is not installed}}

file delete -force -- $scratch
cleanupTests
