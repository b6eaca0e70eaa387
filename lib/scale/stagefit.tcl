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

# node capacitance of an inner stage from its current half way up its swing after its input's edge and
# its transition at the fastest slew, as for a constant current
proc ::gorse::scale::inner_capacitance {context surface stage targets} {
  set vdd [dict get $context vdd]
  set level [expr {[dict get $stage in_edge] eq "rise" ? $vdd : 0.0}]
  set ahead [expr {([dict get $stage out_edge] eq "rise" ? 0.25 : -0.25) * $vdd}]
  set current [expr {abs([stage_current $surface $level [expr {0.5 * $vdd}] $ahead])}]
  set fastest [lindex [lsort -real -index 0 [lmap target $targets {list [dict get $target slew] [dict get $target transition]}]] 0 1]
  set share [expr {[dict get $context thresholds upper_rise] - [dict get $context thresholds lower_rise]}]
  return [expr {$current * $fastest * [dict get $context thresholds derate] / ($share * $vdd)}]
}

# the arc and, in a chain of more than one stage, the node whose stage is fitted
proc ::gorse::scale::stage_label {context job} {
  set chain [job_chain $job]
  set label [arc_name $context $job]
  if {[llength $chain] > 1 || ![loaded $job]} {
    append label ", stage to [dict get [lindex $chain end] output]"
  }
  return $label
}

# the runs that fit a job's targets, each {slew load settle step}, and the run of each target. A chain
# that ends at an inner node carries no load, so its targets of one slew share one run, timed for the
# longest of them
proc ::gorse::scale::fit_runs {job targets} {
  set timed {}
  set of_target {}
  set by_slew {}
  foreach target $targets {
    set settle [expr {4 * (abs([dict get $target delay]) + [dict get $target transition]) + 4 * [dict get $target transition]}]
    set step [expr {[dict get $target transition] / 16.0}]
    set slew [dict get $target slew]
    if {![loaded $job] && [dict exists $by_slew $slew]} {
      set run [dict get $by_slew $slew]
      lset timed $run [dict create slew $slew load [dict get [lindex $timed $run] load] \
        settle [expr {max($settle, [dict get [lindex $timed $run] settle])}] \
        step [expr {min($step, [dict get [lindex $timed $run] step])}]]
    } else {
      set run [llength $timed]
      lappend timed [dict create slew $slew load [dict get $target load] settle $settle step $step]
      dict set by_slew $slew $run
    }
    lappend of_target $run
  }
  return [list $timed $of_target]
}

# each wanted job's residuals in units of the bound, a delay and a transition for each target, at every
# {C Cc} that wanted gives it, in one run of stage decks; returns index -> a residual vector a variant
proc ::gorse::scale::fit_residuals {context surfaces jobs runs fixed targets wanted} {
  set points {}
  set owners {}
  dict for {index variants} $wanted {
    lassign [dict get $runs $index] timed
    foreach variant $variants {
      foreach run $timed {
        lappend points [dict merge $run [dict create job $index caps [list {*}[lindex $fixed $index] $variant]]]
        lappend owners $index
      }
    }
  }
  if {![llength $points]} {
    return {}
  }
  set results [run_stage $context $surfaces $jobs $points]
  set found {}
  dict for {index variants} $wanted {
    set ran {}
    foreach result $results owner $owners {
      if {$owner == $index} {
        lappend ran $result
      }
    }
    lassign [dict get $runs $index] timed of_target
    set vectors {}
    set number 0
    foreach variant $variants {
      set vector {}
      foreach run $of_target target [lindex $targets $index] {
        set result [lindex $ran [expr {$number * [llength $timed] + $run}]]
        lappend vector [bound_units [dict get $result delay] [dict get $target delay]] \
          [bound_units [dict get $result slew] [dict get $target transition]]
      }
      lappend vectors $vector
      incr number
    }
    dict set found $index $vectors
  }
  return $found
}

