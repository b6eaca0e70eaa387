namespace eval ::gorse::scale {}

# a leakage point in a deck whose inputs are ramp sources: each is held at its level
proc ::gorse::scale::held_lines {inputs outputs vdd number state} {
  set lines {}
  foreach pin $inputs {
    set node [::gorse::char::node $pin]
    set level [::gorse::char::spice_number [expr {[dict get $state $pin] * $vdd}]]
    lappend lines "alter @v$node\[pwl\] = \[ 0 $level 1 $level \]"
  }
  set leakage [::gorse::char::leakage_point_lines $number $state $inputs $outputs $vdd]
  return [list {*}$lines {*}[lsearch -all -inline -not -glob $leakage {alter v*}]]
}

proc ::gorse::scale::anchor_lines {context number point} {
  set vdd [dict get $context vdd]
  set outputs [dict get $context outputs]
  switch -- [dict get $point session] {
    arc {
      return [::gorse::char::arc_point_lines $number $point [dict get $context thresholds] $vdd $outputs]
    }
    capacitance {
      return [::gorse::char::capacitance_point_lines $number $point $vdd $outputs]
    }
    leakage {
      return [held_lines [dict get $context inputs] $outputs $vdd $number [dict get $point state]]
    }
    default {
      error "an anchor session has no point of kind '[dict get $point session]'"
    }
  }
}

# one ngspice session at the target for every anchor point of every arc, the input capacitance and
# energy points and every leakage state. An arc point that has not settled runs again with a doubled
# window, as in the reference sweep; a three-state output's own capacitance needs a source on the pin
# and runs in a session of its own
proc ::gorse::scale::anchor_session {context arc_points pilot} {
  set capacitance_points [::gorse::char::capacitance_points $context $pilot]
  set states [::gorse::char::states_of [dict get $context inputs]]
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
  set found [::gorse::char::run_points $context anchor.sp [::gorse::char::transient_fields $context] $points \
    [list ::gorse::scale::anchor_lines $context] {} 0]

  set arcs [lrange $found 0 [expr {[llength $arc_points] - 1}]]
  set first [llength $arc_points]
  set capacitances [lrange $found $first [expr {$first + [llength $capacitance_points] - 1}]]
  set leakages [lrange $found [expr {$first + [llength $capacitance_points]}] end]

  set results {}
  set again {}
  foreach point $arc_points values $arcs {
    if {![dict exists $values settled]} {
      error "[dict get $context name] at [dict get $context corner]: an anchor point printed no settled flag"
    }
    if {[dict get $values settled] == 1} {
      ::gorse::char::check_driven $context $point $values
      foreach name {delay slew energy} {
        if {![dict exists $values $name]} {
          error "[dict get $context name] at [dict get $context corner]: an anchor point printed no $name"
        }
      }
      lappend results [dict merge $point $values]
    } else {
      lappend results {}
      lappend again [llength $results] [dict set point window [expr {2 * [dict get $point window]}]]
    }
  }
  if {[llength $again]} {
    set rerun [::gorse::char::run_settled $context [dict values $again]]
    foreach position [dict keys $again] result $rerun {
      lset results [expr {$position - 1}] $result
    }
  }
  return [dict create arcs $results \
    measured [::gorse::char::capacitance_results $context $pilot $capacitance_points $capacitances] \
    leakage [::gorse::char::leakage_results $context $states $leakages]]
}
