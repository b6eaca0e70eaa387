package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

package require gorse::liberty
package require gorse::char

set cases [file join $root tests cases char]
source [file join $cases small_build.tcl]

set scratch [file join $root build tests char]
file delete -force -- $scratch
file mkdir $scratch

set header [::gorse::liberty::remove_children [::gorse::liberty::parse_file [file join $cases small_kit.lib]] cell]

proc numbers {values} {
  lmap value $values {format %.5g $value}
}

proc gorse {args} {
  set status [catch {exec [info nameofexecutable] [file join $::root bin gorse] {*}$args 2>@1} output]
  if {$status && [lindex $::errorCode 0] eq "CHILDSTATUS"} {
    set status [lindex $::errorCode 2]
  }
  return [list $status $output]
}

proc files_under {folder} {
  if {![file isdirectory $folder]} {
    return {}
  }
  return [lsort [split [string trim [exec find $folder -type f]] \n]]
}

# units

test unit-1.1 {time, power and capacitance units} -body {
  numbers [lmap text {1ns 1nW {"pf"} 1pf 1ps} {::gorse::char::unit_value $text}]
} -result {1e-09 1e-09 1e-12 1e-12 1e-12}

test unit-1.2 {a unit that is not one} -body {
  ::gorse::char::unit_value "1 furlong"
} -returnCodes error -result {unit '1 furlong' is not understood}

test unit-1.3 {an empty unit} -body {
  ::gorse::char::unit_value ""
} -returnCodes error -result {unit '' is not understood}

test unit-1.4 {a garbled number in a unit is named in the error} -body {
  ::gorse::char::unit_value 1.2.3ns
} -returnCodes error -match glob -result {*1.2.3ns*}

test units-2.1 {units of the header} -body {
  set units [::gorse::char::units $header]
  list [numbers [dict get $units time]] [numbers [dict get $units capacitance]] [numbers [dict get $units power]]
} -result {1e-09 1e-12 1e-09}

test units-2.2 {capacitance scale multiplies the unit} -body {
  set scaled [::gorse::liberty::set_complex $header capacitive_load_unit {1000 {"ff"}}]
  numbers [dict get [::gorse::char::units $scaled] capacitance]
} -result {1e-12}

test units-2.3 {a header without leakage_power_unit names the attribute} -body {
  ::gorse::char::units [::gorse::liberty::remove_attrs $header leakage_power_unit]
} -returnCodes error -match glob -result {*leakage_power_unit*}

test units-2.4 {a header without capacitive_load_unit} -body {
  ::gorse::char::units [::gorse::liberty::remove_attrs $header capacitive_load_unit]
} -returnCodes error -match glob -result {*has no complex attribute capacitive_load_unit}

# thresholds

test thresholds-3.1 {shares of the swing from the header} -body {
  set found [::gorse::char::thresholds $header]
  lmap key {input_rise input_fall output_rise output_fall lower_rise lower_fall upper_rise upper_fall derate} {
    format %.4g [dict get $found $key]
  }
} -result {0.5 0.5 0.5 0.5 0.2 0.2 0.8 0.8 1}

test thresholds-3.2 {every attribute lands under its own key} -body {
  set changed $header
  foreach {name value} {
    input_threshold_pct_rise 41 input_threshold_pct_fall 42 output_threshold_pct_rise 43 output_threshold_pct_fall 44
    slew_lower_threshold_pct_rise 11 slew_lower_threshold_pct_fall 12
    slew_upper_threshold_pct_rise 91 slew_upper_threshold_pct_fall 92 slew_derate_from_library 0.6
  } {
    set changed [::gorse::liberty::set_attr $changed $name $value]
  }
  set found [::gorse::char::thresholds $changed]
  lmap key {input_rise input_fall output_rise output_fall lower_rise lower_fall upper_rise upper_fall derate} {
    format %.4g [dict get $found $key]
  }
} -result {0.41 0.42 0.43 0.44 0.11 0.12 0.91 0.92 0.6}

test thresholds-3.3 {a header without slew_lower_threshold_pct_rise} -body {
  ::gorse::char::thresholds [::gorse::liberty::remove_attrs $header slew_lower_threshold_pct_rise]
} -returnCodes error -result {the header has no number for slew_lower_threshold_pct_rise}