# one damped Gauss-Newton step of C and Cc from {c cc}, given the residuals and their slopes in C and in Cc,
# within the search of settings (low, high, coupling_low, coupling_high); returns the new {C Cc}
proc ::gorse::scale::fit_step {c cc residual slope_c slope_cc damping settings} {
  dict with settings {}
  set a 0.0; set b 0.0; set d 0.0; set g 0.0; set h 0.0
  foreach r $residual jc $slope_c jcc $slope_cc {
    set a [expr {$a + $jc * $jc}]
    set b [expr {$b + $jc * $jcc}]
    set d [expr {$d + $jcc * $jcc}]
    set g [expr {$g - $jc * $r}]
    set h [expr {$h - $jcc * $r}]
  }
  set a [expr {$a * (1 + $damping) + 1e-30}]
  set d [expr {$d * (1 + $damping) + 1e-30}]
  set determinant [expr {$a * $d - $b * $b}]
  set step_c [expr {($g * $d - $b * $h) / $determinant}]
  set step_cc [expr {($a * $h - $b * $g) / $determinant}]
  # a coupling that would pass its floor stops there, and C takes the best step with it held
  if {$cc + $step_cc < $coupling_low} {
    set step_cc [expr {$coupling_low - $cc}]
    set step_c [expr {($g - $b * $step_cc) / $a}]
  }
  # a step stays within a factor of 2 of the point it leaves: C may at most halve, since a C at its floor
  # fails, and a coupling may fall by half the sum, since its floor is kept
  set reach [expr {$c + $cc}]
  set step_c [expr {max(-0.5 * $c, min($reach, $step_c))}]
  set step_cc [expr {max(-0.5 * $reach, min($reach, $step_cc))}]
  return [list [expr {min(max($c + $step_c, $low), $high)}] [expr {min(max($cc + $step_cc, $coupling_low), $coupling_high)}]]
}

# x of A x = b by Gaussian elimination with partial pivoting, A a list of rows
proc ::gorse::scale::solve_linear {matrix vector} {
  set count [llength $vector]
  for {set row 0} {$row < $count} {incr row} {
    lset matrix $row end+1 [lindex $vector $row]
  }
  for {set column 0} {$column < $count} {incr column} {
    set pivot $column
    for {set row [expr {$column + 1}]} {$row < $count} {incr row} {
      if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
        set pivot $row
      }
    }
    if {[lindex $matrix $pivot $column] == 0} {
      error "a singular system of [llength $vector] equations"
    }
    set swap [lindex $matrix $pivot]
    lset matrix $pivot [lindex $matrix $column]
    lset matrix $column $swap
    for {set row [expr {$column + 1}]} {$row < $count} {incr row} {
      set ratio [expr {double([lindex $matrix $row $column]) / [lindex $matrix $column $column]}]
      for {set k $column} {$k <= $count} {incr k} {
        lset matrix $row $k [expr {[lindex $matrix $row $k] - $ratio * [lindex $matrix $column $k]}]
      }
    }
  }
  set found [lrepeat $count 0.0]
  for {set row [expr {$count - 1}]} {$row >= 0} {incr row -1} {
    set sum [lindex $matrix $row $count]
    for {set k [expr {$row + 1}]} {$k < $count} {incr k} {
      set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $found $k]}]
    }
    lset found $row [expr {double($sum) / [lindex $matrix $row $row]}]
  }
  return $found
}

