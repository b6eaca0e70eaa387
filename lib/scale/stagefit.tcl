namespace eval ::gorse::scale {}

# a point's misfit in units of its bound, as the proof judges it
proc ::gorse::scale::bound_units {modelled wanted} {
  return [expr {($modelled - $wanted) / [::gorse::proof::bound $wanted]}]
}

# node capacitance from the transitions at the two lightest loads of the fastest slew, where the
# stage's current is nearly the same: s = k (C + load)
proc ::gorse::scale::start_capacitance {targets} {
  set fastest [tcl::mathfunc::min {*}[lmap target $targets {dict get $target slew}]]
  set column [lsort -real -index 1 [lmap target $targets {
    if {[dict get $target slew] != $fastest} continue
    list [dict get $target load] [dict get $target load] [dict get $target transition]
  }]]
  lassign [lindex $column 0] light - light_transition
  lassign [lindex $column 1] heavy - heavy_transition
  if {[llength $column] < 2 || !($heavy_transition > $light_transition)} {
    return 1e-15
  }
  return [expr {($light_transition * $heavy - $heavy_transition * $light) / ($heavy_transition - $light_transition)}]
}

# C and Cc of every job, each fitted by damped Gauss-Newton on its reference points (each {slew load
# delay transition}) with every delay and transition weighted by its bound; a fit that ends at the edge
# of its search or below zero fails, naming the arc
proc ::gorse::scale::fit_capacitances {context surfaces jobs targets} {
  set settings [stage_config stage_fit]
  foreach name {low high coupling_low coupling_high iterations} {
    if {![dict exists $settings $name]} {
      error "stage_fit in config/stage.tcl has no $name"
    }
  }
  dict with settings {}
  set count [llength $jobs]
  set state {}
  for {set index 0} {$index < $count} {incr index} {
    set start [expr {min(max([start_capacitance [lindex $targets $index]], 1e-16), $high / 4)}]
    dict set state $index [dict create trial [list $start [expr {max($start, 4 * $coupling_low)}]] \
      best {} cost Inf damping 1e-3 done 0 rounds 0]
  }

  for {set iteration 0} {$iteration < $iterations} {incr iteration} {
    # the trial of every open job and its two nudged copies, in one deck
    set points {}
    set owners {}
    dict for {index entry} $state {
      if {[dict get $entry done]} {
        continue
      }
      lassign [dict get $entry trial] c cc
      set nudge [expr {0.01 * ($c + $cc)}]
      foreach variant [list [list $c $cc] [list [expr {$c + $nudge}] $cc] [list $c [expr {$cc + $nudge}]]] {
        foreach target [lindex $targets $index] {
          lappend points [dict create job $index slew [dict get $target slew] load [dict get $target load] \
            c [lindex $variant 0] cc [lindex $variant 1] \
            settle [expr {4 * (abs([dict get $target delay]) + [dict get $target transition]) + 4 * [dict get $target transition]}] \
            step [expr {[dict get $target transition] / 16.0}]]
          lappend owners $index
        }
      }
    }
    if {[llength $points] == 0} {
      break
    }
    set results [run_stage $context $surfaces $jobs $points]

    dict for {index entry} $state {
      if {[dict get $entry done]} {
        continue
      }
      set mine {}
      foreach result $results owner $owners {
        if {$owner == $index} {
          lappend mine $result
        }
      }
      set size [llength [lindex $targets $index]]
      set residuals {}
      foreach variant {0 1 2} {
        set vector {}
        foreach result [lrange $mine [expr {$variant * $size}] [expr {($variant + 1) * $size - 1}]] \
            target [lindex $targets $index] {
          lappend vector [bound_units [dict get $result delay] [dict get $target delay]] \
            [bound_units [dict get $result slew] [dict get $target transition]]
        }
        lappend residuals $vector
      }
      lassign $residuals base nudged_c nudged_cc
      set cost [tcl::mathop::+ {*}[lmap value $base {expr {$value * $value}}]]
      lassign [dict get $entry trial] c cc
      set nudge [expr {0.01 * ($c + $cc)}]
      if {$cost < [dict get $entry cost]} {
        dict set entry best [dict get $entry trial]
        dict set entry cost $cost
        dict set entry residual $base
        dict set entry slope_c [lmap moved $nudged_c here $base {expr {($moved - $here) / $nudge}}]
        dict set entry slope_cc [lmap moved $nudged_cc here $base {expr {($moved - $here) / $nudge}}]
        dict set entry damping [expr {max(1e-6, [dict get $entry damping] / 3.0)}]
      } else {
        dict set entry damping [expr {[dict get $entry damping] * 8.0}]
      }

      # the step from the best point so far
      lassign [dict get $entry best] c cc
      set a 0.0; set b 0.0; set d 0.0; set g 0.0; set h 0.0
      foreach r [dict get $entry residual] jc [dict get $entry slope_c] jcc [dict get $entry slope_cc] {
        set a [expr {$a + $jc * $jc}]
        set b [expr {$b + $jc * $jcc}]
        set d [expr {$d + $jcc * $jcc}]
        set g [expr {$g - $jc * $r}]
        set h [expr {$h - $jcc * $r}]
      }
      set damping [dict get $entry damping]
      set a [expr {$a * (1 + $damping) + 1e-30}]
      set d [expr {$d * (1 + $damping) + 1e-30}]
      set determinant [expr {$a * $d - $b * $b}]
      set step_c [expr {($g * $d - $b * $h) / $determinant}]
      set step_cc [expr {($a * $h - $b * $g) / $determinant}]
      # a step stays within a factor of 2 of the point it leaves
      set reach [expr {$c + $cc}]
      set step_c [expr {max(-0.5 * $reach, min($reach, $step_c))}]
      set step_cc [expr {max(-0.5 * $reach, min($reach, $step_cc))}]
      set new_c [expr {min(max($c + $step_c, $low), $high)}]
      set new_cc [expr {min(max($cc + $step_cc, $coupling_low), $coupling_high)}]
      dict set entry trial [list $new_c $new_cc]
      dict incr entry rounds
      set scale [expr {$c + $cc}]
      if {abs($new_c - $c) < 1e-3 * $scale && abs($new_cc - $cc) < 1e-3 * $scale} {
        dict set entry done 1
      }
      dict set state $index $entry
    }
  }

  set fitted {}
  dict for {index entry} $state {
    set job [lindex $jobs $index]
    lassign [dict get $entry best] c cc
    foreach {name value lower upper} [list C $c $low $high Cc $cc $coupling_low $coupling_high] {
      if {$value <= $lower * 1.001 || $value >= $upper * 0.999} {
        stage_error "[arc_name $context $job]: the fitted $name of [format %.4g $value] F lies at the edge of its search\
          ([format %g $lower] to [format %g $upper] F), so its best value is below zero or outside the range"
      }
    }
    if {![dict get $entry done]} {
      stage_error "[arc_name $context $job]: the fit of C and Cc did not settle in $iterations rounds\
        (last C [format %.4g $c] F, Cc [format %.4g $cc] F)"
    }
    lappend fitted [dict create c $c cc $cc cost [dict get $entry cost] rounds [dict get $entry rounds]]
  }
  return $fitted
}