test thresholds-3.4 {a garbled threshold} -body {
  ::gorse::char::thresholds [::gorse::liberty::set_attr $header output_threshold_pct_fall {"half"}]
} -returnCodes error -result {the header has no number for output_threshold_pct_fall}

test thresholds-3.5 {a derate of zero} -body {
  ::gorse::char::thresholds [::gorse::liberty::set_attr $header slew_derate_from_library 0]
} -returnCodes error -result {the header has no usable slew_derate_from_library}

test thresholds-3.6 {a negative derate} -body {
  ::gorse::char::thresholds [::gorse::liberty::set_attr $header slew_derate_from_library -1]
} -returnCodes error -result {the header has no usable slew_derate_from_library}

test thresholds-3.7 {a small positive derate is kept} -body {
  dict get [::gorse::char::thresholds [::gorse::liberty::set_attr $header slew_derate_from_library 1e-6]] derate
} -result 1e-6

test thresholds-3.8 {a lower slew threshold at the upper one fails} -body {
  ::gorse::char::thresholds [::gorse::liberty::set_attr $header slew_lower_threshold_pct_rise 80]
} -returnCodes error -match glob -result {*slew_*_threshold_pct_rise*}

# geometric axes

test geometric-4.1 {end points are exact} -body {
  set values [::gorse::char::geometric 0.01 1.5 7]
  list [expr {[lindex $values 0] == 0.01}] [expr {[lindex $values end] == 1.5}] [llength $values]
} -result {1 1 7}

test geometric-4.2 {the ratio of neighbours is constant} -body {
  set values [::gorse::char::geometric 0.0005 0.181284 7]
  set ratio [expr {pow(0.181284 / 0.0005, 1.0 / 6)}]
  set worst 0.0
  foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
    set worst [expr {max($worst, abs($high / $low / $ratio - 1))}]
  }
  expr {$worst < 1e-12}
} -result 1

test geometric-4.3 {two points are the ends} -body {
  ::gorse::char::geometric 0.01 1.5 2
} -result {0.01 1.5}

test geometric-4.4 {one point} -body {
  ::gorse::char::geometric 0.01 1.5 1
} -returnCodes error -match glob -result {a geometric axis needs*}

test geometric-4.5 {a low end of zero} -body {
  ::gorse::char::geometric 0 1.5 7
} -returnCodes error -match glob -result {a geometric axis needs*}

test geometric-4.6 {a high end equal to the low end} -body {
  ::gorse::char::geometric 0.01 0.01 7
} -returnCodes error -match glob -result {a geometric axis needs*}

test geometric-4.7 {a high end below the low end} -body {
  ::gorse::char::geometric 1.5 0.01 7
} -returnCodes error -match glob -result {a geometric axis needs*}

test geometric-4.8 {a count that is not a whole number} -body {
  ::gorse::char::geometric 0.01 1.5 2.5
} -returnCodes error -match glob -result {a geometric axis needs*}

test geometric-4.9 {a garbled count} -body {
  ::gorse::char::geometric 0.01 1.5 seven
} -returnCodes error -match glob -result {a geometric axis needs*}

# slowest side state

proc result {group edge slew load delay state} {
  dict create output Y group $group out_edge $edge input_slew $slew load $load delay $delay slew 5e-11 state $state
}

set faster [result 0 rise 1e-11 1e-15 2e-11 {B 0}]
set slower [result 0 rise 1e-11 1e-15 3e-11 {B 1}]
set elsewhere [result 1 rise 1e-11 1e-15 9e-11 {B 0}]

test worst-5.1 {the slower state wins, slower last} -body {
  ::gorse::char::worst_at [list $faster $slower] Y 0 rise delay 1e-11 1e-15
} -result 3e-11

test worst-5.2 {the slower state wins, slower first} -body {
  ::gorse::char::worst_at [list $slower $faster] Y 0 rise delay 1e-11 1e-15
} -result 3e-11

test worst-5.3 {another group at the same point does not count} -body {
  ::gorse::char::worst_at [list $faster $elsewhere] Y 0 rise delay 1e-11 1e-15
} -result 2e-11

test worst-5.4 {a point with no result} -body {
  ::gorse::char::worst_at [list $faster $slower] Y 0 rise delay 2e-11 1e-15
} -returnCodes error -match glob -result {no result for Y group 0 rise delay at slew 2e-11, load 1e-15*}

proc slow_result {delay slew state} {
  dict create output Y group 0 out_edge rise input_slew 1e-11 load 1e-15 delay $delay slew $slew state $state
}

