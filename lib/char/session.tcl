namespace eval ::gorse::char {}

# a leakage point in a deck whose inputs are ramp sources: each input is held at its level, and a
# three-state output's pull and hold are opened, since an earlier point may have left them set
proc ::gorse::char::held_lines {context number state} {
  set vdd [dict get $context vdd]
  set lines {}
  foreach pin [dict get $context inputs] {
    set level [spice_number [expr {[dict get $state $pin] * $vdd}]]
    lappend lines "alter @v[node $pin]\[pwl\] = \[ 0 $level 1 $level \]"
  }
  foreach pin [dict get $context pulled] {
    set node [node $pin]
    lappend lines "alter rpull_$node = 1e+15" "alter @vcontrol_$node\[pwl\] = \[ 0 0 1 0 \]"
  }
  return [list {*}$lines {*}[leakage_point_lines $number [dict get $context inputs] [dict get $context outputs]]]
}

proc ::gorse::char::session_lines {context number point} {
  set vdd [dict get $context vdd]
  set outputs [dict get $context outputs]
  switch -- [dict get $point session] {
    arc {
      return [arc_point_lines $number $point [dict get $context thresholds] $vdd $outputs]
    }
    capacitance {
      return [capacitance_point_lines $number $point $vdd $outputs]
    }
    leakage {
      return [held_lines $context $number [dict get $point state]]
    }
    default {
      error "a cell session has no point of kind '[dict get $point session]'"
    }
  }
}

# one ngspice session for every arc point given, the input capacitance and energy points and
# every leakage state. An arc point that has not settled runs again with a doubled window; a
# three-state output's own capacitance needs a source on the pin and runs in a session of its own
proc ::gorse::char::cell_session {context template arc_points pilot} {
  set capacitance_points [capacitance_points $context $pilot]
  set states [states_of [dict get $context inputs]]
  set points {}
  foreach point $arc_points {
    lappend points [dict merge $point {session arc}]
  }
  foreach point $capacitance_points {
    lappend points [dict merge $point {session capacitance}]
  }
  foreach state $states {
    lappend points [dict create session leakage state $state]
  }
  set found [run_points $context $template [transient_fields $context] $points \
    [list ::gorse::char::session_lines $context] {} 0]

  set arcs [lrange $found 0 [expr {[llength $arc_points] - 1}]]
  set first [llength $arc_points]
  set capacitances [lrange $found $first [expr {$first + [llength $capacitance_points] - 1}]]
  set leakages [lrange $found [expr {$first + [llength $capacitance_points]}] end]

  set results {}
  set again {}
  foreach point $arc_points values $arcs {
    if {![dict exists $values settled]} {
      error "[dict get $context name] at [dict get $context corner]: an arc point printed no settled flag"
    }
    if {[dict get $values settled] == 1} {
      check_driven $context $point $values
      foreach name [list delay slew energy {*}[lmap stage [dict get $point switching] {string cat ${stage}_delay}]] {
        if {![dict exists $values $name]} {
          error "[dict get $context name] at [dict get $context corner]: an arc point printed no $name"
        }
      }
      lappend results [dict merge $point $values]
    } else {
      lappend results {}
      lappend again [llength $results] [dict set point window [expr {2 * [dict get $point window]}]]
    }
  }
  if {[llength $again]} {
    set rerun [run_settled $context [dict values $again]]
    foreach position [dict keys $again] result $rerun {
      lset results [expr {$position - 1}] $result
    }
  }
  return [dict create arcs $results \
    measured [capacitance_results $context $pilot $capacitance_points $capacitances] \
    leakage [leakage_results $context $states $leakages]]
}

# capacitance, energy and leakage of a session, with the power axes, as the cell writer takes them
proc ::gorse::char::session_measured {context session} {
  set measured [dict get $session measured]
  dict set measured power_axes [power_axes $context]
  dict set measured leakage [dict get $session leakage]
  return $measured
}
