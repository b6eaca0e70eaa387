namespace eval ::gorse::scale {}

# the baselines from the same anchors: one least-squares factor per table, and the ratio at the
# anchors interpolated as the residual is; no ratio where a reference value comes within 2 ps of zero
proc ::gorse::scale::baselines {reference measured anchor_slews anchor_loads slews loads} {
  set numerator 0.0
  set denominator 0.0
  set ratios {}
  set near_zero 0
  foreach row $reference {
    foreach value $row {
      if {abs($value) < 2e-12} {
        set near_zero 1
      }
    }
  }
  set reference_anchors [lmap i [::gorse::proof::anchor_indices [llength $slews]] {
    set row [lindex $reference $i]
    lmap j [::gorse::proof::anchor_indices [llength $loads]] {lindex $row $j}
  }]
  foreach reference_row $reference_anchors measured_row $measured {
    set ratio_row {}
    foreach r $reference_row m $measured_row {
      set numerator [expr {$numerator + $r * $m}]
      set denominator [expr {$denominator + $r * $r}]
      lappend ratio_row [expr {$near_zero ? 0.0 : $m / $r}]
    }
    lappend ratios $ratio_row
  }
  if {$denominator <= 0} {
    error "a reference table is zero at every anchor"
  }
  set factor [expr {$numerator / $denominator}]
  set factor_table [lmap row $reference {lmap value $row {expr {$factor * $value}}}]
  if {$near_zero} {
    set ratio_table none
  } else {
    set ratio_table [lmap slew $slews row $reference {
      lmap load $loads value $row {expr {$value * [log_lookup $anchor_slews $anchor_loads $ratios $slew $load]}}
    }]
  }
  return [dict create factor $factor factor_table $factor_table ratio_table $ratio_table]
}

# the model of every job at every point of its table, with the output stage of each table's plans
# multiplied by that table's correction {delay K slew K}, if it has one; side states are split as
# splits gives them, or by the model's own transitions with auto
proc ::gorse::scale::model_index {jobs points axes reference_axes ramp_ratio corrections {splits auto}} {
  return [::gorse::char::worst_index [model_records $jobs $points $axes $reference_axes $ramp_ratio $corrections] $splits]
}

# the model's per-state records, before any reduction over side states
proc ::gorse::scale::model_records {jobs points axes reference_axes ramp_ratio corrections} {
  set modelled {}
  foreach record $jobs {
    set job [dict get $record job]
    set key [::gorse::char::job_key $job]
    lassign [dict get $reference_axes $key] slews loads
    lassign [dict get $axes $key] target_slews
    set plan [dict get $record plan]
    if {[dict exists $corrections $key]} {
      set last [lindex $plan end]
      dict set last delay_factor [expr {[dict get $last delay_factor] * [dict get $corrections $key delay]}]
      dict set last slew_factor [expr {[dict get $last slew_factor] * [dict get $corrections $key slew]}]
      lset plan end $last
    }
    foreach load $loads {
      set column [lmap slew $slews {entry_at $points $job $slew $load}]
      foreach target $target_slews predicted [::gorse::model::predict_column $column [dict get $job stages] $plan \
        $target_slews $ramp_ratio] {
        lappend modelled [dict merge [dict create output [dict get $job output] group [dict get $job group] \
          out_edge [dict get $job out_edge] state [dict get $job state] input_slew $target load $load] $predicted]
      }
    }
  }
  return $modelled
}

# the output stage's factor of a table from its anchor at the fastest slew and heaviest load, where the
# output stage's own current sets both the delay and the transition
proc ::gorse::scale::correction {model measured key slew load} {
  set found {}
  foreach kind {delay slew} {
    lassign $key output group edge
    set modelled [::gorse::char::worst_in $model $output $group $edge $kind $slew $load]
    set anchor [::gorse::char::worst_in $measured $output $group $edge $kind $slew $load]
    if {!($modelled > 0) || !($anchor > 0)} {
      error "[join $key { }] $kind at the fastest slew and heaviest load is not positive (model $modelled s,\
        anchor $anchor s), so it cannot set the output stage's factor"
    }
    dict set found $kind [expr {$anchor / $modelled}]
  }
  return $found
}

# a table calibrated at its anchors: a delay by the residual itself, which can cross zero with the
# delay, and a transition by its ratio, since a transition error grows with the load; both linear in
# slew and in the logarithm of load
proc ::gorse::scale::calibrated {modelled measured at_anchors kind slews loads anchor_slews anchor_loads} {
  if {$kind eq "delay"} {
    set residual [lmap measured_row $measured model_row $at_anchors {
      lmap m $measured_row u $model_row {expr {$m - $u}}
    }]
    return [lmap slew $slews row $modelled {
      lmap load $loads value $row {expr {$value + [log_lookup $anchor_slews $anchor_loads $residual $slew $load]}}
    }]
  }
  set ratio [lmap measured_row $measured model_row $at_anchors {
    lmap m $measured_row u $model_row {
      if {!($u > 0)} {
        error "a modelled transition at an anchor is not positive ($u s)"
      }
      expr {$m / $u}
    }
  }]
  return [lmap slew $slews row $modelled {
    lmap load $loads value $row {expr {$value * [log_lookup $anchor_slews $anchor_loads $ratio $slew $load]}}
  }]
}
