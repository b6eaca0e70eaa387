package require Tcl 8.6
package require gorse::report

namespace eval ::gorse::proof {
  # drand48's generator, so that a draw never depends on the global rand() state
  variable multiplier 0x5DEECE66D
  variable increment 0xB
  variable mask 0xFFFFFFFFFFFF
}

# the anchor rule of the scaled tables: three anchors (first, middle, last) on an axis of up to seven
# points and four spread evenly on a longer one (plan), three on every axis (three), or both (union),
# which the selection corner runs so that each rule can be scored on the same points
proc ::gorse::proof::anchor_indices {count {rule ""}} {
  if {![string is entier -strict $count] || $count < 3} {
    error "anchors need an axis of at least 3 points, got $count"
  }
  if {$rule eq ""} {
    set rule [chosen_rule]
  }
  set last [expr {$count - 1}]
  set three [list 0 [expr {$last / 2}] $last]
  switch -- $rule {
    three {
      return $three
    }
    plan {
      if {$count <= 7} {
        return $three
      }
      return [lmap k {0 1 2 3} {expr {round($k * $last / 3.0)}}]
    }
    union {
      return [lsort -integer -unique [concat [anchor_indices $count three] [anchor_indices $count plan]]]
    }
    default {
      error "no anchor rule '$rule'; the rules are plan, three and union"
    }
  }
}

# the rule that config/stage.tcl fixes for written corners
proc ::gorse::proof::chosen_rule {} {
  package require gorse::char
  ::gorse::char::source_config stage
  set choice $::gorse::config::stage_choice
  if {[catch {dict get $choice rule} rule]} {
    error "stage_choice in config/stage.tcl names no anchor rule"
  }
  return $rule
}

proc ::gorse::proof::axis_numbers {values what} {
  if {[llength $values] < 3} {
    error "the $what axis has [llength $values] points, and the proof needs at least 3"
  }
  set numbers {}
  foreach value $values {
    if {![::gorse::report::finite $value]} {
      error "the $what axis holds \"$value\", which is not a finite number"
    }
    set number [scan $value %g]
    if {[llength $numbers] && $number <= [lindex $numbers end]} {
      error "the $what axis is not increasing: $value follows [lindex $values [llength $numbers]-1]"
    }
    lappend numbers $number
  }
  return $numbers
}

# generator state from the seed, of which only the low 32 bits count, as in srand48
proc ::gorse::proof::generator {seed} {
  if {![regexp {^([-+]?)0*([0-9]+)$} $seed -> sign digits]} {
    error "the proof seed must be a decimal integer, not \"$seed\""
  }
  set value $sign$digits
  return [expr {(($value & 0xFFFFFFFF) << 16) | 0x330E}]
}

# draws count candidates without repeats and returns them with those left
proc ::gorse::proof::draw {state_name candidates count what} {
  variable multiplier
  variable increment
  variable mask
  upvar 1 $state_name state
  if {[llength $candidates] < $count} {
    error "too few candidates for the $what: [llength $candidates] for $count draws"
  }
  set drawn {}
  for {set k 0} {$k < $count} {incr k} {
    set state [expr {($multiplier * $state + $increment) & $mask}]
    set at [expr {($state * [llength $candidates]) >> 48}]
    lappend drawn [lindex $candidates $at]
    set candidates [lreplace $candidates $at $at]
  }
  return [list $drawn $candidates]
}

# every point but the anchors, each as {sort i j}: a grid point, a slew midpoint at a grid
# load, a load midpoint at a grid slew or a cell centre
proc ::gorse::proof::candidates {slew_count load_count {rule ""}} {
  set slew_anchors [anchor_indices $slew_count $rule]
  set load_anchors [anchor_indices $load_count $rule]
  set found {}
  for {set i 0} {$i < $slew_count} {incr i} {
    for {set j 0} {$j < $load_count} {incr j} {
      if {$i ni $slew_anchors || $j ni $load_anchors} {
        lappend found [list grid $i $j]
      }
    }
  }
  for {set i 0} {$i < $slew_count - 1} {incr i} {
    for {set j 0} {$j < $load_count} {incr j} {
      lappend found [list slew $i $j]
    }
  }
  for {set i 0} {$i < $slew_count} {incr i} {
    for {set j 0} {$j < $load_count - 1} {incr j} {
      lappend found [list load $i $j]
    }
  }
  for {set i 0} {$i < $slew_count - 1} {incr i} {
    for {set j 0} {$j < $load_count - 1} {incr j} {
      lappend found [list centre $i $j]
    }
  }
  return $found
}