test worst-5.6 {the transition is that of the slowest delay, slower last} -body {
  ::gorse::char::worst_at [list [slow_result 2e-11 9e-11 {B 0}] [slow_result 3e-11 4e-11 {B 1}]] Y 0 rise slew 1e-11 1e-15
} -result 4e-11

test worst-5.7 {the transition is that of the slowest delay, slower first} -body {
  ::gorse::char::worst_at [list [slow_result 3e-11 4e-11 {B 1}] [slow_result 2e-11 9e-11 {B 0}]] Y 0 rise slew 1e-11 1e-15
} -result 4e-11

test worst-5.10 {states of equal delay give the larger transition} -body {
  ::gorse::char::worst_at [list [slow_result 100e-12 4e-11 {B 1}] [slow_result 100e-12 6e-11 {B 0}]] Y 0 rise slew 1e-11 1e-15
} -result 6e-11

test worst-5.11 {states of equal delay give the larger transition, larger first} -body {
  ::gorse::char::worst_at [list [slow_result 100e-12 6e-11 {B 0}] [slow_result 100e-12 4e-11 {B 1}]] Y 0 rise slew 1e-11 1e-15
} -result 6e-11

test worst-5.5 {an edge with no result} -body {
  ::gorse::char::worst_at [list $faster $slower] Y 0 fall delay 1e-11 1e-15
} -returnCodes error -match glob -result {no result for Y group 0 fall delay*}

# interval checks on a 2x2 grid with its centre as the one check point

set grid_slews {1e-11 3e-11}
set grid_loads {1e-15 3e-15}
set centre {{2e-11 2e-15 both 0 0}}

proc synthetic {corner delays} {
  set results {}
  foreach slew $::grid_slews {
    foreach load $::grid_loads {
      lappend results [result 0 fall $slew $load $corner {}]
    }
  }
  set index 0
  foreach delay $delays {
    lappend results [result 0 fall 2e-11 2e-15 $delay [list B [incr index]]]
  }
  return $results
}

proc misses {results} {
  set index [::gorse::char::worst_index $results]
  set records [::gorse::char::interval_errors $index {Y 0 fall} $::grid_slews $::grid_loads $::centre 0.025 1e-12]
  lmap miss $records {
    if {[dict get $miss ratio] <= 1} continue
    list [dict get $miss kind] [dict get $miss axes] [format %.5g [dict get $miss direct]] [format %.5g [dict get $miss table]]
  }
}

test misses-6.1 {just past 2.5 per cent is reported} -body {
  misses [synthetic 100e-12 102.6e-12]
} -result {{delay both 1.026e-10 1e-10}}

test misses-6.2 {just inside 2.5 per cent is not} -body {
  misses [synthetic 100e-12 102.5e-12]
} -result {}

test misses-6.3 {just past 1 ps where 2.5 per cent is smaller} -body {
  misses [synthetic 20e-12 21.05e-12]
} -result {{delay both 2.105e-11 2e-11}}

test misses-6.4 {just inside 1 ps where 2.5 per cent is smaller} -body {
  misses [synthetic 20e-12 20.95e-12]
} -result {}

test misses-6.5 {a direct value below the table counts too} -body {
  misses [synthetic 20e-12 18.95e-12]
} -result {{delay both 1.895e-11 2e-11}}

test misses-6.6 {the slower of two states at the check point, slower last} -body {
  misses [synthetic 100e-12 {100e-12 102.6e-12}]
} -result {{delay both 1.026e-10 1e-10}}

test misses-6.7 {the slower of two states at the check point, slower first} -body {
  misses [synthetic 100e-12 {102.6e-12 100e-12}]
} -result {{delay both 1.026e-10 1e-10}}

test misses-6.8 {a check point with no direct run} -body {
  misses [lrange [synthetic 100e-12 100e-12] 0 end-1]
} -returnCodes error -match glob -result {no result for Y group 0 fall delay at slew 2e-11, load 2e-15*}

# small helpers

test middles-7.1 {midpoints of neighbours} -body {
  ::gorse::char::middles {1 2 4}
} -result {1.5 3.0}

test middles-7.2 {one value has no middle} -body {
  ::gorse::char::middles {1}
} -result {}

test when-8.1 {a state as a when string} -body {
  ::gorse::char::state_when {A 1 B 0}
} -result {A&!B}

