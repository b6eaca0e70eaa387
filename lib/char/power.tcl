# capacitance, leakage and energy: input charge over swing, the supply energy of edges that move no
# output, a three-state output's charge with its driver off, and DC power in every input state
namespace eval ::gorse::char {}

# whether any output moves when pin goes from 0 to 1 in a state of the other inputs
proc ::gorse::char::outputs_switch {context pin state} {
  foreach output [dict get $context outputs] {
    set values {}
    foreach level {0 1} {
      set levels [dict replace $state $pin $level]
      set off [dict get $context disabled $output]
      if {$off ne "" && [function_eval [function_parse $off] $levels]} {
        lappend values z
      } else {
        lappend values [function_eval [function_parse [dict get $context functions $output]] $levels]
      }
    }
    if {[lindex $values 0] ne [lindex $values 1]} {
      return 1
    }
  }
  return 0
}

# every other value, and the last
proc ::gorse::char::every_other {values} {
  set picked {}
  for {set k 0} {$k < [llength $values]} {incr k 2} {
    lappend picked [lindex $values $k]
  }
  if {[llength $values] % 2 == 0} {
    lappend picked [lindex $values end]
  }
  return $picked
}

# the coarse axes of the internal power tables: every other point of the starting grid
proc ::gorse::char::power_axes {context} {
  lassign [grid_axes $context] slews loads
  return [list [every_other $slews] [every_other $loads]]
}

# input pins: charge over swing in every state of the other inputs at the fastest slew,
# and the supply energy of the edges that move no output at the power table's slews
proc ::gorse::char::capacitances {context pilot} {
  set points [capacitance_points $context $pilot]
  set found [run_points $context arc.sp [transient_fields $context] $points \
    [list ::gorse::char::capacitance_lines [dict get $context vdd] [dict get $context outputs]] {charge energy}]
  return [capacitance_results $context $pilot $points $found]
}

# the settling time of the lightest load's pilot runs, which sizes the capacitance windows
proc ::gorse::char::quiet_settle {context pilot} {
  lassign [grid_axes $context] slews loads
  set settle 0
  foreach result $pilot {
    if {[dict get $result load] == [lindex $loads 0]} {
      set settle [expr {max($settle, abs([dict get $result delay]) + [dict get $result slew])}]
    }
  }
  return $settle
}

proc ::gorse::char::capacitance_points {context pilot} {
  lassign [grid_axes $context] slews loads
  set slew [lindex $slews 0]
  set load [lindex $loads 0]
  lassign [power_axes $context] power_slews
  set settle [quiet_settle $context $pilot]
  set inputs [dict get $context inputs]
  set vdd [dict get $context vdd]
  set off_pulls [dict create]
  foreach pin [dict get $context pulled] {
    dict set off_pulls $pin {1e15 0}
  }

  set points {}
  foreach pin $inputs {
    set others [lsearch -all -inline -exact -not $inputs $pin]
    foreach state [states_of $others] {
      set quiet [expr {![outputs_switch $context $pin $state]}]
      foreach edge {rise fall} {
        set levels {}
        foreach input $inputs {
          if {$input eq $pin} {
            dict set levels $input [expr {$edge eq "rise" ? {0 1} : {1 0}}]
          } else {
            dict set levels $input [list [dict get $state $input] [dict get $state $input]]
          }
        }
        foreach point_slew [expr {$quiet ? $power_slews : [list $slew]}] {
          set ramp [ramp_of $context $point_slew $edge]
          lappend points [dict create pin $pin edge $edge levels $levels load $load ramp $ramp input_slew $point_slew \
            quiet $quiet pulled $off_pulls t0 [expr {0.5 * $settle}] window [expr {0.5 * $settle + $ramp + 10 * $settle}] step [expr {$ramp / 8.0}]]
        }
      }
    }
  }

  # a disable's energy with no pull, so that the output keeps its level and nothing but the
  # cell draws on the supply; the load matters little, but every power point is run
  lassign [power_axes $context] power_slews power_loads
  foreach job [arc_jobs $context] {
    if {[dict get $job type] ne "three_state_disable"} {
      continue
    }
    foreach point_slew $power_slews {
      foreach point_load $power_loads {
        set ramp [ramp_of $context $point_slew [dict get $job edge]]
        lappend points [dict create pin [dict get $job pin] edge [dict get $job edge] levels [dict get $job levels] \
          load $point_load ramp $ramp input_slew $point_slew quiet 0 pulled $off_pulls \
          disable [list [dict get $job output] [dict get $job group] [dict get $job state]] \
          t0 [expr {0.5 * $settle}] window [expr {0.5 * $settle + $ramp + 10 * $settle}] step [expr {$ramp / 8.0}]]
      }
    }
  }

  return $points
}

