package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

package require gorse::liberty
package require gorse::char
package require gorse::check

set cases [file join $root tests cases char]
source [file join $cases more_build.tcl]
source [file join $cases hand_run.tcl]

set scratch [file join $root build tests disable]
file delete -force -- $scratch
file mkdir $scratch

set corner tt_025C_0v90
set context [::gorse::char::context ebufn_4 $corner -build [more_build [file join $scratch build]]]

# step rule

proc disable_job {} {
  dict create output Z group 2 pin TE_B type three_state_disable edge rise out_edge fall data 1
}

proc enable_job {} {
  dict create output Z group 1 pin TE_B type three_state_enable edge fall out_edge rise data 1
}

test step-1.1 {a disable's step is its delay at the fastest slew over disable_steps, however long its transition} -body {
  lmap transition {5.19e-9 5.19e-6} {format %.4g [::gorse::char::largest_step [disable_job] $transition 1.6e-9]}
} -result {1.25e-11 1.25e-11}

test step-1.2 {any other arc's step is a sixteenth of its transition, whatever its delay} -body {
  lmap delay {5e-9 5e-12} {format %.4g [::gorse::char::largest_step [enable_job] 1.6e-10 $delay]}
} -result {1e-11 1e-11}

test step-1.3 {a negative disable delay gives the step of its magnitude} -body {
  format %.4g [::gorse::char::largest_step [disable_job] 1e-9 -2.56e-10]
} -result 2e-12

test step-1.4 {a disable whose delay at the fastest slew is zero fails} -body {
  ::gorse::char::largest_step [disable_job] 1e-9 0.0
} -returnCodes error -match glob -result {*Z fall disable*delay of 0.0 s*}

test step-1.5 {a garbled delay fails} -body {
  ::gorse::char::largest_step [disable_job] 1e-9 1.6e-9x
} -returnCodes error -match glob -result {*Z fall disable*delay of 1.6e-9x s*}

test step-1.6 {a garbled transition fails} -body {
  ::gorse::char::largest_step [enable_job] {} 1e-9
} -returnCodes error -match glob -result {*Z rise enable*transition of  s*}

# pilot results at both loads of one disable: the step follows the delay between them, not the transition
test step-1.7 {a sweep point of a disable takes its step from the pilot's delay at its load} -body {
  set job [lindex [lmap job [::gorse::char::arc_jobs $context] {
    expr {[dict get $job type] eq "three_state_disable" && [dict get $job data] == 1 ? $job : [continue]}
  }] 0]
  set pilot [list [dict merge $job {load 1e-15 delay 1e-9 slew 5e-9 moved {}}] \
    [dict merge $job {load 3e-15 delay 3e-9 slew 15e-9 moved {}}]]
  set point [lindex [::gorse::char::sweep_points $context $pilot [list [list $job 4e-11 1.5e-15]]] 0]
  format %.4g [dict get $point step]
} -result 1.172e-11

# the written disable tables of the committed sample against a plain deck at a fixed time step, run at
# that step and at half of it

proc hand_delays_of {folder} {
  set found [measured $folder {t0 t1 z0_start z1_start z0_mark z1_mark}]
  dict create rise [expr {[dict get $found z0_mark] - [dict get $found t0]}] \
    fall [expr {[dict get $found z1_mark] - [dict get $found t1]}]
}

# the 0 to Z point is on the grid, the 1 to Z point in the last interval of both axes
set rise_point {36.196e-12 0.5e-15}
set fall_point {4.60e-9 17.1e-15}

proc hand_delays {step} {
  set vdd [dict get $::context vdd]
  set start 2e-9
  lassign $::rise_point rise_slew rise_load
  lassign $::fall_point fall_slew fall_load
  set rise_ramp [::gorse::char::ramp_of $::context $rise_slew rise]
  set fall_ramp [::gorse::char::ramp_of $::context $fall_slew rise]
  set fields [list {*}[hand_fields $::context] {{pull}} [::gorse::char::pull_of $::corner] \
    {{start}} $start {{end0}} [expr {$start + $rise_ramp}] {{end1}} [expr {$start + $fall_ramp}] \
    {{load0}} $rise_load {{load1}} $fall_load {{sampled}} [expr {$start + 1e-12}] \
    {{tenth}} [expr {0.1 * $vdd}] {{middle}} [expr {[dict get $::context thresholds input_rise] * $vdd}] \
    {{step}} $step {{stop}} [expr {$start + max($rise_ramp, $fall_ramp) + 5e-9}]]
  return [hand_delays_of [hand_run step_$step hand_disable.sp $fields]]
}

proc written_disable {edge point} {
  set library [::gorse::liberty::parse_file [file join $::root liberty $::corner sky130_fd_sc_hd__ebufn_4.lib]]
  set cell [lindex [::gorse::liberty::children_of $library cell] 0]
  set groups [lmap group [::gorse::check::written_groups $cell [::gorse::check::templates $library]] {
    expr {[dict get $group type] eq "three_state_disable" ? $group : [continue]}
  }]
  if {[llength $groups] != 1} {
    error "the sample holds [llength $groups] disable groups of Z, not one"
  }
  lassign [dict get [lindex $groups 0] tables cell_$edge] index_1 index_2 rows
  lassign $point slew load
  return [expr {1e-9 * [::gorse::liberty::lookup $index_1 $index_2 $rows [expr {$slew / 1e-9}] [expr {$load / 1e-12}]]}]
}

proc against_bound {written direct} {
  set bound [expr {max(0.05 * abs($direct), 2e-12)}]
  if {abs($written - $direct) <= $bound} {
    return within
  }
  return "written [format %.4g $written] s, direct [format %.4g $direct] s, [format %.2f [expr {($written - $direct) / $bound}]] times the bound"
}

test fine-2.1 {halving the hand runs' 2 ps step moves each disable delay by under a tenth of the bound} -body {
  set ::coarse [hand_delays 2e-12]
  set ::fine [hand_delays 1e-12]
  lmap edge {rise fall} {
    set direct [dict get $::fine $edge]
    expr {abs([dict get $::coarse $edge] - $direct) < 0.1 * max(0.05 * abs($direct), 2e-12)}
  }
} -result {1 1}

test fine-2.2 {the two hand delays differ by more than ten bounds, so swapped edges fail 2.3 and 2.4} -body {
  set rise [dict get $::fine rise]
  set fall [dict get $::fine fall]
  expr {abs($rise - $fall) > 10 * 0.05 * max($rise, $fall)}
} -result 1

test fine-2.3 {written disable cell_rise (0 to Z, A low) at 36.2 ps and 0.5 fF against the hand run} -body {
  against_bound [written_disable rise $rise_point] [dict get $::fine rise]
} -result within

test fine-2.4 {written disable cell_fall (1 to Z, A high) at 4.60 ns and 17.1 fF against the hand run} -body {
  against_bound [written_disable fall $fall_point] [dict get $::fine fall]
} -result within

cleanupTests
