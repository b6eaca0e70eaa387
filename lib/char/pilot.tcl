namespace eval ::gorse::char {
  # growths of a pilot window, each eight times the last, before the pilot fails
  variable pilot_growths 6
  # a pilot window is this many expected settling times
  variable pilot_share 40.0
  # folders of the decks that run_points ran last, for messages
  variable last_folders {}
}

# the current each arc's output stage delivers into its output held at half the supply, with the
# inputs at the levels that end the arc; a disable's output is moved by its pull alone
proc ::gorse::char::drive_currents {context jobs} {
  set vdd [dict get $context vdd]
  set inputs [dict get $context inputs]
  set outputs [dict get $context outputs]
  set forces {}
  foreach pin $outputs {
    set node [node $pin]
    lappend forces "rforce_$node $node force_$node 1e15" "vforce_$node force_$node 0 dc [spice_number [expr {0.5 * $vdd}]]"
  }

  set points {}
  set currents {}
  foreach job $jobs {
    if {[dict get $job type] eq "three_state_disable"} {
      dict set currents [job_id $job] [expr {0.5 * $vdd / [dict get $context pull]}]
    } else {
      lappend points $job
    }
  }
  if {[llength $points]} {
    set fields [list inputs [dc_sources $inputs] forces [join $forces \n]]
    set found [run_points $context drive.sp $fields $points [list ::gorse::char::drive_lines $context] current 0]
    foreach job $points values $found {
      set current [dict get $values current]
      if {!($current > 0)} {
        error "[dict get $context name] at [dict get $context corner]: [dict get $job output] draws no current\
          at half the supply after [dict get $job pin] [dict get $job edge]s"
      }
      dict set currents [job_id $job] $current
    }
  }
  return $currents
}

proc ::gorse::char::drive_lines {context number job} {
  set vdd [dict get $context vdd]
  set lines {}
  dict for {pin levels} [dict get $job levels] {
    lappend lines "alter v[node $pin] dc=[spice_number [expr {[lindex $levels 1] * $vdd}]]"
  }
  foreach pin [dict get $context outputs] {
    set closed [expr {$pin eq [dict get $job output] ? "1e-3" : "1e15"}]
    lappend lines "alter rforce_[node $pin] = $closed"
  }
  set node [node [dict get $job output]]
  lappend lines op "let current = abs(i(vforce_$node))" "echo point $number current=\$&current" "destroy all"
  return $lines
}

proc ::gorse::char::job_id {job} {
  return [list [dict get $job output] [dict get $job group] [dict get $job pin] [dict get $job edge] [dict get $job state]]
}

# C V over the drive current: the settling time that a pilot window starts from
proc ::gorse::char::drive_settle {load vdd current} {
  if {!($current > 0) || !($load > 0) || !($vdd > 0)} {
    error "drive_settle needs a positive load, supply and current ($load, $vdd, $current)"
  }
  return [expr {$load * $vdd / $current}]
}

# inner stages that pass both the 20 and the 80 per cent level of the supply in a result, where their
# crossings and slews are measured; at 0.9 V an inner node of fa_1 rises past half the supply and stops
# short of 80 per cent
proc ::gorse::char::moved_stages {result vdd} {
  set lower [expr {0.2 * $vdd}]
  set upper [expr {0.8 * $vdd}]
  set found {}
  foreach stage [dict get $result stages] {
    set start [dict get $result ${stage}_start]
    set end [dict get $result ${stage}_end]
    if {($start < $lower && $end > $upper) || ($start > $upper && $end < $lower)} {
      lappend found $stage
    }
  }
  return $found
}

# pilot: fastest slew at the extreme loads, each window first sized from the cell's drive and
# grown eightfold until the output settles
proc ::gorse::char::pilot {context jobs} {
  variable pilot_growths
  variable pilot_share
  variable last_folders
  lassign [grid_axes $context] slews loads
  set slew [lindex $slews 0]
  set extremes [list [lindex $loads 0] [lindex $loads end]]
  set stages [dict get $context stages]
  set vdd [dict get $context vdd]
  set currents [drive_currents $context $jobs]

  set pending {}
  foreach job $jobs {
    foreach load $extremes {
      set seed [drive_settle $load $vdd [dict get $currents [job_id $job]]]
      lappend pending [dict merge $job [dict create stages $stages switching {} load $load seed $seed]]
    }
  }

  set results {}
  for {set attempt 1} {[llength $pending] > 0} {incr attempt} {
    if {$attempt > $pilot_growths} {
      set point [lindex $pending 0]
      set name [dict get $context name]
      set deck [file join [lindex $last_folders 0] deck.sp]
      set last [format %.3g [dict get $point window]]
      if {[dict get $point type] eq "three_state_disable"} {
        error "$name at [dict get $context corner]: [dict get $point pin] never turns [dict get $point output] off;\
          with a pull toward the other rail the output never passed the far slew threshold after $pilot_growths\
          pilot windows, the last $last s (deck $deck)"
      }
      error "$name at [dict get $context corner]: [dict get $point pin] [dict get $point edge] to\
        [dict get $point output] at [format %.4g [dict get $point load]] F never settled in the pilot after\
        $pilot_growths windows, the last $last s (deck $deck)"
    }
    set timed {}
    foreach point $pending {
      set settle [expr {[dict get $point seed] * pow(8, $attempt - 1)}]
      set point [dict merge $point [timed_point $context $point $slew [dict get $point load] $settle]]
      dict set point window [expr {[dict get $point t0] + [dict get $point ramp] + $pilot_share * $settle}]
      lappend timed $point
    }
    set found [run_points $context arc.sp [transient_fields $context] $timed [arc_maker $context] settled]
    set still {}
    foreach point $timed values $found {
      check_driven $context $point $values
      if {[dict get $values settled] == 1} {
        set result [dict merge $point [dict create input_slew $slew] $values]
        dict set result moved [moved_stages $result $vdd]
        lappend results $result
      } else {
        lappend still $point
      }
    }
    set pending $still
  }
  return $results
}
