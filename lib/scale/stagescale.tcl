namespace eval ::gorse::scale {}

# a selection corner is scaled and proven to choose the stage form, and never written
proc ::gorse::scale::selection_corner {corner} {
  set settings [::gorse::char::corner_of $corner]
  return [expr {[dict exists $settings selection] && [dict get $settings selection]}]
}

proc ::gorse::scale::stage_choice {} {
  set choice [stage_config stage_choice]
  foreach name {form rule} {
    if {![dict exists $choice $name]} {
      error "stage_choice in config/stage.tcl names no $name"
    }
  }
  return $choice
}

# every form with every anchor rule, each named form/rule
proc ::gorse::scale::stage_candidates {} {
  set found {}
  foreach form [stage_config stage_forms] {
    foreach rule [stage_config anchor_rules] {
      lappend found $form/$rule
    }
  }
  return $found
}

# the arcs of a cell that config/stage.tcl gives a second node, each a job id
proc ::gorse::scale::second_node_jobs {cell} {
  set listed [stage_config second_node]
  if {[dict exists $listed $cell]} {
    return [lmap id [dict get $listed $cell] {list {*}$id}]
  }
  return {}
}

# a job whose chain carries a series node at any stage
proc ::gorse::scale::has_series {record} {
  foreach stage [dict get $record job chain] {
    if {[dict exists $stage series] && [dict get $stage series] ne ""} {
      return 1
    }
  }
  return 0
}

# records whose listed jobs take the series node of each stage as its second node; a listed job that is no
# arc of the cell, or whose chain carries no series node, fails
proc ::gorse::scale::with_second {context records ids} {
  set found {}
  set matched {}
  foreach record $records {
    set job [dict get $record job]
    set id [list {*}[::gorse::char::job_id $job]]
    if {$id in $ids} {
      lappend matched $id
      if {![has_series $record]} {
        error "config/stage.tcl gives a second node to [arc_name $context $job], whose chain\
          ([chain_text [dict get $job chain]]) carries no series node"
      }
      dict set record job chain [lmap stage [dict get $job chain] {with_second_node $stage}]
    }
    lappend found $record
  }
  foreach id $ids {
    if {$id ni $matched} {
      error "config/stage.tcl gives a second node to [dict get $context name] {$id}, which is no arc of the cell"
    }
  }
  return $found
}

