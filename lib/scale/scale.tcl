namespace eval ::gorse::scale {
  variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

proc ::gorse::scale::read_value {path what} {
  if {![file readable $path]} {
    error "$what $path is missing"
  }
  set value [::gorse::char::read_text $path]
  if {[catch {dict size $value}]} {
    error "$what $path is not a Tcl dictionary"
  }
  return $value
}

# the reference corner that serves a target: the listed reference of the target's own class
proc ::gorse::scale::reference_of {target regimes} {
  set settings [::gorse::char::corner_of $target]
  if {[dict get $settings source] eq "reference"} {
    error "$target is a reference corner, which is characterised directly, not scaled"
  }
  if {![dict exists $regimes $target regime]} {
    error "the corner classes (build/regimes.tcl) have no class for $target; run make regimes"
  }
  set regime [dict get $regimes $target regime]
  ::gorse::char::source_config corners
  dict for {corner entry} $::gorse::config::corners {
    if {[dict get $entry source] eq "reference" && [dict exists $regimes $corner regime]
        && [dict get $regimes $corner regime] eq $regime} {
      return $corner
    }
  }
  error "$target classifies as $regime, and config/corners.tcl lists no reference corner of that class"
}

proc ::gorse::scale::load_fits {build} {
  set paths [lsort [glob -nocomplain -directory [file join $build fits] *.json]]
  if {[llength $paths] == 0} {
    error "no device fits in [file join $build fits]; run make fits"
  }
  set fits {}
  foreach path $paths {
    dict set fits [file rootname [file tail $path]] [::gorse::device::load_fit $path]
  }
  return $fits
}

proc ::gorse::scale::side {corner} {
  set settings [::gorse::char::corner_of $corner]
  return [dict create vdd [dict get $settings vdd] temperature [dict get $settings temperature]]
}

# a corner's supply and temperature with a fit's parameters there
proc ::gorse::scale::sided {fit corner} {
  set settings [side $corner]
  return [dict merge $settings [dict create parameters \
    [::gorse::device::parameters_at $fit [dict get $settings vdd] [dict get $settings temperature]]]]
}

# delay and slew factors of every device of one polarity in a list
proc ::gorse::scale::candidates {fits devices polarity from to} {
  set found {}
  foreach device $devices {
    if {[dict get $device polarity] ne $polarity} {
      continue
    }
    set fit [dict get $fits [::gorse::model::fit_of $fits $device]]
    set before [sided $fit $from]
    set after [sided $fit $to]
    try {
      set factor [::gorse::model::time_factor $before $after $polarity delay]
      set slew_factor [::gorse::model::time_factor $before $after $polarity slew]
    } on error {message} {
      error "[dict get $device name] ([dict get $device model]) from $from to $to: $message"
    }
    lappend found [dict create factor $factor slew_factor $slew_factor device [dict get $device name] \
      before [dict get $before parameters] after [dict get $after parameters]]
  }
  return $found
}

# factor of the edge that drives a table's input: a rising input comes from a pull-up, a falling one
# from a pull-down, of the devices that classify the corners
proc ::gorse::scale::input_factor {fits from to edge} {
  ::gorse::char::source_config corners
  set role [expr {$edge eq "rise" ? "pullup" : "pulldown"}]
  set name [dict get $::gorse::config::classify_devices $role]
  if {![dict exists $fits $name]} {
    error "no device fit for $name, which times the edge that drives a $edge input; run make fits"
  }
  set fit [dict get $fits $name]
  return [::gorse::model::time_factor [sided $fit $from] [sided $fit $to] [dict get $fit polarity] slew]
}

# one record for each stage of an arc: the inner stages of its chain, then the output
proc ::gorse::scale::plan {fits devices nodes edges in_edge type from to} {
  set plan {}
  set driving $in_edge
  set last [expr {[llength $nodes] - 1}]
  set position -1
  foreach node $nodes edge $edges {
    incr position
    # a disable's output is moved by the test's pull resistor, which temperature leaves alone
    if {$position == $last && $type eq "three_state_disable"} {
      lappend plan [dict create node $node delay_factor 1.0 slew_factor 1.0 ramp_factor 1.0 shift 0.0 \
        rising [expr {$driving eq "rise"}] device pull]
      set driving $edge
      continue
    }
    # the equivalent inverter of section 6 of the paper: a device's k over the devices in series
    set pulls {}
    foreach polarity {n p} {
      set network [::gorse::model::pull_network $devices $node $polarity]
      set members [::gorse::model::sized_devices [dict get $network devices]]
      set worst [::gorse::model::worst_factor [candidates $fits $members $polarity $from $to]]
      foreach when {before after} {
        dict set worst $when k [expr {[dict get $worst $when k] / [dict get $network series]}]
      }
      dict set pulls $polarity $worst
    }
    set conducting [dict get $pulls [expr {$edge eq "fall" ? "n" : "p"}]]
    set shares {}
    set conductances {}
    foreach corner [list $from $to] when {before after} {
      set arguments [list [dict get $pulls n $when] [dict get $pulls p $when] \
        [dict get [side $corner] vdd] [dict get [side $corner] temperature]]
      lappend shares [::gorse::model::switching_share {*}$arguments]
      lappend conductances [::gorse::model::switching_conductance {*}$arguments]
    }
    lappend plan [dict create node $node delay_factor [dict get $conducting factor] \
      slew_factor [dict get $conducting slew_factor] ramp_factor [expr {[lindex $conductances 0] / [lindex $conductances 1]}] \
      shift [expr {[lindex $shares 1] - [lindex $shares 0]}] rising [expr {$driving eq "rise"}] \
      device [dict get $conducting device]]
    set driving $edge
  }
  return $plan
}

# a table's axes at the target: the reference slews times the factor of the edge that drives its input
proc ::gorse::scale::table_axes {reference_axes key edge input_factors} {
  lassign [dict get $reference_axes $key] slews loads
  set factor [dict get $input_factors $edge]
  return [list [lmap slew $slews {expr {$factor * $slew}}] $loads]
}

# reference results of one job by slew and load
proc ::gorse::scale::by_point {results} {
  set found {}
  foreach result $results {
    dict set found [::gorse::char::job_id $result] [list [dict get $result input_slew] [dict get $result load]] $result
  }
  return $found
}

proc ::gorse::scale::entry_at {points job slew load} {
  set id [::gorse::char::job_id $job]
  if {![dict exists $points $id [list $slew $load]]} {
    error "the reference has no run of [dict get $job output] group [dict get $job group] [dict get $job pin]\
      [dict get $job edge] in state [dict get $job state] at slew $slew, load $load"
  }
  return [dict get $points $id [list $slew $load]]
}

# crossing time and edge of every switching inner node of a reference entry
proc ::gorse::scale::crossings {entry} {
  set found {}
  foreach stage [dict get $entry switching] {
    foreach key [list ${stage}_delay ${stage}_start ${stage}_end] {
      if {![dict exists $entry $key]} {
        error "the reference has no inner-stage crossing $key, which the multi-stage arc needs"
      }
    }
    set edge [expr {[dict get $entry ${stage}_end] > [dict get $entry ${stage}_start] ? "rise" : "fall"}]
    dict set found $stage [dict create time [dict get $entry ${stage}_delay] edge $edge]
  }
  return $found
}

proc ::gorse::scale::anchor_values {values {rule ""}} {
  return [lmap index [::gorse::proof::anchor_indices [llength $values] $rule] {lindex $values $index}]
}

# a value of a dense table at a point, linear in slew and in the logarithm of load
proc ::gorse::scale::log_lookup {slews loads rows slew load} {
  return [::gorse::liberty::lookup $slews [lmap value $loads {expr {log($value)}}] $rows $slew [expr {log($load)}]]
}

proc ::gorse::scale::table_of {index key slews loads kind {part 0}} {
  lassign $key output group edge
  return [lmap slew $slews {lmap load $loads {::gorse::char::worst_in $index $output $group $edge $kind $slew $load $part}}]
}

# the largest time factor of a job's input and stages, which stretches a reference point's window
proc ::gorse::scale::largest_factor {record} {
  return [tcl::mathfunc::max [dict get $record factor] {*}[lmap stage [dict get $record plan] {
    expr {max([dict get $stage delay_factor], [dict get $stage slew_factor])}}]]
}

# expected settling time of a job at a reference slew and load, read off its own reference axes and
# stretched by its largest time factor
proc ::gorse::scale::settle_at {points reference_axes record slew load} {
  set job [dict get $record job]
  lassign [dict get $reference_axes [::gorse::char::job_key $job]] slews loads
  set rows [lmap row_slew $slews {
    lmap row_load $loads {
      set entry [entry_at $points $job $row_slew $row_load]
      expr {abs([dict get $entry delay]) + [dict get $entry slew]}
    }
  }]
  return [expr {[largest_factor $record] * [log_lookup $slews $loads $rows $slew $load]}]
}

# expected settling time and output transition of a target point, for its window, and its delay at the
# fastest slew, which a disable's time step follows
proc ::gorse::scale::timed {context job slew load settle transition fastest} {
  if {!($transition > 0) || !($settle > 0)} {
    error "[dict get $context name] at [dict get $context corner]: [dict get $job pin] [dict get $job edge] at slew $slew,\
      load $load has an expected transition of $transition s and settling time of $settle s, so no window can be sized"
  }
  set point [::gorse::char::timed_point $context $job $slew $load $settle]
  dict set point stages [dict get $job switching]
  dict set point switching [dict get $job switching]
  dict set point step [::gorse::char::largest_step $job $transition $fastest]
  return $point
}

# one cell from its reference corner to a target: stage plans, the model at every point of the
# reference axes with the slews scaled, one anchor session, the calibrated tables and a candidate library
proc ::gorse::scale::scale {cell from to args} {
  variable root
  set options [dict merge [dict create -build [file join $root build]] $args]
  set build [dict get $options -build]
  set regimes [read_value [file join $build regimes.tcl] "the corner classes"]
  set reference [reference_of $to $regimes]
  if {$from ne $reference} {
    error "$to classifies as [dict get $regimes $to regime] and is served by $reference, not $from"
  }
  set fits [load_fits $build]
  set context [::gorse::char::context $cell $to -build $build]
  set name [dict get $context name]
  set stored [read_value [file join $build char $from $name.tcl] "the reference runs of $name at $from"]
  foreach key {results axes} {
    if {![dict exists $stored $key]} {
      error "the reference runs of $name at $from hold no $key"
    }
  }
  set points [by_point [dict get $stored results]]
  set reference_axes [dict get $stored axes]
  set devices [::gorse::char::subckt_devices [::gorse::char::read_text [dict get $context netlist]]]
  set ramp_ratio [::gorse::char::ramp_of $context 1.0]
  set vdd [dict get $context vdd]

  # input factors of both edges, so that every file of the corner has one default_max_transition
  set input_factors [dict create rise [input_factor $fits $from $to rise] fall [input_factor $fits $from $to fall]]
  dict set context corner_slew [expr {[dict get $context corner_slew] * max([dict get $input_factors rise], [dict get $input_factors fall])}]

  # stage plans
  set jobs {}
  set axes {}
  set plans {}
  foreach job [::gorse::char::arc_jobs $context] {
    set key [::gorse::char::job_key $job]
    if {![dict exists $reference_axes $key]} {
      error "the reference runs of $name at $from have no axes for [join $key { }]"
    }
    lassign [dict get $reference_axes $key] slews loads
    set factor [dict get $input_factors [dict get $job edge]]
    dict set axes $key [table_axes $reference_axes $key [dict get $job edge] $input_factors]
    dict set input_by_key $key $factor
    dict set types $key [dict get $job type]
    set first [entry_at $points $job [lindex $slews 0] [lindex $loads 0]]
    lassign [::gorse::model::stage_chain $devices [dict get $job pin] [dict get $job edge] [dict get $job output] \
      [dict get $job out_edge] [dict get $first delay] [crossings $first]] stages edges
    dict set job switching [dict get $first switching]
    dict set job stages $stages
    set plan [plan $fits $devices [list {*}$stages [dict get $job output]] \
      [list {*}$edges [dict get $job out_edge]] [dict get $job edge] [dict get $job type] $from $to]
    lappend plans [list [::gorse::char::job_id $job] $plan]
    # a chain that cannot be built leaves the cell out, as any failure of the stage model does
    try {
      dict set job chain [model_chain $context $devices $job $first]
    } trap {GORSE STAGE} {message} {
      lappend chain_failures $message
      dict set job chain {}
    }
    lappend jobs [dict create job $job plan $plan factor $factor]
  }

  # anchor session: every job at its anchor sub-grid, then the corner's capacitance, energy and leakage; a
  # selection corner runs the anchors of every rule
  set selection [selection_corner $to]
  set rule [expr {$selection ? "union" : [dict get [stage_choice] rule]}]
  lassign [::gorse::char::grid_axes $context] grid_slews grid_loads
  set anchor_points {}
  set pilot {}
  set power_grids {}
  set all_jobs [lmap record $jobs {dict get $record job}]
  foreach record $jobs {
    set job [dict get $record job]
    set key [::gorse::char::job_key $job]
    lassign [dict get $reference_axes $key] slews loads
    lassign [dict get $axes $key] target_slews
    set grid [list [anchor_values $target_slews $rule] [anchor_values $loads $rule]]
    dict set power_grids $key $grid
    set largest [largest_factor $record]
    set siblings [::gorse::char::siblings $all_jobs $job]
    set sibling_records [lmap other $jobs {
      expr {[dict get $other job] in $siblings ? $other : [continue]}
    }]
    foreach slew [anchor_values $slews $rule] target [lindex $grid 0] {
      foreach load [lindex $grid 1] {
        set entry [entry_at $points $job $slew $load]
        set settle [expr {$largest * (abs([dict get $entry delay]) + [dict get $entry slew])}]
        set fastest [expr {$largest * abs([dict get [entry_at $points $job [lindex $slews 0] $load] delay])}]
        set point [timed $context $job $target $load $settle [expr {$largest * [dict get $entry slew]}] $fastest]
        if {[llength $siblings]} {
          set point [::gorse::char::cover_outputs $point $siblings [tcl::mathfunc::max {*}[lmap other $sibling_records {
            settle_at $points $reference_axes $other $slew $load
          }]]]
        }
        lappend anchor_points $point
        # the expected settling at the lightest load sizes the capacitance windows, as a pilot does
        if {$load == [lindex $loads 0]} {
          lappend pilot [dict create load [lindex $grid_loads 0] delay $settle slew 0.0]
        }
      }
    }
  }
  set session [anchor_session $context $anchor_points $pilot]
  set anchors [dict get $session arcs]
  set anchor_by_point [by_point $anchors]

  # the current-source model of every job, each a chain of stages that must pass the same nodes at the
  # target's anchors as at the reference
  set models {}
  set summaries {}
  set second_failure ""
  set stage_failure ""
  try {
    if {[info exists chain_failures]} {
      stage_error [lindex $chain_failures 0]
    }
    foreach record $jobs {
      set job [dict get $record job]
      foreach entry $anchors {
        if {[::gorse::char::job_id $entry] eq [::gorse::char::job_id $job]} {
          check_target_chain $context $job [dict get $job chain] [model_chain $context $devices $job $entry]
          break
        }
      }
    }
    if {$selection} {
      lassign [selection_models $cell $from $to $build $jobs $points $reference_axes $axes $context] \
        models summaries second_failure
    } else {
      set models [stage_model $cell $from $to $build [with_second $context $jobs [second_node_jobs $cell]] $points \
        $reference_axes $axes]
      set summaries [stage_summary $models]
    }
  } trap {GORSE STAGE} {message} {
    # the cell is never written: its tables fall back to the factor model for the proof's figures
    set stage_failure $message
    puts "gorse scale: $message; $name is left out at $to"
  }
  set stage_keys [lsort -unique [lmap model $models {::gorse::char::job_key [dict get $model job]}]]

  # the written form's tables decide which side states are split off, the factor model's where no stage
  # model serves; every other index of the cell (reference, anchors, models, proof) takes the same parts
  set choice [stage_choice]
  set written_rule [expr {$selection ? [dict get $choice rule] : $rule}]
  set written_records [stage_records $models $axes [dict get $choice form] $written_rule $anchor_by_point]
  set factor_records [model_records $jobs $points $axes $reference_axes $ramp_ratio {}]
  set model [::gorse::char::worst_index $factor_records]
  set splits [::gorse::char::index_splits $model]
  dict for {key parts} [::gorse::char::index_splits [::gorse::char::worst_index $written_records]] {
    dict set splits $key $parts
  }
  set stage_index [::gorse::char::worst_index $written_records $splits]
  set candidate_indices {}
  if {$selection} {
    foreach candidate [stage_candidates] {
      lassign [split $candidate /] form candidate_rule
      dict set candidate_indices $candidate [::gorse::char::worst_index [stage_records $models $axes $form \
        $candidate_rule $anchor_by_point] $splits]
    }
  }
  set reference_index [::gorse::char::worst_index [dict get $stored results] $splits]
  set measured_index [::gorse::char::worst_index $anchors $splits]

  # the factor model: the output stage's factor from one anchor of each table, then the residual at all
  set corrections {}
  dict for {key grid} $power_grids {
    lassign $grid anchor_slews anchor_loads
    dict set corrections $key [correction $model $measured_index $key [lindex $anchor_slews 0] [lindex $anchor_loads end]]
  }
  set model [::gorse::char::worst_index $factor_records $splits]
  set corrected [model_index $jobs $points $axes $reference_axes $ramp_ratio $corrections $splits]
  set uncalibrated_stage [::gorse::char::worst_index [stage_uncalibrated $models $axes [dict get $choice form]] $splits]

  set index [dict create parts [dict get $corrected parts] values {}]
  set tables {}
  set anchor_records {}
  dict for {key grid} $axes {
    lassign $grid target_slews loads
    set type [dict get $types $key]
    set staged [expr {$key in $stage_keys}]
    lassign [list [anchor_values $target_slews $written_rule] [anchor_values $loads $written_rule]] anchor_slews anchor_loads
    set parts {}
    set count [llength [::gorse::char::index_parts $corrected $key]]
    for {set part 0} {$part < $count} {incr part} {
      set part_tables {}
      foreach kind {delay slew} {
        set measured [table_of $measured_index $key $anchor_slews $anchor_loads $kind $part]
        set uncalibrated [table_of $model $key $anchor_slews $anchor_loads $kind $part]
        set modelled_table [table_of $corrected $key $target_slews $loads $kind $part]
        set factor_model [calibrated $modelled_table $measured [table_of $corrected $key $anchor_slews $anchor_loads $kind $part] \
          $kind $target_slews $loads $anchor_slews $anchor_loads]
        if {$staged} {
          set table [table_of $stage_index $key $target_slews $loads $kind $part]
          set stage_uncalibrated [table_of $uncalibrated_stage $key $anchor_slews $anchor_loads $kind $part]
        } else {
          set table $factor_model
          set stage_uncalibrated none
        }
        lassign [dict get $reference_axes $key] slews
        set baseline [baselines [table_of $reference_index $key $slews $loads $kind $part] $measured \
          $anchor_slews $anchor_loads $target_slews $loads]
        set found [dict merge $baseline [dict create \
          model [table_of $model $key $target_slews $loads $kind $part] \
          corrected $modelled_table calibrated $table factor_model $factor_model \
          correction [dict get $corrections $key $kind]]]
        dict for {candidate candidate_index} $candidate_indices {
          dict set found candidates $candidate [expr {$staged ? [table_of $candidate_index $key $target_slews $loads $kind $part] : "none"}]
        }
        dict set part_tables $kind $found
        foreach slew $anchor_slews measured_row $measured model_row $uncalibrated stage_row $stage_uncalibrated {
          foreach load $anchor_loads m $measured_row u $model_row v $stage_row {
            lappend anchor_records [dict create corner $to cell $cell output [lindex $key 0] group [lindex $key 1] \
              edge [lindex $key 2] kind $kind type $type slew $slew load $load measured $m uncalibrated $u \
              stage [expr {$staged ? $v : "none"}]]
          }
        }
        foreach slew $target_slews row $table {
          foreach load $loads value $row {
            dict set index values [list {*}$key $part $slew $load] $kind $value
          }
        }
      }
      lappend parts $part_tables
    }
    # part 0 is the parent, each later part one split side state
    dict set tables $key parts $parts
    dict set tables $key splits [dict get $splits $key]
    dict set tables $key type $type
    dict set tables $key method [expr {$staged ? "stage" : "factor"}]
    dict set tables $key slews $target_slews
    dict set tables $key loads $loads
    dict set tables $key input_factor [dict get $input_by_key $key]
  }

  # capacitance, input energy, disable energy and leakage at the target, from the same session
  set measured [dict get $session measured]
  set power_axes [::gorse::char::power_axes $context]
  set leakage [dict get $session leakage]

  dict set context power_grids $power_grids
  dict set context note "generated by gorse scale -cell $cell -from $from -to $to from the reference runs,\
    the device fits and its own anchor runs"
  set text [::gorse::char::fitted_text $context $axes $index $anchors [dict get $measured capacitance] $leakage \
    [dict get $measured input_power] $power_axes [dict get $measured disable_energy]]
  if {[string length $text] >= $::gorse::char::size_limit} {
    error "$name at $to: the scaled Liberty file would be [string length $text] bytes, over the 50 KB limit"
  }

  set folder [file join $build scaled $to]
  ::gorse::char::write_tcl [file join $folder $name.tcl] [dict create cell $cell corner $to reference $from \
    input_factors $input_factors plans $plans tables $tables anchors $anchor_records \
    anchor_points [llength $anchor_points] anchor_rule $rule stage_choice $choice selection $selection \
    stages $summaries stage_failure $stage_failure second_failure $second_failure]
  ::gorse::char::write_text [file join $folder $name.lib] $text
  return [file join $folder $name.lib]
}
