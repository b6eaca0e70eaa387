namespace eval ::gorse::liberty {}

# interval of an ascending index that holds value; the last interval takes its upper end
proc ::gorse::liberty::interval {index value what} {
  set count [llength $index]
  if {$count < 2} {
    error "$what index has fewer than two points"
  }
  set low [lindex $index 0]
  set high [lindex $index end]
  if {$value < $low || $value > $high} {
    error "$what $value lies outside the table's range $low to $high"
  }
  for {set k 0} {$k < $count - 2} {incr k} {
    if {$value < [lindex $index [expr {$k + 1}]]} {
      return $k
    }
  }
  return [expr {$count - 2}]
}

# bilinear lookup in a table of rows over index_1 and columns over index_2
proc ::gorse::liberty::lookup {index_1 index_2 rows x y} {
  if {[llength $rows] != [llength $index_1]} {
    error "table has [llength $rows] rows for [llength $index_1] points of index_1"
  }
  foreach row $rows {
    if {[llength $row] != [llength $index_2]} {
      error "table row has [llength $row] values for [llength $index_2] points of index_2"
    }
  }
  set i [interval $index_1 $x index_1]
  set j [interval $index_2 $y index_2]
  set x0 [lindex $index_1 $i]
  set x1 [lindex $index_1 [expr {$i + 1}]]
  set y0 [lindex $index_2 $j]
  set y1 [lindex $index_2 [expr {$j + 1}]]
  set u [expr {($x - $x0) / double($x1 - $x0)}]
  set v [expr {($y - $y0) / double($y1 - $y0)}]
  set v00 [lindex $rows $i $j]
  set v01 [lindex $rows $i [expr {$j + 1}]]
  set v10 [lindex $rows [expr {$i + 1}] $j]
  set v11 [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
  return [expr {(1 - $u) * (1 - $v) * $v00 + (1 - $u) * $v * $v01 + $u * (1 - $v) * $v10 + $u * $v * $v11}]
}