# the stage models of a selection corner: every job with one node a stage, and every job whose chain
# carries a series node with it as a second node as well. The models of the jobs that config/stage.tcl
# lists come from the second, and each summary of a job with a series node gives both reference misfits
# (two is none where its second node was refused before the fit, with the reason as refused, or where the
# two-node model of the cell failed as a whole, with the failure as failed)
proc ::gorse::scale::selection_models {cell from to build records points reference_axes axes context} {
  set ids [second_node_jobs $cell]
  set one [stage_model $cell $from $to $build $records $points $reference_axes $axes]
  set series [lmap record $records {expr {[has_series $record] ? $record : [continue]}}]
  set two {}
  set failure ""
  set refused {}
  if {[llength $series]} {
    set marked [with_second $context $series [lmap record $series {list {*}[::gorse::char::job_id [dict get $record job]]}]]
    # a job whose second node is not driven with its output is refused alone, before the shared fit
    set reference_context [::gorse::char::context $cell $from -build $build]
    set target_context [::gorse::char::context $cell $to -build $build]
    set name [dict get $reference_context name]
    set stages [lsort -unique [concat {*}[lmap record $marked {
      lmap stage [dict get $record job chain] {expr {[second_of $stage] eq "" ? [continue] : $stage}}
    }]]]
    foreach corner_context [list $reference_context $target_context] corner [list $from $to] {
      set surfaces [sweep_stages $corner_context $stages [file join $build surfaces $corner $name]]
      foreach record $marked {
        set job [dict get $record job]
        set id [list {*}[::gorse::char::job_id $job]]
        set chain [dict get $job chain]
        set position 0
        foreach stage $chain {
          incr position
          if {[second_of $stage] eq "" ||
              ($position == [llength $chain] && [dict get $job type] eq "three_state_disable")} {
            continue
          }
          try {
            check_stage_sign $corner_context [dict get $surfaces [dict get $stage id]] $stage \
              [arc_name $corner_context $job]
          } trap {GORSE STAGE} {message} {
            if {![dict exists $refused $id]} {
              dict set refused $id $message
              puts "gorse scale: with a second node, $message"
            }
          }
        }
      }
    }
    set marked [lmap record $marked {
      expr {[dict exists $refused [list {*}[::gorse::char::job_id [dict get $record job]]]] ? [continue] : $record}
    }]
    if {[llength $marked]} {
      try {
        set two [stage_model $cell $from $to $build $marked $points $reference_axes $axes]
      } trap {GORSE STAGE} {message} {
        set failure $message
        puts "gorse scale: with second nodes, $message"
      }
    }
  }
  set series_ids [lmap record $series {list {*}[::gorse::char::job_id [dict get $record job]]}]
  set two_models {}
  set two_summaries {}
  foreach model $two summary [stage_summary $two] {
    set id [list {*}[::gorse::char::job_id [dict get $model job]]]
    dict set two_models $id $model
    dict set two_summaries $id $summary
  }
  set models {}
  set summaries {}
  foreach model $one summary [stage_summary $one] {
    set id [list {*}[::gorse::char::job_id [dict get $model job]]]
    if {$id ni $series_ids} {
      lappend models $model
      lappend summaries $summary
      continue
    }
    set misfits [dict create one [dict get $summary misfit] two none]
    if {[dict exists $two_summaries $id]} {
      dict set misfits two [dict get $two_summaries $id misfit]
    } elseif {[dict exists $refused $id]} {
      dict set misfits refused [dict get $refused $id]
    } else {
      dict set misfits failed $failure
    }
    if {$id in $ids} {
      if {![dict exists $two_models $id]} {
        stage_error "[arc_name $context [dict get $model job]]: config/stage.tcl gives it a second node, and the\
          two-node model was refused or failed: [dict values [dict remove $misfits one two]]"
      }
      set model [dict get $two_models $id]
      set summary [dict get $two_summaries $id]
    }
    dict set summary misfits $misfits
    lappend models $model
    lappend summaries $summary
  }
  return [list $models $summaries $failure]
}

proc ::gorse::scale::table_rows {points job slews loads kind} {
  return [lmap slew $slews {lmap load $loads {dict get [entry_at $points $job $slew $load] $kind}}]
}

# C and Cc of every stage of every job's chain, fitted one stage deep at a time from the input, each on
# its job's reference entries: an inner stage on its node's recorded crossing and slew, the last on the
# table's delay and transition, with the stages before it at their fitted values; returns a list of
# {node series c cc cost rounds floor} a stage for each job, series the node of a series stack that the
# stage's output carries, or none
proc ::gorse::scale::fit_chains {context surfaces jobs entries} {
  set fitted [lrepeat [llength $jobs] {}]
  for {set depth 0} {1} {incr depth} {
    set indices {}
    set prefixes {}
    set targets {}
    set fixed {}
    set index -1
    foreach job $jobs job_entries $entries {
      incr index
      set chain [dict get $job chain]
      if {[llength $chain] <= $depth} {
        continue
      }
      lappend indices $index
      lappend prefixes [dict replace $job chain [lrange $chain 0 $depth]]
      set node [dict get [lindex $chain $depth] output]
      set inner [expr {$depth < [llength $chain] - 1}]
      lappend targets [lmap entry $job_entries {
        dict create slew [dict get $entry input_slew] load [dict get $entry load] \
          delay [dict get $entry [expr {$inner ? "${node}_delay" : "delay"}]] \
          transition [dict get $entry [expr {$inner ? "${node}_slew" : "slew"}]]
      }]
      lappend fixed [lmap fit [lindex $fitted $index] {fit_capacitances_of $fit}]
    }
    if {![llength $indices]} {
      return $fitted
    }
    foreach index $indices prefix $prefixes fit [fit_capacitances $context $surfaces $prefixes $targets $fixed] {
      set stage [lindex [dict get $prefix chain] end]
      set series [expr {[dict exists $stage series] ? [dict get $stage series] : ""}]
      lset fitted $index [list {*}[lindex $fitted $index] \
        [dict merge [dict create node [dict get $stage output] series $series second [second_of $stage]] $fit]]
    }
  }
}