# the model at every point of each job's axes; axes holds {slews loads} a job, estimates a settling time
# and transition for each job's points in the same order
proc ::gorse::scale::stage_grids {context surfaces jobs fitted axes estimates} {
  set points {}
  set index -1
  foreach job $jobs fit $fitted grid $axes estimate $estimates {
    incr index
    lassign $grid slews loads
    foreach slew $slews estimate_row $estimate {
      foreach load $loads pair $estimate_row {
        lassign $pair settle transition
        lappend points [dict create job $index slew $slew load $load c [dict get $fit c] cc [dict get $fit cc] \
          settle $settle step [expr {$transition / 16.0}]]
      }
    }
  }
  set results [run_stage $context $surfaces $jobs $points]
  set tables {}
  set position 0
  foreach job $jobs grid $axes {
    lassign $grid slews loads
    set delays {}
    set transitions {}
    foreach slew $slews {
      set delay_row {}
      set transition_row {}
      foreach load $loads {
        set result [lindex $results $position]
        incr position
        lappend delay_row [dict get $result delay]
        lappend transition_row [dict get $result slew]
      }
      lappend delays $delay_row
      lappend transitions $transition_row
    }
    lappend tables [dict create delay $delays slew $transitions]
  }
  return $tables
}

# the scaled entry before the anchors: the model at the target with its reference misfit added
# (additive: a delay's difference, a transition's ratio), carried by the stage's factor (carried), or
# left out (model)
proc ::gorse::scale::stage_entry {form kind target reference modelled factor} {
  switch -- $form {
    additive {
      if {$kind eq "delay"} {
        return [expr {$target + $reference - $modelled}]
      }
      if {!($modelled > 0)} {
        error "a modelled transition at the reference is not positive ($modelled s)"
      }
      return [expr {$target * $reference / $modelled}]
    }
    carried {
      return [expr {$target + ($reference - $modelled) * $factor}]
    }
    model {
      return $target
    }
    default {
      error "no stage form '$form'; the forms are additive, carried and model"
    }
  }
}

proc ::gorse::scale::stage_table {form kind target reference modelled factor} {
  return [lmap target_row $target reference_row $reference modelled_row $modelled {
    lmap t $target_row r $reference_row m $modelled_row {stage_entry $form $kind $t $r $m $factor}
  }]
}

# rows of a table at the given indices of each axis
proc ::gorse::scale::sub_table {rows slew_indices load_indices} {
  return [lmap i $slew_indices {
    set row [lindex $rows $i]
    lmap j $load_indices {lindex $row $j}
  }]
}
