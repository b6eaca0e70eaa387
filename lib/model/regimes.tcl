# the class of a supply against the thresholds of the cells' pull-down and pull-up, both as
# magnitudes. The paper's bounds assume equal thresholds; with unequal ones the corner is weak below
# the lower threshold and strong above their sum
proc ::gorse::model::classify {vdd vtn vtp phi} {
  positive vdd $vdd
  positive vtn $vtn
  positive vtp $vtp
  positive phi $phi
  if {$vdd <= 3.0 * $phi} {
    error "supply $vdd V is not above 3 phi_t ([format %.4g [expr {3.0 * $phi}]] V), so the corner is refused"
  }
  if {$vdd < min($vtn, $vtp)} {
    return weak
  }
  if {$vdd > $vtn + $vtp} {
    return strong
  }
  return mixed
}

# class of a corner and the law of each edge: fall through the pull-down, rise through the pull-up.
# An edge within 2 n phi_t of its threshold gets the law "none" with the reason
proc ::gorse::model::corner_regime {vdd temperature pulldown pullup} {
  set phi [thermal_voltage $temperature]
  set regime [classify $vdd [dict get $pulldown vt] [dict get $pullup vt] $phi]
  set result [dict create regime $regime phi $phi]
  foreach {edge device} [list fall $pulldown rise $pullup] {
    if {[catch {edge_law $vdd [dict get $device vt] [dict get $device n] $phi} law]} {
      dict set result $edge law none
      dict set result $edge reason $law
    } else {
      dict set result $edge law $law
    }
    dict set result $edge margin [expr {($vdd - [dict get $device vt]) / ([dict get $device n] * $phi)}]
  }
  return $result
}