# the stage model of every job of a cell, each a chain of current-source stages: surfaces of every stage
# at the reference and the target, each stage's C and Cc fitted on the reference's anchor sub-grid in turn
# from the input (an inner stage on its node's recorded crossing and slew, the last on the table), and the
# chained model at every point of both axes. records hold {job plan factor}, each job with its chain;
# points are the reference runs by job and point
proc ::gorse::scale::stage_model {cell from to build records points reference_axes axes} {
  set jobs [lmap record $records {dict get $record job}]
  set reference_context [::gorse::char::context $cell $from -build $build]
  set target_context [::gorse::char::context $cell $to -build $build]
  set name [dict get $reference_context name]

  # anchor points of the reference, each stage's fit targets, and every inner node's recorded crossing
  set anchored {}
  foreach job $jobs {
    lassign [dict get $reference_axes [::gorse::char::job_key $job]] slews loads
    set entries {}
    foreach i [::gorse::proof::anchor_indices [llength $slews] plan] {
      foreach j [::gorse::proof::anchor_indices [llength $loads] plan] {
        lappend entries [entry_at $points $job [lindex $slews $i] [lindex $loads $j]]
      }
    }
    check_recorded $reference_context $job [dict get $job chain] $entries
    lappend anchored $entries
  }

  # surfaces
  set stages {}
  foreach job $jobs {
    lappend stages {*}[dict get $job chain]
  }
  set reference_surfaces [sweep_stages $reference_context $stages [file join $build surfaces $from $name]]
  set target_surfaces [sweep_stages $target_context $stages [file join $build surfaces $to $name]]
  foreach job $jobs {
    set chain [dict get $job chain]
    set position 0
    foreach stage $chain {
      incr position
      # a disable's last stage turns off, and the pull moves its output
      if {$position == [llength $chain] && [dict get $job type] eq "three_state_disable"} {
        continue
      }
      foreach context [list $reference_context $target_context] surfaces [list $reference_surfaces $target_surfaces] {
        check_stage_sign $context [dict get $surfaces [dict get $stage id]] $stage [arc_name $context $job]
      }
    }
    foreach stage $chain {
      if {[second_of $stage] ne ""} {
        check_volume_axes $reference_context $target_context [dict get $reference_surfaces [dict get $stage id]] \
          [dict get $target_surfaces [dict get $stage id]] [arc_name $reference_context $job]
      }
    }
  }

  set fitted [fit_chains $reference_context $reference_surfaces $jobs $anchored]

  # the model on both grids, with windows from the reference runs
  set reference_grids {}
  set target_grids {}
  set reference_estimates {}
  set target_estimates {}
  foreach record $records {
    set job [dict get $record job]
    set key [::gorse::char::job_key $job]
    lassign [dict get $reference_axes $key] slews loads
    lassign [dict get $axes $key] target_slews
    lappend reference_grids [list $slews $loads]
    lappend target_grids [list $target_slews $loads]
    set largest [expr {max(1.0, [largest_factor $record])}]
    foreach scale [list 1.0 $largest] variable {reference_estimates target_estimates} {
      lappend $variable [lmap slew $slews {
        lmap load $loads {
          set entry [entry_at $points $job $slew $load]
          list [expr {$scale * 4 * (abs([dict get $entry delay]) + 2 * [dict get $entry slew])}] \
            [expr {$scale * [dict get $entry slew]}]
        }
      }]
    }
  }
  set at_reference [stage_grids $reference_context $reference_surfaces $jobs $fitted $reference_grids $reference_estimates]
  set at_target [stage_grids $target_context $target_surfaces $jobs $fitted $target_grids $target_estimates]
  set found {}
  foreach record $records fits $fitted reference_model $at_reference target_model $at_target grid $reference_grids {
    set job [dict get $record job]
    lassign $grid slews loads
    set output_stage [lindex [dict get $record plan] end]
    set reference [dict create delay [table_rows $points $job $slews $loads delay] \
      slew [table_rows $points $job $slews $loads slew]]
    lappend found [dict create job $job fits $fits reference $reference reference_model $reference_model \
      target_model $target_model factors [dict create delay [dict get $output_stage delay_factor] \
      slew [dict get $output_stage slew_factor]]]
  }
  return $found
}