proc ::gorse::char::capacitance_results {context pilot points found} {
  lassign [grid_axes $context] slews loads
  set slew [lindex $slews 0]
  lassign [power_axes $context] power_slews
  set settle [quiet_settle $context $pilot]
  set inputs [dict get $context inputs]
  set vdd [dict get $context vdd]
  foreach values $found {
    foreach name {charge energy} {
      if {![dict exists $values $name]} {
        error "[dict get $context name]: a capacitance point printed no $name"
      }
    }
  }

  set sums {}
  set energies {}
  set disable_energy {}
  foreach point $points values $found {
    set pin [dict get $point pin]
    set edge [dict get $point edge]
    if {[dict get $point input_slew] == $slew && ![dict exists $point disable]} {
      dict lappend sums [list $pin $edge] [expr {abs([dict get $values charge]) / $vdd}]
    }
    if {[dict get $point quiet]} {
      dict lappend energies $pin $edge [dict get $point input_slew] [dict get $values energy]
    }
    if {[dict exists $point disable]} {
      dict set disable_energy [dict get $point disable] [list [dict get $point input_slew] [dict get $point load]] \
        [dict get $values energy]
    }
  }
  set capacitance {}
  foreach pin $inputs {
    foreach edge {rise fall} {
      set values [dict get $sums [list $pin $edge]]
      dict set capacitance $pin $edge [expr {[::tcl::mathop::+ {*}$values] / [llength $values]}]
    }
  }

  # mean energy over the quiet states at each slew
  set input_power {}
  dict for {pin entries} $energies {
    foreach edge {rise fall} {
      set row {}
      foreach power_slew $power_slews {
        set values {}
        foreach {entry_edge entry_slew energy} $entries {
          if {$entry_edge eq $edge && $entry_slew == $power_slew} {
            lappend values $energy
          }
        }
        if {[llength $values] == 0} {
          error "[dict get $context name]: no quiet $edge edge of $pin at slew $power_slew"
        }
        lappend row [expr {[::tcl::mathop::+ {*}$values] / [llength $values]}]
      }
      dict set input_power $pin $edge $row
    }
  }

  foreach pin [dict get $context pulled] {
    dict set capacitance $pin [output_capacitance $context $pin $slew $settle]
  }
  return [dict create capacitance $capacitance input_power $input_power power_slews $power_slews \
    disable_energy $disable_energy]
}

# a three-state output's pin capacitance, measured with its driver off: a source ramps
# the pin in every state of the inputs that turns it off
proc ::gorse::char::output_capacitance {context pin slew settle} {
  set inputs [dict get $context inputs]
  set vdd [dict get $context vdd]
  set off [function_parse [dict get $context disabled $pin]]
  set others [lsearch -all -inline -exact -not [dict get $context outputs] $pin]
  set points {}
  foreach state [states_of $inputs] {
    if {![function_eval $off $state]} {
      continue
    }
    foreach edge {rise fall} {
      set levels {}
      foreach input $inputs {
        dict set levels $input [list [dict get $state $input] [dict get $state $input]]
      }
      dict set levels $pin [expr {$edge eq "rise" ? {0 1} : {1 0}}]
      set ramp [ramp_of $context $slew $edge]
      lappend points [dict create pin $pin edge $edge levels $levels load 0 ramp $ramp \
        t0 [expr {0.5 * $settle}] window [expr {0.5 * $settle + $ramp + 10 * $settle}] step [expr {$ramp / 8.0}]]
    }
  }
  if {[llength $points] == 0} {
    error "[dict get $context name]: no input state turns $pin off"
  }
  set fields [list inputs [ramp_sources [list {*}$inputs $pin]] loads [load_lines $others]]
  set found [run_points $context capacitance.sp $fields $points [list ::gorse::char::capacitance_lines $vdd $others] charge]
  set result {}
  foreach edge {rise fall} {
    set values {}
    foreach point $points value $found {
      if {[dict get $point edge] eq $edge} {
        lappend values [expr {abs([dict get $value charge]) / $vdd}]
      }
    }
    dict set result $edge [expr {[::tcl::mathop::+ {*}$values] / [llength $values]}]
  }
  return $result
}

# leakage in every input state, with each output held within a tenth of the swing of its rail
proc ::gorse::char::leakages {context} {
  set states [states_of [dict get $context inputs]]
  set points [lmap state $states {dict create session leakage state $state}]
  set found [run_points $context arc.sp [transient_fields $context] $points [list ::gorse::char::session_lines $context] {}]
  return [leakage_results $context $states $found]
}

proc ::gorse::char::leakage_results {context states found} {
  set outputs [dict get $context outputs]
  set vdd [dict get $context vdd]
  set names [list power {*}[lmap pin $outputs {string cat level_[node $pin]}]]
  foreach values $found {
    foreach name $names {
      if {![dict exists $values $name]} {
        error "[dict get $context name]: a leakage point printed no $name"
      }
    }
  }
  set result {}
  foreach state $states values $found {
    foreach pin $outputs {
      # a three-state output that its enable turns off floats, and has no rail to hold
      set off [dict get $context disabled $pin]
      if {$off ne "" && [function_eval [function_parse $off] $state]} {
        continue
      }
      set wanted [function_eval [function_parse [dict get $context functions $pin]] $state]
      set level [expr {[dict get $values level_[node $pin]] / $vdd}]
      if {abs($level - $wanted) > 0.1} {
        error "[dict get $context name] at [dict get $context corner]: $pin sits at [format %.3f $level] of the supply in state $state, where the function gives $wanted"
      }
    }
    lappend result [list $state [dict get $values power]]
  }
  return $result
}
