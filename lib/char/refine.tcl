namespace eval ::gorse::char {
  # half of the arc bound, which refinement aims for
  variable refine_share 0.025
  variable refine_time 1e-12
  variable refine_rounds 4
  # a per-cell file must stay under 50 KB; refinement stops 2 KB short of it
  variable size_limit 51200
  variable size_margin 2048
  # printed width of one table value and of one row's quotes and line break
  variable value_bytes 10
  variable row_bytes 12
}

proc ::gorse::char::middles {values} {
  set found {}
  foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
    lappend found [expr {($low + $high) / 2.0}]
  }
  return $found
}

# check points between grid points: slew midpoints at the grid's loads, load midpoints
# at the grid's slews, and the centres of the cells, each with its interval
proc ::gorse::char::interval_checks {slews loads} {
  set checks {}
  set slew_middles [middles $slews]
  set load_middles [middles $loads]
  for {set i 0} {$i < [llength $slew_middles]} {incr i} {
    for {set j 0} {$j < [llength $loads]} {incr j} {
      lappend checks [list [lindex $slew_middles $i] [lindex $loads $j] slew $i $j]
    }
    for {set j 0} {$j < [llength $load_middles]} {incr j} {
      lappend checks [list [lindex $slew_middles $i] [lindex $load_middles $j] both $i $j]
    }
  }
  for {set i 0} {$i < [llength $slews]} {incr i} {
    for {set j 0} {$j < [llength $load_middles]} {incr j} {
      lappend checks [list [lindex $slews $i] [lindex $load_middles $j] load $i $j]
    }
  }
  return $checks
}

# every check of every part of one key's tables as its error over the bound; above 1 is a miss
proc ::gorse::char::interval_errors {index key slews loads checks bound_share bound_time} {
  lassign $key output group edge
  set found {}
  set count [llength [index_parts $index $key]]
  for {set part 0} {$part < $count} {incr part} {
    foreach kind {delay slew} {
      set rows [lmap slew $slews {lmap load $loads {worst_in $index $output $group $edge $kind $slew $load $part}}]
      foreach check $checks {
        lassign $check slew load axes i j
        set direct [worst_in $index $output $group $edge $kind $slew $load $part]
        set table [::gorse::liberty::lookup $slews $loads $rows $slew $load]
        set ratio [expr {abs($table - $direct) / max($bound_share * abs($direct), $bound_time)}]
        lappend found [dict create output $output group $group edge $edge part $part kind $kind slew $slew \
          load $load axes $axes i $i j $j table $table direct $direct ratio $ratio]
      }
    }
  }
  return $found
}

# the one table that a check record belongs to
proc ::gorse::char::record_table {record} {
  set part [expr {[dict exists $record part] ? [dict get $record part] : 0}]
  return [list [dict get $record output] [dict get $record group] [dict get $record edge] $part [dict get $record kind]]
}

# the point that a miss asks for: a midpoint on its own axis, or for a centre the axis
# whose edge midpoints around that cell miss more
proc ::gorse::char::wanted_point {record ratios} {
  set i [dict get $record i]
  set j [dict get $record j]
  switch -- [dict get $record axes] {
    slew {return [list slew [dict get $record slew]]}
    load {return [list load [dict get $record load]]}
  }
  set table [record_table $record]
  set slew_side 0.0
  foreach column [list $j [expr {$j + 1}]] {
    if {[dict exists $ratios $table slew $i $column]} {
      set slew_side [expr {max($slew_side, [dict get $ratios $table slew $i $column])}]
    }
  }
  set load_side 0.0
  foreach row [list $i [expr {$i + 1}]] {
    if {[dict exists $ratios $table load $row $j]} {
      set load_side [expr {max($load_side, [dict get $ratios $table load $row $j])}]
    }
  }
  if {$load_side > $slew_side} {
    return [list load [dict get $record load]]
  }
  return [list slew [dict get $record slew]]
}

# points to add, the worst first: each entry is {ratio key axis value}. Ratios are to the half
# bound, so while any interval misses the arc bound (a ratio over 2) only those gain points, and a
# file that meets its size limit early has not spent it on the half bound
proc ::gorse::char::additions {records} {
  set ratios {}
  set worst 0.0
  foreach record $records {
    dict set ratios [record_table $record] [dict get $record axes] [dict get $record i] [dict get $record j] \
      [dict get $record ratio]
    set worst [expr {max($worst, [dict get $record ratio])}]
  }
  set floor [expr {$worst > 2 ? 2.0 : 1.0}]
  set wanted {}
  foreach record $records {
    if {[dict get $record ratio] <= $floor} {
      continue
    }
    set key [list [dict get $record output] [dict get $record group] [dict get $record edge]]
    set entry [list $key {*}[wanted_point $record $ratios]]
    if {![dict exists $wanted $entry] || [dict get $wanted $entry] < [dict get $record ratio]} {
      dict set wanted $entry [dict get $record ratio]
    }
  }
  set found {}
  dict for {entry ratio} $wanted {
    lappend found [list $ratio {*}$entry]
  }
  return [lsort -real -decreasing -index 0 $found]
}