test when-8.2 {pin order is kept} -body {
  ::gorse::char::state_when {C 0 A 1 B 1}
} -result {!C&A&B}

# arc jobs

proc job_context {output function inputs} {
  dict create outputs [list $output] inputs $inputs functions [dict create $output $function] \
    disabled [dict create $output ""]
}

proc find_job {jobs pin edge} {
  foreach job $jobs {
    if {[dict get $job pin] eq $pin && [dict get $job edge] eq $edge} {
      return $job
    }
  }
  error "no job for $pin $edge"
}

test jobs-9.1 {nor3 has three groups of one state, two edges each} -body {
  llength [::gorse::char::arc_jobs [job_context Y (!A&!B&!C) {A B C}]]
} -result 6

test jobs-9.2 {every nor3 edge is inverted} -body {
  lmap job [::gorse::char::arc_jobs [job_context Y (!A&!B&!C) {A B C}]] {
    list [dict get $job pin] [dict get $job edge] [dict get $job out_edge]
  }
} -result {{A rise fall} {A fall rise} {B rise fall} {B fall rise} {C rise fall} {C fall rise}}

test jobs-9.3 {nor3 A rising holds B and C low} -body {
  set job [find_job [::gorse::char::arc_jobs [job_context Y (!A&!B&!C) {A B C}]] A rise]
  list [dict get $job out_edge] [dict get $job levels]
} -result {fall {A {0 1} B {0 0} C {0 0}}}

test jobs-9.4 {nand2 B falling holds A high} -body {
  set job [find_job [::gorse::char::arc_jobs [job_context Y {(!A) | (!B)} {A B}]] B fall]
  list [dict get $job out_edge] [dict get $job levels]
} -result {rise {A {1 1} B {1 0}}}

test jobs-9.5 {buf is positive unate} -body {
  set jobs [::gorse::char::arc_jobs [job_context X (A) {A}]]
  set job [find_job $jobs A rise]
  list [llength $jobs] [dict get $job out_edge] [dict get $job levels]
} -result {2 rise {A {0 1}}}

# input ramp

proc ramp_context {lower upper derate} {
  dict create thresholds [dict create lower_rise $lower upper_rise $upper lower_fall $lower upper_fall $upper derate $derate]
}

test ramp-10.1 {20-80 with no derate stretches the slew by 1/0.6} -body {
  format %.5g [::gorse::char::ramp_of [ramp_context 0.2 0.8 1] 1e-11]
} -result 1.6667e-11

test ramp-10.2 {10-90 with a derate of 0.5} -body {
  format %.5g [::gorse::char::ramp_of [ramp_context 0.1 0.9 0.5] 1e-11]
} -result 6.25e-12

test ramp-10.4 {a falling edge takes its own thresholds} -body {
  set context [dict create thresholds [dict create lower_rise 0.2 upper_rise 0.8 lower_fall 0.1 upper_fall 0.9 derate 1]]
  list [format %.5g [::gorse::char::ramp_of $context 1e-11 rise]] [format %.5g [::gorse::char::ramp_of $context 1e-11 fall]]
} -result {1.6667e-11 1.25e-11}

test ramp-10.3 {thresholds read from the header} -body {
  format %.5g [::gorse::char::ramp_of [dict create thresholds [::gorse::char::thresholds $header]] 1.5e-9]
} -result 2.5e-09

# contexts and bad input

test context-11.1 {the small build gives a context} -body {
  set build [small_build [file join $scratch good]]
  set context [::gorse::char::context inv_1 tt_025C_1v80 -build $build]
  lmap key {name ports inputs outputs functions stages vdd} {dict get $context $key}
} -result {sky130_fd_sc_hd__inv_1 {A VGND VNB VPB VPWR Y} A Y {Y (!A)} {} 1.8}