# one damped Gauss-Newton step of C, Cc and the second node's Cn from values, given the residuals and
# their slopes in each, within the search of settings; returns the new {C Cc Cn}. A coupling or node
# capacitance that would pass its floor stops there and the others take the best step with it held. C may
# at most halve in a step, while Cc and Cn, whose floors are kept, may fall by half the sum
proc ::gorse::scale::fit_step_node {values residual slopes damping settings} {
  dict with settings {}
  set count [llength $values]
  set matrix {}
  set gradient {}
  for {set i 0} {$i < $count} {incr i} {
    set row {}
    for {set j 0} {$j < $count} {incr j} {
      set sum 0.0
      foreach a [lindex $slopes $i] b [lindex $slopes $j] {
        set sum [expr {$sum + $a * $b}]
      }
      lappend row [expr {$i == $j ? $sum * (1 + $damping) + 1e-30 : $sum}]
    }
    lappend matrix $row
    set sum 0.0
    foreach a [lindex $slopes $i] r $residual {
      set sum [expr {$sum - $a * $r}]
    }
    lappend gradient $sum
  }
  set floors [list $low $coupling_low $low]
  set held {}
  while 1 {
    set free [lmap i {0 1 2} {expr {[dict exists $held $i] ? [continue] : $i}}]
    set sub_matrix [lmap i $free {lmap j $free {lindex $matrix $i $j}}]
    set sub_vector [lmap i $free {
      set value [lindex $gradient $i]
      dict for {j step} $held {
        set value [expr {$value - [lindex $matrix $i $j] * $step}]
      }
      set value
    }]
    set steps [lrepeat $count 0.0]
    dict for {j step} $held {
      lset steps $j $step
    }
    foreach i $free step [solve_linear $sub_matrix $sub_vector] {
      lset steps $i $step
    }
    set passed ""
    foreach i {1 2} {
      if {![dict exists $held $i] && [lindex $values $i] + [lindex $steps $i] < [lindex $floors $i]} {
        set passed $i
        break
      }
    }
    if {$passed eq ""} {
      break
    }
    dict set held $passed [expr {[lindex $floors $passed] - [lindex $values $passed]}]
  }
  lassign $values c cc cn
  lassign $steps step_c step_cc step_cn
  set reach [expr {$c + $cc + $cn}]
  set step_c [expr {max(-0.5 * $c, min($reach, $step_c))}]
  set step_cc [expr {max(-0.5 * $reach, min($reach, $step_cc))}]
  set step_cn [expr {max(-0.5 * $reach, min($reach, $step_cn))}]
  return [list [expr {min(max($c + $step_c, $low), $high)}] [expr {min(max($cc + $step_cc, $coupling_low), $coupling_high)}] \
    [expr {min(max($cn + $step_cn, $low), $high)}]]
}