# bytes that one more point on an axis adds to one part of a key: a value in its delay and slew
# tables at every point of the other axis, and its index entry
proc ::gorse::char::point_bytes {axes axis} {
  variable value_bytes
  variable row_bytes
  lassign $axes slews loads
  if {$axis eq "slew"} {
    return [expr {2 * ([llength $loads] * $value_bytes + $row_bytes) + $value_bytes}]
  }
  return [expr {2 * [llength $slews] * $value_bytes + $value_bytes}]
}

# bytes of one template: its name, variables and both indices
proc ::gorse::char::template_bytes {axes} {
  variable value_bytes
  lassign $axes slews loads
  return [expr {160 + $value_bytes * ([llength $slews] + [llength $loads])}]
}

# grid, then midpoints of every interval of every table; the misses of all tables are
# ranked together and the worst gain their midpoints first, while the projected file
# stays 2 KB under the limit. Each round runs only points that no earlier round ran.
# sizer is a command prefix that takes the axes and results and returns the file's size.
proc ::gorse::char::refined_sweep {context jobs pilot sizer} {
  variable refine_share
  variable refine_time
  variable refine_rounds
  variable size_limit
  variable size_margin

  lassign [grid_axes $context] slews loads
  set axes {}
  foreach job $jobs {
    dict set axes [job_key $job] [list $slews $loads]
  }
  set done {}
  set results {}
  set limited 0
  for {set round 1} {1} {incr round} {
    set points {}
    dict for {key grid} $axes {
      lassign $grid key_slews key_loads
      set pairs {}
      foreach slew $key_slews {
        foreach load $key_loads {
          lappend pairs [list $slew $load]
        }
      }
      foreach check [interval_checks $key_slews $key_loads] {
        lappend pairs [lrange $check 0 1]
      }
      for {set number 0} {$number < [llength $jobs]} {incr number} {
        set job [lindex $jobs $number]
        if {[job_key $job] ne $key} {
          continue
        }
        foreach pair $pairs {
          if {![dict exists $done $number $pair]} {
            dict set done $number $pair 1
            lappend points [list $job {*}$pair]
          }
        }
      }
    }
    lappend results {*}[sweep $context $pilot $points]

    # parts are split at each table's grid points, and its checks are reduced to the same parts
    set index [worst_index $results [split_states $results $axes]]
    set records {}
    dict for {key grid} $axes {
      lassign $grid key_slews key_loads
      lappend records {*}[interval_errors $index $key $key_slews $key_loads \
        [interval_checks $key_slews $key_loads] $refine_share $refine_time]
    }
    set misses [lmap record $records {expr {[dict get $record ratio] > 1 ? $record : [continue]}}]
    if {[llength $misses] == 0 || $round == $refine_rounds} {
      break
    }

    set size [{*}$sizer $axes $results]
    set added 0
    foreach entry [additions $records] {
      lassign $entry ratio key axis value
      set grid [dict get $axes $key]
      set growth [expr {[point_bytes $grid $axis] * [llength [index_parts $index $key]]}]
      # a table that leaves a shared grid takes a template of its own
      if {[llength [lsearch -all -exact [dict values $axes] $grid]] > 1} {
        incr growth [template_bytes $grid]
      }
      if {$size + $growth > $size_limit - $size_margin} {
        set limited 1
        break
      }
      lassign $grid key_slews key_loads
      if {$axis eq "slew"} {
        set key_slews [lsort -real -unique [linsert $key_slews end $value]]
      } else {
        set key_loads [lsort -real -unique [linsert $key_loads end $value]]
      }
      dict set axes $key [list $key_slews $key_loads]
      incr size $growth
      incr added
    }
    if {$added == 0} {
      break
    }
  }

  # keep the grid points of each table only
  set grid_results {}
  foreach result $results {
    lassign [dict get $axes [job_key $result]] key_slews key_loads
    if {[dict get $result input_slew] in $key_slews && [dict get $result load] in $key_loads} {
      lappend grid_results $result
    }
  }
  return [dict create axes $axes results $grid_results all $results misses $misses rounds $round limited $limited]
}
