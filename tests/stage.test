package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

package require gorse::scale
set cases [file join $root tests cases]
source [file join $cases char small_build.tcl]
set scratch [file join [temporaryDirectory] stage]
file delete -force -- $scratch
file mkdir $scratch
set ::gorse::char::quiet 1

proc case {name} {
  file join $::cases stage $name
}

proc near {value expected {tolerance 1e-9}} {
  expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc ps {value} {
  format %.3f [expr {$value * 1e12}]
}

# inv_1 at tt_025C_1v80 from the small kit, with its runs in the scratch folder
proc inv_context {} {
  if {![info exists ::inv_context]} {
    set build [small_build [file join $::scratch build]]
    set context [::gorse::char::context inv_1 tt_025C_1v80 -build $build]
    dict set context runs [file join $::scratch runs]
    set ::inv_context $context
  }
  return $::inv_context
}

# job 0 is A rising to Y falling, job 1 A falling to Y rising
proc inv_jobs {} {
  lmap job [::gorse::char::arc_jobs [inv_context]] {dict set job switching {}}
}

proc inv_surfaces {fineness} {
  if {![info exists ::inv_surfaces($fineness)]} {
    set stages [lmap job [inv_jobs] {::gorse::scale::output_stage $job}]
    set ::inv_surfaces($fineness) [::gorse::scale::sweep_stages [inv_context] $stages \
      [file join $::scratch surfaces$fineness] $fineness]
  }
  return $::inv_surfaces($fineness)
}

# a surface kept in tests/cases/stage, as sweep_stages returns it
proc kept_surface {name inputs outputs currents} {
  set path [case $name]
  dict create path $path digest [::gorse::char::digest_text [::gorse::char::read_text $path]] \
    inputs $inputs outputs $outputs currents $currents deck $path
}

# the constant-current case holds the node at the supply while the input is low and sinks a constant
# I0 of 100 uA once the input is past 20 mV; the wrong-sign case sources 50 uA there instead
proc case_currents {inputs high} {
  set currents {}
  foreach vin $inputs {
    foreach vout {-0.6 0.0 0.9 1.8 2.4} {
      lappend currents [expr {$vin == 0 ? 1e-3 * (1.8 - $vout) : $high}]
    }
  }
  return $currents
}

proc point {job slew load c cc {settle 2e-9} {step 2e-12}} {
  dict create job $job slew $slew load $load c $c cc $cc settle $settle step $step
}

# model points as fit targets; run_stage returns the output transition as slew, so the input slew is
# taken from the point
proc targets_of {points results {shift 0.0}} {
  set targets {}
  foreach point $points result $results {
    set job [dict get $point job]
    while {[llength $targets] <= $job} {
      lappend targets {}
    }
    lset targets $job end+1 [dict create slew [dict get $point slew] load [expr {[dict get $point load] + $shift}] \
      delay [dict get $result delay] transition [dict get $result slew]]
  }
  return $targets
}

proc fit_setting {name} {
  dict get [::gorse::scale::stage_config stage_fit] $name
}

# surface axes and lookup

test stage-1.1 {surface axes at 1.8 V: 25 mV steps, a third of the supply past each rail, halved at fineness 2} -body {
  lassign [::gorse::scale::surface_axes 1.8] inputs outputs
  lassign [::gorse::scale::surface_axes 1.8 2] fine_inputs fine_outputs
  list [llength $inputs] [format %.6g [lindex $inputs end]] [format %.4f [lindex $outputs 0]] [format %.4f [lindex $outputs end]] \
    [llength $outputs] [llength $fine_inputs] [llength $fine_outputs]
} -result {73 1.8 -0.5999 2.3999 121 145 241}

test stage-1.2 {surface axes keep their step count as the supply scales} -body {
  lassign [::gorse::scale::surface_axes 0.9] inputs outputs
  list [llength $inputs] [llength $outputs] [format %.6g [lindex $inputs end]] [format %.5f [expr {[lindex $inputs 1] - [lindex $inputs 0]}]]
} -result {73 121 0.9 0.01250}

# currents 1 to 9.5 uA, every corner apart; vin 1.5 V and vout 1.4 V lie off the grid in the last
# interval of both axes, at x = 2/3 and y = 1/3
set grid_surface [dict create inputs {0.0 0.9 1.8} outputs {-0.6 0.9 2.4} \
  currents {1e-6 2e-6 3e-6 4e-6 5.5e-6 7e-6 6e-6 8e-6 9.5e-6}]

test stage-1.3 {surface current off the grid in the last interval of both axes by hand} -body {
  # corners of the interval: (0.9, 0.9) 5.5, (0.9, 2.4) 7, (1.8, 0.9) 8, (1.8, 2.4) 9.5 uA
  set hand [expr {(2.0 / 9) * 5.5e-6 + (1.0 / 9) * 7e-6 + (4.0 / 9) * 8e-6 + (2.0 / 9) * 9.5e-6}]
  list [near [::gorse::scale::surface_current $grid_surface 1.5 1.4] $hand] [format %.4f [expr {$hand * 1e6}]]
} -result {1 7.6667}

test stage-1.4 {surface current at a grid point and at the first interval's middle} -body {
  list [near [::gorse::scale::surface_current $grid_surface 0.9 -0.6] 4e-6] \
    [near [::gorse::scale::surface_current $grid_surface 0.45 0.15] [expr {(1e-6 + 2e-6 + 4e-6 + 5.5e-6) / 4}]]
} -result {1 1}

test stage-1.5 {surface current on unequal input steps takes the interval that holds the input} -body {
  # vin 1.6 V lies between 1.5 and 1.8 V, where the current is 4 and 7 uA at every output
  set uneven [dict create inputs {0.0 1.2 1.5 1.8} outputs {-0.6 2.4} currents {1e-6 1e-6 2e-6 2e-6 4e-6 4e-6 7e-6 7e-6}]
  format %.4f [expr {[::gorse::scale::surface_current $uneven 1.6 0.9] * 1e6}]
} -result 5.0000

# surface files

test stage-1.6 {table2D text of the constant-current case is kept as written} -body {
  expr {[::gorse::scale::surface_text {0.0 0.02 0.9 1.8} {-0.6 0.0 0.9 1.8 2.4} [case_currents {0.0 0.02 0.9 1.8} -1e-4] \
    "a constant-current case"] eq [::gorse::char::read_text [case constant_current.table]]}
} -result 1

test stage-1.7 {a wrdata surface is read with the output voltage fastest} -body {
  ::gorse::scale::read_surface [case surface_good.txt] 6 deck.sp
} -result {0.00024 0.00011 -3e-5 1.2e-5 -0.00021 -0.00045}

# measured by the stage deck

test stage-2.1 {a surface of half the step moves neither edge of inv_1 by a tenth of the bound} -body {
  set points [list [point 0 1e-10 5e-15 0.5e-15 0.8e-15] [point 1 1e-10 5e-15 0.5e-15 0.8e-15]]
  set coarse [::gorse::scale::run_stage [inv_context] [inv_surfaces 1] [inv_jobs] $points]
  set fine [::gorse::scale::run_stage [inv_context] [inv_surfaces 2] [inv_jobs] $points]
  set moved {}
  foreach first $coarse second $fine {
    foreach name {delay slew} {
      set units [::gorse::scale::bound_units [dict get $second $name] [dict get $first $name]]
      puts "stage-2.1: [dict get $first job] $name [ps [dict get $first $name]] ps at fineness 1,\
        [ps [dict get $second $name]] ps at 2, [format %+.4f $units] bound"
      if {abs($units) > 0.1} {
        lappend moved [list [dict get $first job] $name $units]
      }
    }
  }
  list [llength $coarse] [llength $fine] $moved
} -result {2 2 {}}

set constant [kept_surface constant_current.table {0.0 0.02 0.9 1.8} {-0.6 0.0 0.9 1.8 2.4} \
  [case_currents {0.0 0.02 0.9 1.8} -1e-4]]

test stage-2.2 {a constant current's 20 to 80 per cent transition is (C + load) dV / I0} -body {
  set context [inv_context]
  set thresholds [dict get $context thresholds]
  set c 1e-15
  set load 5e-15
  set share [expr {[dict get $thresholds upper_fall] - [dict get $thresholds lower_fall]}]
  set hand [expr {($c + $load) * $share * [dict get $context vdd] / 1e-4 / [dict get $thresholds derate]}]
  set result [lindex [::gorse::scale::run_stage $context [dict create Y.A $constant] [inv_jobs] \
    [list [point 0 1e-12 $load $c [fit_setting coupling_low] 2e-10 1e-13]]] 0]
  puts "stage-2.2: transition [ps [dict get $result slew]] ps, by hand [ps $hand] ps"
  list [ps $hand] [expr {abs([dict get $result slew] / $hand - 1) < 0.01}]
} -result {64.800 1}

test stage-2.3 {the ramp's coupling delays a falling output by Cc Vdd / I0} -body {
  # delay = ((C + load) (Vdd - Vmid) + Cc Vdd) / I0 - ramp / 2, plus half the time the input takes
  # for its first 20 mV, over which the current grows from 0 to I0
  set context [inv_context]
  set vdd [dict get $context vdd]
  set ramp [::gorse::char::ramp_of $context 1e-12 rise]
  set results [::gorse::scale::run_stage $context [dict create Y.A $constant] [inv_jobs] \
    [list [point 0 1e-12 5e-15 1e-15 [fit_setting coupling_low] 2e-10 1e-13] [point 0 1e-12 5e-15 1e-15 1e-15 2e-10 1e-13]]]
  set found {}
  foreach result $results cc [list [fit_setting coupling_low] 1e-15] {
    set hand [expr {(6e-15 * $vdd * (1 - [dict get $context thresholds output_fall]) + $cc * $vdd) / 1e-4
      - $ramp / 2 + $ramp * 0.02 / $vdd / 2}]
    lappend found [ps $hand] [expr {abs([dict get $result delay] / $hand - 1) < 0.01}] \
      [expr {abs([dict get $result slew] / 64.8e-12 - 1) < 0.01}]
  }
  set found
} -result {53.194 1 1 71.176 1 1}

# inv_1's C and Cc fitted on direct runs at the plan's anchors of the committed axes, then the model
# against a direct run off the anchors; the reference misfit of inv_1 is about one bound at most
proc inv_direct {pairs} {
  set context [inv_context]
  set points {}
  foreach pair $pairs {
    lassign $pair index slew load
    set point [::gorse::char::timed_point $context [lindex [inv_jobs] $index] $slew $load 1e-9]
    dict set point stages {}
    dict set point step 1e-12
    lappend points $point
  }
  return [::gorse::char::run_settled $context $points]
}

test stage-3.1 {inv_1 at 0.1 ns and 5 fF: the fitted model within 2 bounds of a direct run on both edges} -body {
  set context [inv_context]
  set jobs [inv_jobs]
  set tables [dict get [::gorse::char::read_axes [file join $root config axes tt_025C_1v80.tcl]] cells inv_1 tables]
  set pairs {}
  set index 0
  foreach job $jobs {
    set table [dict get $tables [::gorse::char::job_key $job]]
    set slews [dict get $table slews]
    set loads [dict get $table loads]
    foreach i [::gorse::proof::anchor_indices [llength $slews] plan] {
      foreach j [::gorse::proof::anchor_indices [llength $loads] plan] {
        lappend pairs [list $index [lindex $slews $i] [lindex $loads $j]]
      }
    }
    incr index
  }
  lappend pairs {0 1e-10 5e-15} {1 1e-10 5e-15}
  set direct [inv_direct $pairs]

  # fit
  set points [lmap pair [lrange $pairs 0 end-2] {
    lassign $pair index slew load
    point $index $slew $load 0 0
  }]
  set targets [targets_of $points [lrange $direct 0 end-2]]
  set fitted [::gorse::scale::fit_capacitances $context [inv_surfaces 1] $jobs $targets]

  # the model off the anchors
  set checks [lrange $direct end-1 end]
  set model_points {}
  foreach fit $fitted check $checks index {0 1} {
    lappend model_points [point $index 1e-10 5e-15 [dict get $fit c] [dict get $fit cc] \
      [expr {4 * ([dict get $check delay] + 2 * [dict get $check slew])}] [expr {[dict get $check slew] / 16}]]
  }
  set modelled [::gorse::scale::run_stage $context [inv_surfaces 1] $jobs $model_points]
  set worst 0.0
  foreach fit $fitted check $checks result $modelled job $jobs {
    foreach name {delay slew} {
      set units [::gorse::scale::bound_units [dict get $result $name] [dict get $check $name]]
      puts "stage-3.1: inv_1 A [dict get $job edge] $name, model [ps [dict get $result $name]] ps, direct\
        [ps [dict get $check $name]] ps, misfit [format %+.3f $units] bound (C [format %.4g [dict get $fit c]] F,\
        Cc [format %.4g [dict get $fit cc]] F)"
      set worst [expr {max($worst, abs($units))}]
    }
  }
  puts "stage-3.1: worst misfit [format %.3f $worst] bound"
  list [llength $direct] [expr {$worst <= 2}]
} -result {34 1}

# hand values

test stage-4.1 {additive entry: a delay's residual added, a transition's ratio taken} -body {
  list [ps [::gorse::scale::stage_entry additive delay 50e-12 40e-12 38e-12 1.3]] \
    [ps [::gorse::scale::stage_entry additive slew 30e-12 20e-12 25e-12 1.3]]
} -result {52.000 24.000}

test stage-4.2 {carried entry: the residual times the stage factor in both kinds} -body {
  list [ps [::gorse::scale::stage_entry carried delay 50e-12 40e-12 38e-12 1.3]] \
    [ps [::gorse::scale::stage_entry carried slew 30e-12 20e-12 25e-12 1.3]]
} -result {52.600 23.500}

test stage-4.3 {model entry: the target's model as it is} -body {
  list [ps [::gorse::scale::stage_entry model delay 50e-12 40e-12 38e-12 1.3]] \
    [ps [::gorse::scale::stage_entry model slew 30e-12 20e-12 25e-12 1.3]]
} -result {50.000 30.000}

test stage-4.4 {an additive transition over a modelled zero is refused} -body {
  ::gorse::scale::stage_entry additive slew 30e-12 20e-12 0.0 1.3
} -returnCodes error -result {a modelled transition at the reference is not positive (0.0 s)}

# a 5 by 5 table (ps and fF) whose plan anchors are 0, 2 and 4 on both axes; slew 55 lies a quarter
# of the way from 40 to 100 and load 8 half way from 4 to 16 in the logarithm (a third in load)
set calibrated_job {output Y group 0 pin A type combinational edge rise out_edge fall levels {A {0 1}} state {} switching {}}
set calibrated_slews {10 20 40 55 100}
set calibrated_loads {1 2 4 8 16}

proc case_rows {formula} {
  lmap i {0 1 2 3 4} {lmap j {0 1 2 3 4} [list expr $formula]}
}

proc calibrated_model {} {
  dict create job $::calibrated_job factors {delay 1.3 slew 1.2} \
    target_model [dict create delay [case_rows {10 + 7 * $i + 3 * $j + 0.5 * $i * $j}] slew [case_rows {6 + 4 * $i + 5 * $j}]] \
    reference [dict create delay [case_rows {9 + 6 * $i + 2.5 * $j}] slew [case_rows {5 + 3 * $i + 4 * $j}]] \
    reference_model [dict create delay [case_rows {8.5 + 6.2 * $i + 2.4 * $j + 0.1 * $i * $j}] \
      slew [case_rows {5.5 + 2.9 * $i + 4.2 * $j}]]
}

# measured at the anchors, rows of slew 10, 40 and 100, columns of load 1, 4 and 16
proc calibrated_measured {} {
  set delays {{10.9 16.5 23.6} {24.4 32.3 39.4} {37.2 48.2 57.2}}
  set transitions {{6.2 15.1 26.3} {15.8 24.0 32.0} {23.9 33.0 41.5}}
  set results {}
  foreach slew {10 40 100} delay_row $delays transition_row $transitions {
    foreach load {1 4 16} delay $delay_row transition $transition_row {
      lappend results [dict merge $::calibrated_job [dict create input_slew $slew load $load delay $delay slew $transition]]
    }
  }
  ::gorse::scale::by_point $results
}

proc calibrated_table {kind} {
  ::gorse::scale::stage_calibrated [calibrated_model] additive plan $kind $::calibrated_slews $::calibrated_loads \
    [calibrated_measured]
}

test stage-4.5 {a calibrated delay takes the residual at an anchor and between anchors, linear in log load} -body {
  # entry T + R - M = 10.5 + 6.8 i + 3.1 j + 0.4 i j: 43.8 at (3, 3); residuals 0.4, -0.3, 1.1 and 0.7
  # at (2, 2), (2, 4), (4, 2) and (4, 4), with weights 3/8, 3/8, 1/8 and 1/8
  set found [calibrated_table delay]
  set table [dict get $found table]
  set hand [expr {43.8 + 0.375 * 0.4 + 0.375 * -0.3 + 0.125 * 1.1 + 0.125 * 0.7}]
  list [dict get $found anchor_slews] [dict get $found anchor_loads] [near [lindex $table 3 3] $hand] \
    [format %.4f $hand] [near [lindex $table 2 4] 39.4] [near [lindex $table 4 4] 57.2] [near [lindex $table 0 0] 10.9]
} -result {{10 40 100} {1 4 16} 1 44.0625 1 1 1}

test stage-4.6 {a calibrated transition takes the ratio at an anchor and between anchors} -body {
  # entry T R / M at (3, 3) is 33 x 26 / 26.8, and the anchors' ratios are measured over T R / M
  set found [calibrated_table slew]
  set table [dict get $found table]
  set r22 [expr {24.0 / (24.0 * 19 / 19.7)}]
  set r24 [expr {32.0 / (34.0 * 27 / 28.1)}]
  set r42 [expr {33.0 / (32.0 * 25 / 25.5)}]
  set r44 [expr {41.5 / (42.0 * 33 / 33.9)}]
  set hand [expr {33.0 * 26 / 26.8 * (0.375 * $r22 + 0.375 * $r24 + 0.125 * $r42 + 0.125 * $r44)}]
  list [near [lindex $table 3 3] $hand] [format %.4f $hand] [near [lindex $table 2 2] 24.0] \
    [near [lindex $table 4 2] 33.0] [near [lindex [dict get $found entry] 3 3] [expr {33.0 * 26 / 26.8}]]
} -result {1 32.4792 1 1 1}

test stage-4.7 {a calibrated table lacking a measured anchor fails naming the point} -body {
  set measured [calibrated_measured]
  dict unset measured [::gorse::char::job_id $calibrated_job] {100 16}
  ::gorse::scale::stage_calibrated [calibrated_model] additive plan delay $calibrated_slews $calibrated_loads $measured
} -returnCodes error -result {the reference has no run of Y group 0 A rise in state  at slew 100, load 16}

test stage-4.8 {the start capacitance from the two lightest loads of the fastest slew} -body {
  # s = k (C + load) with k = 10 ps/fF and C = 2 fF: 30 ps at 1 fF and 50 ps at 3 fF, so
  # C = (30 x 3 - 50 x 1) / (50 - 30) = 2 fF; the slower slew's points are left out
  set targets {
    {slew 2e-11 load 7e-15 delay 6e-11 transition 9e-11}
    {slew 1e-10 load 1e-15 delay 4e-11 transition 1e-11}
    {slew 2e-11 load 3e-15 delay 3e-11 transition 5e-11}
    {slew 2e-11 load 1e-15 delay 2e-11 transition 3e-11}
  }
  near [::gorse::scale::start_capacitance $targets] 2e-15
} -result 1

test stage-4.9 {the start capacitance falls back to 1 fF without a rise between the loads} -body {
  list [::gorse::scale::start_capacitance {{slew 2e-11 load 1e-15 delay 2e-11 transition 3e-11}
    {slew 2e-11 load 3e-15 delay 3e-11 transition 3e-11}}] \
    [::gorse::scale::start_capacitance {{slew 2e-11 load 1e-15 delay 2e-11 transition 3e-11}}]
} -result {1e-15 1e-15}

test stage-4.10 {the fit recovers the C and Cc that made its targets, within 1 per cent} -body {
  set points {}
  foreach index {0 1} {
    foreach slew {2e-11 1e-10 5e-10} {
      foreach load {1e-15 5e-15 2e-14} {
        lappend points [point $index $slew $load 0.5e-15 0.8e-15 3e-9]
      }
    }
  }
  set targets [targets_of $points [::gorse::scale::run_stage [inv_context] [inv_surfaces 1] [inv_jobs] $points]]
  set fitted [::gorse::scale::fit_capacitances [inv_context] [inv_surfaces 1] [inv_jobs] $targets]
  lmap fit $fitted {
    puts "stage-4.10: C [format %.5g [dict get $fit c]] F, Cc [format %.5g [dict get $fit cc]] F"
    list [expr {abs([dict get $fit c] / 0.5e-15 - 1) < 0.01}] [expr {abs([dict get $fit cc] / 0.8e-15 - 1) < 0.01}]
  }
} -result {{1 1} {1 1}}

# one residual whose slope in C alone asks for a step of -10 fF or -1 fF from C = Cc = 5 fF, and one whose
# slope in Cc alone asks for -10 fF
set search {low 1e-18 high 1e-12 coupling_low 1e-18 coupling_high 1e-13}

test stage-4.13 {a step that would take C below half its value stops at half; a smaller one is taken whole} -body {
  lmap residual {10.0 1.0} {
    lmap value [::gorse::scale::fit_step 5e-15 5e-15 [list $residual] {1e15} {0.0} 0.0 $search] {format %.4g $value}
  }
} -result {{2.5e-15 5e-15} {4e-15 5e-15}}

test stage-4.14 {a coupling step past its floor stops at the floor, and C is held within the same limit} -body {
  lmap value [::gorse::scale::fit_step 5e-15 5e-15 {10.0} {0.0} {1e15} 0.0 $search] {format %.4g $value}
} -result {5e-15 1e-18}

test stage-4.15 {a step up is held to the sum of C and Cc, and C never passes the top of its search} -body {
  list [lmap value [::gorse::scale::fit_step 5e-15 5e-15 {-100.0} {1e15} {0.0} 0.0 $search] {format %.4g $value}] \
    [lmap value [::gorse::scale::fit_step 8e-13 4e-14 {-1e3} {1e15} {0.0} 0.0 $search] {format %.4g $value}]
} -result {{1.5e-14 5e-15} {1e-12 4e-14}}

# targets of inv_1 A rise made by the model itself at 0.5 fF with the coupling given, on a 2 by 2 grid,
# their delays moved by shift
proc coupled_targets {cc {shift 0.0}} {
  set points {}
  foreach slew {2e-11 5e-10} {
    foreach load {1e-15 2e-14} {
      lappend points [point 0 $slew $load 0.5e-15 $cc 3e-9]
    }
  }
  set targets [targets_of $points [::gorse::scale::run_stage [inv_context] [inv_surfaces 1] [lrange [inv_jobs] 0 0] $points]]
  lmap row $targets {lmap target $row {dict set target delay [expr {[dict get $target delay] + $shift}]}}
}

test stage-4.11 {targets that want a coupling below zero hold Cc at its floor and settle, marking it} -body {
  set fit [lindex [::gorse::scale::fit_capacitances [inv_context] [inv_surfaces 1] [lrange [inv_jobs] 0 0] \
    [coupled_targets [fit_setting coupling_low] -2e-12]] 0]
  puts "stage-4.11: C [format %.5g [dict get $fit c]] F, Cc [format %.5g [dict get $fit cc]] F in [dict get $fit rounds] rounds"
  list [dict get $fit floor] [expr {[dict get $fit cc] <= 1.001 * [fit_setting coupling_low]}] \
    [expr {[dict get $fit rounds] < [fit_setting iterations]}]
} -result {1 1 1}

test stage-4.12 {a coupling of 0.05 fF, just above the floor, is recovered and not marked} -body {
  set fit [lindex [::gorse::scale::fit_capacitances [inv_context] [inv_surfaces 1] [lrange [inv_jobs] 0 0] \
    [coupled_targets 0.05e-15]] 0]
  puts "stage-4.12: C [format %.5g [dict get $fit c]] F, Cc [format %.5g [dict get $fit cc]] F"
  list [dict get $fit floor] [expr {abs([dict get $fit cc] / 0.05e-15 - 1) < 0.05}] [expr {abs([dict get $fit c] / 0.5e-15 - 1) < 0.01}]
} -result {0 1 1}

# bad input

proc stage_failure {script} {
  set code [catch {uplevel 1 $script} message options]
  list $code [dict get $options -errorcode] $message
}

test stage-5.1 {a surface file that was never written fails naming the deck} -body {
  stage_failure {::gorse::scale::read_surface [case absent.txt] 6 [file join runs key deck.sp]}
} -result [list 1 {GORSE STAGE} "the current surface of [file join runs key deck.sp] was never written ([case absent.txt] is missing)"]

test stage-5.2 {a garbled number in a surface fails naming the deck and line} -body {
  stage_failure {::gorse::scale::read_surface [case surface_garbled.txt] 6 deck.sp}
} -result [list 1 {GORSE STAGE} "the current surface of deck.sp: [case surface_garbled.txt] line 5 holds '-2.1O000000e-04', which is not a finite number"]

test stage-5.3 {a NaN in a surface fails naming the deck and line} -body {
  stage_failure {::gorse::scale::read_surface [case surface_nan.txt] 6 deck.sp}
} -result [list 1 {GORSE STAGE} "the current surface of deck.sp: [case surface_nan.txt] line 4 holds 'nan', which is not a finite number"]

test stage-5.4 {a surface one point short fails naming the deck} -body {
  stage_failure {::gorse::scale::read_surface [case surface_short.txt] 6 deck.sp}
} -result [list 1 {GORSE STAGE} "the current surface of deck.sp: [case surface_short.txt] holds 5 points, not 6"]

test stage-5.5 {a surface one point long fails too} -body {
  stage_failure {::gorse::scale::read_surface [case surface_good.txt] 5 deck.sp}
} -result [list 1 {GORSE STAGE} "the current surface of deck.sp: [case surface_good.txt] holds 6 points, not 5"]

# the sign check of inv_1's job given on a surface
proc sign_of {surface index} {
  set job [lindex [inv_jobs] $index]
  ::gorse::scale::check_stage_sign [inv_context] $surface [::gorse::scale::output_stage $job] \
    [::gorse::scale::arc_name [inv_context] $job]
}

set wrong_sign [kept_surface wrong_sign.table {0.0 0.9 1.8} {-0.6 0.0 0.9 1.8 2.4} [case_currents {0.0 0.9 1.8} 5e-5]]

test stage-5.6 {the wrong-sign case is kept as surface_text writes it} -body {
  expr {[::gorse::scale::surface_text {0.0 0.9 1.8} {-0.6 0.0 0.9 1.8 2.4} [dict get $wrong_sign currents] \
    "a wrong-sign case"] eq [::gorse::char::read_text [case wrong_sign.table]]}
} -result 1

test stage-5.7 {a surface that sources current after a rising input fails the falling arc by name} -body {
  stage_failure {sign_of $wrong_sign 0}
} -result [list 1 {GORSE STAGE} "sky130_fd_sc_hd__inv_1 A rise to Y fall: the current surface of [case wrong_sign.table]\
  gives 5e-05 A into the output at half the supply after the input's edge, the wrong sign for a fall output"]

test stage-5.8 {the same surface passes the rising arc, and the constant-current case both} -body {
  list [sign_of $wrong_sign 1] [sign_of $constant 0] [sign_of $constant 1]
} -result {{} {} {}}

test stage-5.9 {targets that need C below zero end the fit at the edge of its search, naming the arc} -body {
  # the targets were made at C 0.2 fF and are given 1 fF more load than they ran with
  set jobs [lrange [inv_jobs] 0 0]
  set points {}
  foreach slew {2e-11 2e-10} {
    foreach load {2e-15 1e-14} {
      lappend points [point 0 $slew $load 0.2e-15 0.8e-15 3e-9]
    }
  }
  set targets [targets_of $points [::gorse::scale::run_stage [inv_context] [inv_surfaces 1] $jobs $points] 1e-15]
  stage_failure {::gorse::scale::fit_capacitances [inv_context] [inv_surfaces 1] $jobs $targets}
} -match glob -result {1 {GORSE STAGE} {sky130_fd_sc_hd__inv_1 A rise to Y fall: the fitted C of 1e-18 F lies at the edge of its search (1e-18 to 1e-12 F)*}}

test stage-5.10 {on a 3 by 3 grid the same targets end the fit at the edge of its search} -body {
  set jobs [lrange [inv_jobs] 0 0]
  set points {}
  foreach slew {2e-11 1e-10 5e-10} {
    foreach load {1e-15 5e-15 2e-14} {
      lappend points [point 0 $slew $load 0.2e-15 0.8e-15 3e-9]
    }
  }
  set targets [targets_of $points [::gorse::scale::run_stage [inv_context] [inv_surfaces 1] $jobs $points] 1e-15]
  stage_failure {::gorse::scale::fit_capacitances [inv_context] [inv_surfaces 1] $jobs $targets}
} -match glob -result {1 {GORSE STAGE} {sky130_fd_sc_hd__inv_1 A rise to Y fall: the fitted C of 1e-18 F lies at the edge of its search (1e-18 to 1e-12 F)*}}

test stage-5.12 {targets made at a coupling past the top of its search end the fit at its ceiling, naming the arc} -body {
  stage_failure {::gorse::scale::fit_capacitances [inv_context] [inv_surfaces 1] [lrange [inv_jobs] 0 0] \
    [coupled_targets 2e-13]}
} -match glob -result {1 {GORSE STAGE} {sky130_fd_sc_hd__inv_1 A rise to Y fall: the fitted Cc of * F lies at the edge of its search (1e-18 to 1e-13 F)*}}

test stage-5.11 {an unknown stage form is refused in an entry and a table} -body {
  list [catch {::gorse::scale::stage_entry scaled delay 50e-12 40e-12 38e-12 1.3} message] $message \
    [catch {::gorse::scale::stage_table scaled slew {{3e-11}} {{2e-11}} {{2.5e-11}} 1.3} message] $message
} -result {1 {no stage form 'scaled'; the forms are additive, carried and model} 1 {no stage form 'scaled'; the forms are additive, carried and model}}

cleanupTests