# C and Cc of the last stage of every job, and Cn where that stage has a second node, each fitted by
# damped Gauss-Newton on its reference points (each {slew load delay transition}) with every delay and
# transition weighted by its bound, the stages before it keeping the capacitances that fixed gives them (a
# list of {C Cc} or {C Cc Cn} for each job); a fit that ends at the edge of its search or below zero fails,
# naming the arc and the stage
proc ::gorse::scale::fit_capacitances {context surfaces jobs targets {fixed {}}} {
  set settings [stage_config stage_fit]
  foreach name {low high coupling_low coupling_high iterations} {
    if {![dict exists $settings $name]} {
      error "stage_fit in config/stage.tcl has no $name"
    }
  }
  dict with settings {}
  set count [llength $jobs]
  if {$fixed eq ""} {
    set fixed [lrepeat $count {}]
  }
  set state {}
  for {set index 0} {$index < $count} {incr index} {
    set job [lindex $jobs $index]
    if {[loaded $job]} {
      set start [start_capacitance [lindex $targets $index]]
    } else {
      set stage [lindex [job_chain $job] end]
      set start [inner_capacitance $context [dict get $surfaces [dict get $stage id]] $stage [lindex $targets $index]]
    }
    set start [expr {min(max($start, 1e-16), $high / 4)}]
    set trial [list $start [expr {max($start, 4 * $coupling_low)}]]
    if {[second_of [lindex [job_chain $job] end]] ne ""} {
      lappend trial [expr {0.5 * $start}]
    }
    dict set state $index [dict create trial $trial best {} cost Inf damping 1e-3 done 0 rounds 0]
    dict set runs $index [fit_runs $job [lindex $targets $index]]
  }

  # each round runs the trial of every open job, and the two nudged copies that give the slopes only where
  # the trial improves on its job's best, since a trial that does not only raises the damping
  while 1 {
    set open {}
    dict for {index entry} $state {
      if {![dict get $entry done] && [dict get $entry rounds] < $iterations} {
        lappend open $index
      }
    }
    if {![llength $open]} {
      break
    }
    set wanted {}
    foreach index $open {
      dict set wanted $index [list [dict get $state $index trial]]
    }
    set trials [fit_residuals $context $surfaces $jobs $runs $fixed $targets $wanted]
    set wanted {}
    foreach index $open {
      set base [lindex [dict get $trials $index] 0]
      dict set state $index base $base
      if {[tcl::mathop::+ {*}[lmap value $base {expr {$value * $value}}]] < [dict get $state $index cost]} {
        set trial [dict get $state $index trial]
        set nudge [expr {0.01 * [tcl::mathop::+ {*}$trial]}]
        set variants {}
        for {set k 0} {$k < [llength $trial]} {incr k} {
          lappend variants [lreplace $trial $k $k [expr {[lindex $trial $k] + $nudge}]]
        }
        dict set wanted $index $variants
      }
    }
    set nudges [fit_residuals $context $surfaces $jobs $runs $fixed $targets $wanted]

    foreach index $open {
      set entry [dict get $state $index]
      set base [dict get $entry base]
      set cost [tcl::mathop::+ {*}[lmap value $base {expr {$value * $value}}]]
      set nudge [expr {0.01 * [tcl::mathop::+ {*}[dict get $entry trial]]}]
      if {[dict exists $nudges $index]} {
        dict set entry best [dict get $entry trial]
        dict set entry cost $cost
        dict set entry residual $base
        dict set entry slopes [lmap nudged [dict get $nudges $index] {
          lmap moved $nudged here $base {expr {($moved - $here) / $nudge}}
        }]
        dict set entry damping [expr {max(1e-6, [dict get $entry damping] / 3.0)}]
      } else {
        dict set entry damping [expr {[dict get $entry damping] * 8.0}]
      }

      # the step from the best point so far
      set best [dict get $entry best]
      if {[llength $best] == 2} {
        lassign $best c cc
        lassign [dict get $entry slopes] slope_c slope_cc
        set trial [fit_step $c $cc [dict get $entry residual] $slope_c $slope_cc [dict get $entry damping] $settings]
      } else {
        set trial [fit_step_node $best [dict get $entry residual] [dict get $entry slopes] [dict get $entry damping] \
          $settings]
      }
      dict set entry trial $trial
      dict incr entry rounds
      set scale [tcl::mathop::+ {*}$best]
      set moved 0
      foreach new $trial old $best {
        if {abs($new - $old) >= 1e-3 * $scale} {
          set moved 1
        }
      }
      if {!$moved} {
        dict set entry done 1
      }
      dict set state $index $entry
    }
  }

  set fitted {}
  dict for {index entry} $state {
    set job [lindex $jobs $index]
    lassign [dict get $entry best] c cc cn
    # a coupling or node capacitance held at the floor of its search is the least that a capacitance can
    # be, so only C's floor and every ceiling fail
    set searched [list C $c $low $high 0 Cc $cc $coupling_low $coupling_high 1]
    if {$cn ne ""} {
      lappend searched Cn $cn $low $high 1
    }
    foreach {name value lower upper kept} $searched {
      if {($value <= $lower * 1.001 && !$kept) || $value >= $upper * 0.999} {
        stage_error "[stage_label $context $job]: the fitted $name of [format %.4g $value] F lies at the edge of its search\
          ([format %g $lower] to [format %g $upper] F), so its best value is below zero or outside the range"
      }
    }
    if {![dict get $entry done]} {
      set last "C [format %.4g $c] F, Cc [format %.4g $cc] F"
      if {$cn ne ""} {
        append last ", Cn [format %.4g $cn] F"
      }
      stage_error "[stage_label $context $job]: the fit of [expr {$cn eq "" ? "C and Cc" : "C, Cc and Cn"}] did not\
        settle in $iterations rounds (last $last)"
    }
    set fit [dict create c $c cc $cc cost [dict get $entry cost] rounds [dict get $entry rounds] \
      floor [expr {$cc <= $coupling_low * 1.001}]]
    if {$cn ne ""} {
      dict set fit cn $cn
      dict set fit node_floor [expr {$cn <= $low * 1.001}]
    }
    lappend fitted $fit
  }
  return $fitted
}

# {C Cc} of a fitted stage, or {C Cc Cn} with a second node
proc ::gorse::scale::fit_capacitances_of {fit} {
  set found [list [dict get $fit c] [dict get $fit cc]]
  if {[dict exists $fit cn]} {
    lappend found [dict get $fit cn]
  }
  return $found
}

# the model at every point of each job's axes; fitted holds a list of {c cc} dicts a job, one a stage,
# axes holds {slews loads} a job, estimates a settling time and transition for each job's points in the
# same order
proc ::gorse::scale::stage_grids {context surfaces jobs fitted axes estimates} {
  set points {}
  set index -1
  foreach job $jobs fits $fitted grid $axes estimate $estimates {
    incr index
    lassign $grid slews loads
    set caps [lmap fit $fits {fit_capacitances_of $fit}]
    foreach slew $slews estimate_row $estimate {
      foreach load $loads pair $estimate_row {
        lassign $pair settle transition
        lappend points [dict create job $index slew $slew load $load caps $caps \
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