# grid values are returned as given, so that they match the table's own index text
proc ::gorse::proof::point_of {candidate slews loads slew_numbers load_numbers} {
  lassign $candidate sort i j
  set slew [lindex $slews $i]
  set load [lindex $loads $j]
  if {$sort in {slew centre}} {
    set slew [expr {([lindex $slew_numbers $i] + [lindex $slew_numbers $i+1]) / 2.0}]
  }
  if {$sort in {load centre}} {
    set load [expr {([lindex $load_numbers $j] + [lindex $load_numbers $j+1]) / 2.0}]
  }
  set point [expr {$sort eq "grid" ? "grid" : "midpoint"}]
  return [dict create point $point slew $slew load $load i $i j $j]
}

proc ::gorse::proof::sample {slews loads seed {rule ""}} {
  set slew_numbers [axis_numbers $slews slew]
  set load_numbers [axis_numbers $loads load]
  set state [generator $seed]
  set slew_count [llength $slews]
  set load_count [llength $loads]

  # fixed points
  if {1 in [anchor_indices $slew_count $rule]} {
    error "the slew axis has $slew_count points, so its second point is an anchor and the grid point\
      at the second slew and first load cannot be proven. The sample needs at least 5 points on each axis."
  }
  if {1 in [anchor_indices $load_count $rule]} {
    error "the load axis has $load_count points, so its second point is an anchor and the grid point\
      at the first slew and second load cannot be proven. The sample needs at least 5 points on each axis."
  }
  # the slow ramp into the lightest load is where a stage's share that follows its input ramp matters
  # most, and where the scale model misses most in the full proofs, so its grid point and slew
  # midpoint are always drawn
  set last_slew [expr {$slew_count - 2}]
  set last_load [expr {$load_count - 2}]
  set fixed_grid [list {grid 1 0} {grid 0 1} [list grid $last_slew 0]]
  set first_centre {centre 0 0}
  set slow_light [list slew $last_slew 0]

  # pools
  set last_centre [list centre $last_slew $last_load]
  set grids {}
  set midpoints {}
  set load_ends {}
  foreach candidate [candidates $slew_count $load_count $rule] {
    lassign $candidate sort i j
    if {$candidate in $fixed_grid || $candidate eq $first_centre || $candidate eq $slow_light} {
      continue
    }
    if {$sort eq "grid"} {
      lappend grids $candidate
      continue
    }
    lappend midpoints $candidate
    if {$candidate eq $last_centre} {
      continue
    }
    if {$sort in {load centre} && $j == $last_load} {
      lappend load_ends $candidate
    }
  }

  # draws
  lassign [draw state $grids 1 "grid points"] drawn_grid
  lassign [draw state $load_ends 1 "midpoint in the last load interval"] load_end
  set rest [lmap candidate $midpoints {
    if {$candidate in $load_end} continue
    set candidate
  }]
  lassign [draw state $rest 1 midpoints] extra

  set chosen [concat $fixed_grid $drawn_grid [list $first_centre $slow_light] $load_end $extra]
  return [lmap candidate $chosen {point_of $candidate $slews $loads $slew_numbers $load_numbers}]
}

proc ::gorse::proof::all_points {slews loads {rule ""}} {
  set slew_numbers [axis_numbers $slews slew]
  set load_numbers [axis_numbers $loads load]
  return [lmap candidate [candidates [llength $slews] [llength $loads] $rule] {
    point_of $candidate $slews $loads $slew_numbers $load_numbers
  }]
}