test context-11.2 {PDK_ROOT unset} -setup {
  set build [small_build [file join $scratch unset]]
  set saved $::env(PDK_ROOT)
  unset ::env(PDK_ROOT)
} -body {
  ::gorse::char::context inv_1 tt_025C_1v80 -build $build
} -cleanup {
  set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {PDK_ROOT is not set*}

test context-11.3 {a build folder without header.tcl} -setup {
  set build [small_build [file join $scratch headless]]
  file delete [file join $build header.tcl]
} -body {
  ::gorse::char::context inv_1 tt_025C_1v80 -build $build
} -returnCodes error -match glob -result {kit header */headless/header.tcl is missing*}

test context-11.4 {a netlist port that the Liberty lacks} -body {
  set build [small_build [file join $scratch extra] X]
  ::gorse::char::context inv_1 tt_025C_1v80 -build $build
} -returnCodes error -result {sky130_fd_sc_hd__inv_1: the netlist port X is not a pin of its Liberty}

test kit-11.5 {a kit that is not under PDK_ROOT} -body {
  ::gorse::char::kit_root nokit
} -returnCodes error -match glob -result {kit nokit is not in PDK_ROOT*}

test kit-11.6 {a cell the kit netlist does not have} -body {
  set spice [::gorse::char::read_text [::gorse::char::kit_file sky130A sky130_fd_sc_hd spice]]
  ::gorse::char::subckt_text $spice sky130_fd_sc_hd__nokit_1
} -returnCodes error -result {cell sky130_fd_sc_hd__nokit_1 is not in the kit's SPICE netlist}

test kit-11.7 {gorse netlists with a cell the kit does not have} -body {
  set build [file join $scratch nokit_netlists]
  lassign [gorse netlists -cells nokit_1 -build $build] status output
  list $status [string match {*sky130_fd_sc_hd__nokit_1 is not in*} $output] [files_under $build]
} -result {1 1 {}}

# ngspice runs and their logs

set failing_deck {gorse-scale rc check with a measurement that cannot succeed
vin in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 10p 10n
meas tran tx when v(out)=5 rise=1
echo point 1 delay=$&tx
quit
.endc
.end
}

test run-11.8 {a failed measurement fails the run} -body {
  ::gorse::char::run_deck $failing_deck -root [file join $scratch runs]
} -returnCodes error -match glob -result {ngspice run of */deck.sp failed: *measure*tx*}

test run-11.9 {the log of a failed measurement gives no number} -body {
  catch {::gorse::char::run_deck $failing_deck -root [file join $scratch runs]}
  set log [file join [file dirname [lindex $::errorCode 2]] ngspice.log]
  ::gorse::char::read_points $log 1 delay
} -returnCodes error -match glob -result {read_points: */ngspice.log line * has delay=""*}

test points-11.10 {a result file missing a point line} -body {
  ::gorse::char::read_points [file join $cases points_missing.txt] 3 {delay slew}
} -returnCodes error -match glob -result {read_points: */points_missing.txt has no line for point 2 of 3}

test points-11.11 {a result file with a garbled point line} -body {
  ::gorse::char::read_points [file join $cases points_garbled.txt] 3 {delay slew}
} -returnCodes error -match glob -result {read_points: */points_garbled.txt line 3 has delay="4.2e-11slew=3.0e-11"*}

test parse-11.12 {gorse parse on a garbled Liberty file} -body {
  lassign [gorse parse [file join $cases garbled.lib]] status output
  list $status [string match "gorse parse: [file join $cases garbled.lib]:8: *" $output]
} -result {1 1}

# inner stages

test stages-12.1 {buf_8 has one inner stage} -body {
  ::gorse::char::stage_nodes [::gorse::char::netlist_copy sky130A sky130_fd_sc_hd sky130_fd_sc_hd__buf_8]
} -result a_27_47_h

test stages-12.2 {the series node of nand2_1 drives no gate} -body {
  ::gorse::char::stage_nodes [::gorse::char::netlist_copy sky130A sky130_fd_sc_hd sky130_fd_sc_hd__nand2_1]
} -result {}

# fingers, which the runs' init would read otherwise than the kit's spinit

test netlist-13.1 {a device with fingers fails, naming the cell and the line} -body {
  ::gorse::char::unfingered nokit_cell ".subckt nokit_cell A Y VGND VNB VPB VPWR\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=840000u l=150000u nf=2\n.ends"
} -returnCodes error -result {nokit_cell has a device with fingers, which the runs' .spiceinit does not read as the kit's spinit does: X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=840000u l=150000u nf=2}

test netlist-13.2 {no listed cell has a device with fingers} -body {
  source [file join $root config cells.tcl]
  lmap cell $cells {
    expr {[string length [::gorse::char::netlist_copy sky130A sky130_fd_sc_hd sky130_fd_sc_hd__$cell]] > 0}
  }
} -result {1 1 1 1 1 1 1 1}

file delete -force -- $scratch
cleanupTests
