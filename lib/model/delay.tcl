namespace eval ::gorse::model {
  variable boltzmann 1.380649e-23
  variable charge 1.602176634e-19
  variable zero_celsius 273.15
}

proc ::gorse::model::positive {name value} {
  if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
    error "$name must be a positive finite number, not '$value'"
  }
  return $value
}

proc ::gorse::model::finite {name value} {
  if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
    error "$name must be a finite number, not '$value'"
  }
  return $value
}

# a result that is not finite and positive is a fault of the inputs, never a value to pass on
proc ::gorse::model::checked {what value} {
  if {$value != $value || $value == Inf || !($value > 0)} {
    error "$what came out as $value"
  }
  return $value
}

proc ::gorse::model::thermal_voltage {temperature} {
  variable boltzmann
  variable charge
  variable zero_celsius
  finite temperature $temperature
  set kelvin [expr {$temperature + $zero_celsius}]
  if {$kelvin <= 0} {
    error "temperature $temperature C is at or below absolute zero"
  }
  return [expr {$boltzmann * $kelvin / $charge}]
}

# constant-current factor of a pull-down, vtn positive
proc ::gorse::model::a_n {vtn vdd constant} {
  positive vtn $vtn
  positive vdd $vdd
  finite constant $constant
  if {$vtn >= $vdd} {
    error "A_n needs a supply above the threshold, got vtn $vtn V and vdd $vdd V"
  }
  return [checked "A_n at vtn $vtn V and vdd $vdd V" \
    [expr {1.0 / ($constant - ($constant - 1.0) * $vtn / $vdd)}]]
}

# the pMOS twin takes the threshold with its sign, as the paper writes it
proc ::gorse::model::a_p {vtp vdd constant} {
  finite vtp $vtp
  positive vdd $vdd
  finite constant $constant
  if {$vtp >= 0} {
    error "A_p takes the pMOS threshold as a negative voltage, got vtp $vtp V"
  }
  if {-$vtp >= $vdd} {
    error "A_p needs a supply above the threshold, got vtp $vtp V and vdd $vdd V"
  }
  return [checked "A_p at vtp $vtp V and vdd $vdd V" \
    [expr {1.0 / ($constant + ($constant - 1.0) * $vtp / $vdd)}]]
}

# step response of a strong-inversion stage: C V / (A k (V - Vt)^2), threshold as a magnitude
proc ::gorse::model::strong_time {capacitance vdd k vt factor} {
  positive capacitance $capacitance
  positive vdd $vdd
  positive k $k
  positive vt $vt
  positive factor $factor
  if {$vdd <= $vt} {
    error "the strong-inversion time needs a supply above the threshold, got vdd $vdd V and vt $vt V"
  }
  return [checked "strong-inversion time" \
    [expr {$capacitance * $vdd / ($factor * $k * ($vdd - $vt) ** 2)}]]
}

# weak-inversion drain current, saturated above 3 phi_t of drain bias
proc ::gorse::model::weak_current {i0 vgs vt n phi vds} {
  positive i0 $i0
  finite vgs $vgs
  positive vt $vt
  positive n $n
  positive phi $phi
  finite vds $vds
  if {$vds < 0} {
    error "the weak-inversion current takes a drain bias of at least 0 V, got $vds V"
  }
  set current [expr {$i0 * exp(($vgs - $vt) / ($n * $phi))}]
  if {$vds < 3.0 * $phi} {
    set current [expr {$current * (1.0 - exp(-$vds / $phi))}]
  }
  return $current
}

# full swing in weak inversion, to a tenth of 3 phi_t: C (V + phi_t) exp((Vt - V) / (n phi_t)) / I0
proc ::gorse::model::weak_time {capacitance vdd i0 vt n phi} {
  weak_inputs $capacitance $vdd $i0 $vt $n $phi
  return [checked "weak-inversion time" \
    [expr {$capacitance * ($vdd + $phi) * exp(($vt - $vdd) / ($n * $phi)) / $i0}]]
}

# the output crosses half the supply while the device is still saturated
proc ::gorse::model::weak_half_time {capacitance vdd i0 vt n phi} {
  weak_inputs $capacitance $vdd $i0 $vt $n $phi
  if {$vdd / 2.0 < 3.0 * $phi} {
    error "half of $vdd V lies below 3 phi_t ([format %.4g [expr {3.0 * $phi}]] V), where the weak device is not saturated"
  }
  return [checked "weak-inversion half-swing time" \
    [expr {$capacitance * $vdd / 2.0 * exp(($vt - $vdd) / ($n * $phi)) / $i0}]]
}

proc ::gorse::model::weak_inputs {capacitance vdd i0 vt n phi} {
  foreach name {capacitance vdd i0 vt n phi} {
    positive $name [set $name]
  }
  below_saturation $vdd $phi
}

proc ::gorse::model::below_saturation {vdd phi} {
  if {$vdd <= 3.0 * $phi} {
    error "supply $vdd V is not above 3 phi_t ([format %.4g [expr {3.0 * $phi}]] V)"
  }
}

proc ::gorse::model::b_factor {vdd phi} {
  positive vdd $vdd
  positive phi $phi
  return [expr {1.0 / (1.0 + $phi / $vdd)}]
}

# the law that times an edge follows the conducting device's own threshold; within 2 n phi_t of it
# neither law holds and the edge is not scaled
proc ::gorse::model::edge_law {vdd vt n phi} {
  positive vdd $vdd
  positive vt $vt
  positive n $n
  positive phi $phi
  below_saturation $vdd $phi
  set band [expr {2.0 * $n * $phi}]
  if {$vdd >= $vt + $band} {
    return strong
  }
  if {$vdd <= $vt - $band} {
    return weak
  }
  error "supply $vdd V lies within 2 n phi_t ([format %.4g $band] V) of the threshold $vt V, where neither law holds"
}