# a job's table of one kind in one form, corrected at its anchors by one rule: a delay by the residual,
# a transition by its ratio, both linear in slew and in the logarithm of load
proc ::gorse::scale::stage_calibrated {model form rule kind target_slews loads measured_points} {
  set job [dict get $model job]
  set entry [stage_table $form $kind [dict get $model target_model $kind] [dict get $model reference $kind] \
    [dict get $model reference_model $kind] [dict get $model factors $kind]]
  set slew_indices [::gorse::proof::anchor_indices [llength $target_slews] $rule]
  set load_indices [::gorse::proof::anchor_indices [llength $loads] $rule]
  set anchor_slews [lmap i $slew_indices {lindex $target_slews $i}]
  set anchor_loads [lmap j $load_indices {lindex $loads $j}]
  set measured [table_rows $measured_points $job $anchor_slews $anchor_loads $kind]
  set at_anchors [sub_table $entry $slew_indices $load_indices]
  set table [calibrated $entry $measured $at_anchors $kind $target_slews $loads $anchor_slews $anchor_loads]
  return [dict create entry $entry table $table measured $measured at_anchors $at_anchors \
    anchor_slews $anchor_slews anchor_loads $anchor_loads]
}

# per-state records of every stage job in one form and rule, as worst_index takes them
proc ::gorse::scale::stage_records {models axes form rule measured_points} {
  return [job_records $models $axes [list ::gorse::scale::calibrated_table $form $rule $measured_points]]
}

proc ::gorse::scale::calibrated_table {form rule measured_points model target_slews loads kind} {
  return [dict get [stage_calibrated $model $form $rule $kind $target_slews $loads $measured_points] table]
}

# per-state records of each job's tables, one a kind from the command given, which takes the model, the
# target slews and loads and the kind
proc ::gorse::scale::job_records {models axes command} {
  set found {}
  foreach model $models {
    set job [dict get $model job]
    lassign [dict get $axes [::gorse::char::job_key $job]] target_slews loads
    set tables {}
    foreach kind {delay slew} {
      dict set tables $kind [{*}$command $model $target_slews $loads $kind]
    }
    foreach slew $target_slews delay_row [dict get $tables delay] slew_row [dict get $tables slew] {
      foreach load $loads delay $delay_row transition $slew_row {
        lappend found [dict create output [dict get $job output] group [dict get $job group] \
          out_edge [dict get $job out_edge] state [dict get $job state] input_slew $slew load $load \
          delay $delay slew $transition]
      }
    }
  }
  return $found
}

# what the report and the tests read of each fitted job: its capacitances and its reference misfit, the
# worst in units of the bound over the reference grid
proc ::gorse::scale::stage_summary {models} {
  set found {}
  foreach model $models {
    set job [dict get $model job]
    set worst {}
    foreach kind {delay slew} {
      set largest 0.0
      foreach reference_row [dict get $model reference $kind] model_row [dict get $model reference_model $kind] {
        foreach wanted $reference_row modelled $model_row {
          set units [bound_units $modelled $wanted]
          if {abs($units) > abs($largest)} {
            set largest $units
          }
        }
      }
      dict set worst $kind $largest
    }
    lappend found [dict create output [dict get $job output] group [dict get $job group] pin [dict get $job pin] \
      edge [dict get $job edge] out_edge [dict get $job out_edge] state [dict get $job state] \
      stages [lmap fit [dict get $model fits] {dict filter $fit key node series second c cc cn cost rounds floor node_floor}] \
      misfit $worst factors [dict get $model factors]]
  }
  return $found
}

# per-state records of the scaled entry before the anchors correct it, the model's own accuracy
proc ::gorse::scale::stage_uncalibrated {models axes form} {
  return [job_records $models $axes [list ::gorse::scale::entry_table $form]]
}

proc ::gorse::scale::entry_table {form model target_slews loads kind} {
  return [stage_table $form $kind [dict get $model target_model $kind] [dict get $model reference $kind] \
    [dict get $model reference_model $kind] [dict get $model factors $kind]]
}
