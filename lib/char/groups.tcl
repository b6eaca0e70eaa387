# side states reduced to written tables. Each table entry is the slowest side state's delay with
# that state's own transition. A state whose transition at any grid point exceeds the one written
# there by more than the arc bound, measured against the state's own run, is split off into a
# part of its own, and the parent's states drop it; the parent is then reduced again, until no
# state that a part allows finds its transition optimistic
namespace eval ::gorse::char {
  # the arc bound: 5 per cent of the direct run or 2 ps
  variable split_share 0.05
  variable split_time 2e-12
}

proc ::gorse::char::result_key {result} {
  return [list [dict get $result output] [dict get $result group] [dict get $result out_edge]]
}

proc ::gorse::char::result_state {result} {
  if {![dict exists $result state]} {
    error "a result of [join [result_key $result] { }] at slew [dict get $result input_slew],\
      load [dict get $result load] names no side state"
  }
  return [dict get $result state]
}

# the slowest of entries {state delay slew}: the largest delay, and of equal delays the larger
# transition, whatever their order
proc ::gorse::char::slowest {entries} {
  return [lindex [lsort -real -decreasing -index 1 [lsort -real -decreasing -index 2 $entries]] 0]
}

# whether a state's transition is a miss of the written one by the arc bound
proc ::gorse::char::optimistic {written transition} {
  variable split_share
  variable split_time
  return [expr {$transition - $written > max($split_share * abs($transition), $split_time)}]
}

# every key's entries by point: key -> {slew load} -> {{state delay slew} ...}; with axes, only the
# points of each key's own grid
proc ::gorse::char::entries_by_point {results {axes {}}} {
  set found {}
  foreach result $results {
    set key [result_key $result]
    set slew [dict get $result input_slew]
    set load [dict get $result load]
    if {[dict size $axes] > 0} {
      if {![dict exists $axes $key]} {
        continue
      }
      lassign [dict get $axes $key] slews loads
      if {$slew ni $slews || $load ni $loads} {
        continue
      }
    }
    dict update found $key points {
      dict lappend points [list $slew $load] \
        [list [result_state $result] [dict get $result delay] [dict get $result slew]]
    }
  }
  return $found
}

# the states of one key that its parent cannot hold, in the order of the states' text
proc ::gorse::char::key_splits {points} {
  set states {}
  dict for {point entries} $points {
    foreach entry $entries {
      if {[lindex $entry 0] ni $states} {
        lappend states [lindex $entry 0]
      }
    }
  }
  set parent [lsort $states]
  set splits {}
  while 1 {
    set exceeding {}
    set slowest_count {}
    dict for {point entries} $points {
      set kept [lmap entry $entries {expr {[lindex $entry 0] in $parent ? $entry : [continue]}}]
      if {[llength $kept] == 0} {
        continue
      }
      lassign [slowest $kept] state delay written
      dict incr slowest_count $state
      foreach entry $kept {
        if {[optimistic $written [lindex $entry 2]] && [lindex $entry 0] ni $exceeding} {
          lappend exceeding [lindex $entry 0]
        }
      }
    }
    if {[llength $exceeding] == 0} {
      break
    }
    # a parent keeps one state: of those that all exceed somewhere, the one slowest at most points
    if {[llength $exceeding] == [llength $parent]} {
      set keep [lindex $parent 0]
      foreach state $parent {
        set count [expr {[dict exists $slowest_count $state] ? [dict get $slowest_count $state] : 0}]
        set best [expr {[dict exists $slowest_count $keep] ? [dict get $slowest_count $keep] : 0}]
        if {$count > $best} {
          set keep $state
        }
      }
      set exceeding [lsearch -all -inline -exact -not $exceeding $keep]
    }
    lappend splits {*}[lsort $exceeding]
    set parent [lmap state $parent {expr {$state in $exceeding ? [continue] : $state}}]
  }
  return [list $parent $splits]
}

# the split states of every key: key -> {state ...}, decided at the grid points of axes (at every
# point of the results without them)
proc ::gorse::char::split_states {results {axes {}}} {
  return [dict map {key points} [entries_by_point $results $axes] {lindex [key_splits $points] 1}]
}

# every table entry of every part: parts holds key -> {parent_states split_state ...}, values holds
# {output group edge part slew load} -> {delay D slew S}, part 0 being the parent. Splits are
# decided from the results when not given; given splits are kept as they are, so that a proof
# reduces its direct runs to the parts of the tables that it proves
proc ::gorse::char::worst_index {results {splits auto}} {
  set by_point [entries_by_point $results]
  if {$splits eq "auto"} {
    set splits [dict map {key points} $by_point {lindex [key_splits $points] 1}]
  }
  set parts {}
  set values {}
  dict for {key points} $by_point {
    set split [expr {[dict exists $splits $key] ? [dict get $splits $key] : {}}]
    set parent {}
    dict for {point entries} $points {
      foreach entry $entries {
        set state [lindex $entry 0]
        if {$state ni $split && $state ni $parent} {
          lappend parent $state
        }
      }
    }
    dict set parts $key [list [lsort $parent] {*}$split]
    dict for {point entries} $points {
      lassign $point slew load
      set kept [lmap entry $entries {expr {[lindex $entry 0] in $split ? [continue] : $entry}}]
      if {[llength $kept] > 0} {
        lassign [slowest $kept] state delay transition
        dict set values [list {*}$key 0 $slew $load] [dict create delay $delay slew $transition]
      }
      set part 0
      foreach state $split {
        incr part
        foreach entry $entries {
          if {[lindex $entry 0] eq $state} {
            dict set values [list {*}$key $part $slew $load] \
              [dict create delay [lindex $entry 1] slew [lindex $entry 2]]
          }
        }
      }
    }
  }
  return [dict create parts $parts values $values]
}

# the parts of a key: the parent's states, then each split state as a list of one
proc ::gorse::char::index_parts {index key} {
  if {![dict exists $index parts $key]} {
    error "no result for [join $key { }]"
  }
  set found {}
  set parts [dict get $index parts $key]
  lappend found [lindex $parts 0]
  foreach state [lrange $parts 1 end] {
    lappend found [list $state]
  }
  return $found
}

# the split states of every key of an index, as split_states gives them
proc ::gorse::char::index_splits {index} {
  set found {}
  dict for {key parts} [dict get $index parts] {
    dict set found $key [lrange $parts 1 end]
  }
  return $found
}

proc ::gorse::char::worst_in {index output group edge kind slew load {part 0}} {
  set key [list $output $group $edge $part $slew $load]
  if {![dict exists $index values $key $kind]} {
    set what [expr {$part == 0 ? "" : " part $part"}]
    error "no result for $output group $group $edge$what $kind at slew $slew, load $load"
  }
  return [dict get $index values $key $kind]
}

proc ::gorse::char::worst_at {results output group edge kind slew load {part 0}} {
  return [worst_in [worst_index $results] $output $group $edge $kind $slew $load $part]
}
