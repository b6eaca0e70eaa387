namespace eval ::gorse::device {}

# straight line through points, each with its weight; the residual is the weighted rms of the misfit
proc ::gorse::device::least_squares {xs ys what {weights ""}} {
  set count [llength $xs]
  if {$count < 2 || $count != [llength $ys]} {
    error "$what: a line needs two or more points, got $count"
  }
  if {$weights eq ""} {
    set weights [lrepeat $count 1.0]
  }
  foreach x $xs y $ys weight $weights {
    if {![finite $x] || ![finite $y] || ![finite $weight] || $weight <= 0} {
      error "$what: the fit's residual is not a number (point $x, $y)"
    }
  }
  set total [expr {double([tcl::mathop::+ {*}$weights])}]
  set mean_x 0.0
  set mean_y 0.0
  foreach x $xs y $ys weight $weights {
    set mean_x [expr {$mean_x + $weight * $x / $total}]
    set mean_y [expr {$mean_y + $weight * $y / $total}]
  }
  set sxx 0.0
  set sxy 0.0
  foreach x $xs y $ys weight $weights {
    set sxx [expr {$sxx + $weight * ($x - $mean_x) ** 2}]
    set sxy [expr {$sxy + $weight * ($x - $mean_x) * ($y - $mean_y)}]
  }
  if {$sxx == 0} {
    error "$what: every point has the same abscissa, so no line can be fitted"
  }
  set slope [expr {$sxy / $sxx}]
  set intercept [expr {$mean_y - $slope * $mean_x}]
  set squares 0.0
  foreach x $xs y $ys weight $weights {
    set squares [expr {$squares + $weight * ($y - $intercept - $slope * $x) ** 2}]
  }
  set residual [expr {sqrt($squares / $total)}]
  if {![finite $residual]} {
    error "$what: the fit's residual is not a number"
  }
  return [list $slope $intercept $residual]
}

# positions kept out of a region's sequence: the fifth, tenth and so on
proc ::gorse::device::held_out {positions} {
  set every [setting held_out_every]
  set kept {}
  set out {}
  set count 0
  foreach position $positions {
    incr count
    if {$count % $every == 0} {
      lappend out $position
    } else {
      lappend kept $position
    }
  }
  return [list $kept $out]
}

# strong and weak region positions of a sweep for given Vt and n
proc ::gorse::device::regions {sweep vds temperature vt n} {
  set phit [thermal_voltage $temperature]
  set margin [expr {[setting inversion_margin] * $n * $phit}]
  set vgs [dict get $sweep vgs]
  set currents [dict get $sweep id]
  set factor [setting floor_factor]
  set strong {}
  set weak {}
  set position 0
  foreach gate $vgs current $currents bulk [dict get $sweep ib] {
    if {$gate >= $vt + $margin && $vds > $gate - $vt} {
      lappend strong $position
    }
    # a NaN current passes here so that the fit reports it
    if {$gate <= $vt - $margin && !($current < $factor * abs($bulk))} {
      lappend weak $position
    }
    incr position
  }
  return [list $strong $weak]
}

# start of the iteration: tangent to sqrt(Id) at its steepest step
proc ::gorse::device::initial_threshold {sweep what} {
  set vgs [dict get $sweep vgs]
  set currents [dict get $sweep id]
  set steepest -Inf
  set vt ""
  for {set i 1} {$i < [llength $vgs]} {incr i} {
    set low [lindex $currents $i-1]
    set high [lindex $currents $i]
    if {![finite $low] || ![finite $high] || $low < 0 || $high < 0} {
      continue
    }
    set slope [expr {(sqrt($high) - sqrt($low)) / ([lindex $vgs $i] - [lindex $vgs $i-1])}]
    if {$slope > $steepest} {
      set steepest $slope
      set vt [expr {[lindex $vgs $i] - sqrt($high) / $slope}]
    }
  }
  if {$vt eq "" || $steepest <= 0} {
    error "$what: sqrt(Id) never rises with Vgs, so the sweep gives no threshold to start from"
  }
  return $vt
}

proc ::gorse::device::region_fit {sweep positions kind vt temperature what} {
  set vgs [dict get $sweep vgs]
  set currents [dict get $sweep id]
  set fewest [setting fewest_points]
  if {[llength $positions] < $fewest} {
    error "$what: the $kind-inversion fit has [llength $positions] points, fewer than $fewest"
  }
  set xs {}
  set ys {}
  set weights {}
  foreach position $positions {
    set current [lindex $currents $position]
    if {![finite $current] || $current <= 0} {
      error "$what: the $kind-inversion fit's residual is not a number, since the current at\
        Vgs [lindex $vgs $position] V is $current A"
    }
    lappend xs [lindex $vgs $position]
    # weights of 1/Id make a residual of sqrt(Id) relative, as the fit error is judged; the
    # unweighted line follows the largest currents and leaves the lower edge 2 to 4 times off
    if {$kind eq "strong"} {
      lappend ys [expr {sqrt($current)}]
      lappend weights [expr {1.0 / $current}]
    } else {
      lappend ys [expr {log($current)}]
      lappend weights 1.0
    }
  }
  lassign [least_squares $xs $ys "$what, $kind inversion" $weights] slope intercept residual
  if {$slope <= 0} {
    error "$what: the $kind-inversion fit has a slope of $slope, so the current falls with Vgs"
  }
  if {$kind eq "strong"} {
    return [dict create k [expr {$slope ** 2}] vt [expr {-$intercept / $slope}] residual $residual]
  }
  set phit [thermal_voltage $temperature]
  return [dict create n [expr {1.0 / ($slope * $phit)}] \
    i0 [expr {exp($intercept + $slope * $vt)}] residual $residual]
}

# k and Vt from the square law, n and I0 from the weak law, iterated until the regions that
# they define no longer change
proc ::gorse::device::fit_sweep {sweep vds temperature what} {
  set phit [thermal_voltage $temperature]
  set margin [setting inversion_margin]
  if {$vds <= [setting drain_saturation] * $phit} {
    error "$what: Vds $vds V is not above [setting drain_saturation] phi_t, so the weak law has no saturated region"
  }
  set vt [initial_threshold $sweep $what]
  set tangent $vt
  set n [setting initial_n]
  set limit [setting iteration_limit]
  set history {}
  set edge {}
  for {set iteration 1} {$iteration <= $limit} {incr iteration} {
    set selection [regions $sweep $vds $temperature $vt $n]
    lassign $selection strong weak
    if {![llength $weak]} {
      error "$what: no point lies in the weak region (Vgs at most Vt - $margin n phi_t\
        = [format %.4f [expr {$vt - $margin * $n * $phit}]] V, with a drain current at least\
        [setting floor_factor] times the bulk current)"
    }
    if {![llength $strong]} {
      error "$what: no point lies in the saturated strong region (Vgs at least\
        [format %.4f [expr {$vt + $margin * $n * $phit}]] V and below Vds + Vt)"
    }
    if {[llength $history] && $selection eq [lindex $history end]} {
      return [dict merge $fit [dict create iterations [expr {$iteration - 1}] tangent_vt $tangent edge $edge]]
    }

    # A point within a fraction of a millivolt of a region edge can flip in and out on every
    # pass. Such a cycle is closed by fitting only the points common to its selections.
    set earlier [lsearch -exact $history $selection]
    if {$earlier >= 0} {
      set cycle [lrange $history $earlier end]
      set common {}
      foreach index {0 1} {
        set shared {}
        foreach position [lindex $cycle 0 $index] {
          set everywhere 1
          foreach member $cycle {
            if {$position ni [lindex $member $index]} {
              set everywhere 0
            }
          }
          if {$everywhere} {
            lappend shared $position
          } else {
            lappend edge $position
          }
        }
        foreach member $cycle {
          foreach position [lindex $member $index] {
            if {$position ni $shared && $position ni $edge} {
              lappend edge $position
            }
          }
        }
        lappend common $shared
      }
      set selection $common
      lassign $selection strong weak
    }
    lappend history $selection

    lassign [held_out $strong] strong_fitted strong_out
    lassign [held_out $weak] weak_fitted weak_out
    set square [region_fit $sweep $strong_fitted strong $vt $temperature $what]
    set vt [dict get $square vt]
    set exponential [region_fit $sweep $weak_fitted weak $vt $temperature $what]
    set n [dict get $exponential n]
    set fit [dict create k [dict get $square k] vt $vt n $n i0 [dict get $exponential i0] \
      strong $strong_fitted strong_out $strong_out weak $weak_fitted weak_out $weak_out \
      strong_residual [dict get $square residual] weak_residual [dict get $exponential residual]]

    if {$edge ne ""} {
      # the closed cycle's own regions may differ from it only at the edge points
      lassign [regions $sweep $vds $temperature $vt $n] strong_now weak_now
      foreach now [list $strong_now $weak_now] chosen $selection {
        foreach position [concat $now $chosen] {
          if {($position in $now) != ($position in $chosen) && $position ni $edge} {
            error "$what: the regions did not settle, since the fit on the points common to a cycle\
              moves Vgs [lindex [dict get $sweep vgs] $position] V across a region edge"
          }
        }
      }
      return [dict merge $fit [dict create iterations $iteration tangent_vt $tangent edge $edge]]
    }
  }
  error "$what: the regions did not settle within $limit iterations (last Vt [format %.4f $vt] V, n [format %.3f $n])"
}

# Vt and n linear in T, k and I0 a power of T/T25, over the fitted temperatures
proc ::gorse::device::temperature_laws {parameters what} {
  set reference [kelvin [setting reference_temperature]]
  set temperatures [dict keys $parameters]
  if {[llength $temperatures] < 2} {
    error "$what: temperature laws need two or more temperatures, got [llength $temperatures]"
  }
  set laws [dict create]
  foreach name {vt n} {
    set xs [lmap temperature $temperatures {expr {[kelvin $temperature] - $reference}}]
    set ys [lmap temperature $temperatures {dict get $parameters $temperature $name}]
    lassign [least_squares $xs $ys "$what, $name against temperature"] slope intercept
    dict set laws $name [dict create reference $intercept slope $slope]
  }
  # I0 is taken at the Vt of the law rather than at each temperature's own Vt, so that a Vt that
  # strays from its straight line does not reach the weak current through exp(-Vt / (n phi_t))
  foreach temperature $temperatures {
    set own [dict get $parameters $temperature]
    set offset [expr {[kelvin $temperature] - $reference}]
    set vt [expr {[dict get $laws vt reference] + [dict get $laws vt slope] * $offset}]
    dict set parameters $temperature i0 [expr {[dict get $own i0] * exp(($vt - [dict get $own vt]) \
      / ([dict get $own n] * [thermal_voltage $temperature]))}]
  }
  foreach name {k i0} {
    set xs [lmap temperature $temperatures {expr {log([kelvin $temperature] / $reference)}}]
    set ys {}
    foreach temperature $temperatures {
      set value [dict get $parameters $temperature $name]
      if {![finite $value] || $value <= 0} {
        error "$what: $name at $temperature C is $value, so no power law can be fitted"
      }
      lappend ys [expr {log($value)}]
    }
    lassign [least_squares $xs $ys "$what, $name against temperature"] slope intercept
    dict set laws $name [dict create reference [expr {exp($intercept)}] exponent $slope]
  }
  return $laws
}

proc ::gorse::device::law_parameters {laws temperature} {
  set offset [expr {[kelvin $temperature] - [kelvin [setting reference_temperature]]}]
  set ratio [expr {[kelvin $temperature] / [kelvin [setting reference_temperature]]}]
  set result [dict create]
  dict set result k [expr {[dict get $laws k reference] * $ratio ** [dict get $laws k exponent]}]
  dict set result vt [expr {[dict get $laws vt reference] + [dict get $laws vt slope] * $offset}]
  dict set result n [expr {[dict get $laws n reference] + [dict get $laws n slope] * $offset}]
  dict set result i0 [expr {[dict get $laws i0 reference] * $ratio ** [dict get $laws i0 exponent]}]
  return $result
}

proc ::gorse::device::bias_key {fit vds} {
  foreach bias [dict keys [dict get $fit biases]] {
    if {[finite $vds] && abs($bias - $vds) < 1e-9} {
      return $bias
    }
  }
  error "[dict get $fit device] was not fitted at a drain bias of $vds V (fitted: [join [dict keys [dict get $fit biases]] {, }])"
}

proc ::gorse::device::parameters_at {fit vds temperature} {
  if {![finite $temperature]} {
    error "temperature '$temperature' is not a number"
  }
  set bias [bias_key $fit $vds]
  return [law_parameters [dict get $fit biases $bias laws] $temperature]
}

# drain current magnitude: equation 3 up to Vt - 2 n phi_t, equation 2 from Vt + 2 n phi_t, and
# between them a straight line in ln(Id) from the one to the other. Neither law holds in that band,
# and the square law falls to zero at Vt, so without the join the current would drop as the gate rises
proc ::gorse::device::law_current {parameters vgs vds temperature} {
  set phit [thermal_voltage $temperature]
  foreach key {k vt n i0} {
    set $key [dict get $parameters $key]
  }
  set margin [expr {[setting inversion_margin] * $n * $phit}]
  if {$vgs <= $vt - $margin} {
    return [weak_law $i0 $vt $n $phit $vgs $vds]
  }
  if {$vgs >= $vt + $margin} {
    return [square_law $k $vt $vgs $vds]
  }
  set low [weak_law $i0 $vt $n $phit [expr {$vt - $margin}] $vds]
  set high [square_law $k $vt [expr {$vt + $margin}] $vds]
  if {$low <= 0 || $high <= 0} {
    return 0.0
  }
  set share [expr {($vgs - $vt + $margin) / (2.0 * $margin)}]
  return [expr {exp(log($low) + $share * (log($high) - log($low)))}]
}

proc ::gorse::device::weak_law {i0 vt n phit vgs vds} {
  set current [expr {$i0 * exp(($vgs - $vt) / ($n * $phit))}]
  if {$vds < [setting drain_saturation] * $phit} {
    set current [expr {$current * (1 - exp(-$vds / $phit))}]
  }
  return $current
}

proc ::gorse::device::square_law {k vt vgs vds} {
  if {$vds < $vgs - $vt} {
    return [expr {$k * (2 * ($vgs - $vt) * $vds - $vds ** 2)}]
  }
  return [expr {$k * ($vgs - $vt) ** 2}]
}

proc ::gorse::device::worst {values} {
  if {![llength $values]} {
    error "worst of no values"
  }
  return [tcl::mathfunc::max {*}$values]
}

proc ::gorse::device::summary {errors} {
  if {![llength $errors]} {
    return [dict create count 0]
  }
  return [dict create count [llength $errors] worst [worst $errors] median [::gorse::report::median $errors]]
}

proc ::gorse::device::relative_error {model kit} {
  if {![finite $kit] || $kit <= 0} {
    error "the kit's current $kit A gives no relative error"
  }
  return [expr {100.0 * abs($model - $kit) / $kit}]
}

proc ::gorse::device::misses {percent} {
  return [expr {$percent > [setting fit_error_limit]}]
}

# points kept out of the fit, as region -> list of {temperature vgs kit}
proc ::gorse::device::held_out_points {sweeps fits laws vds} {
  set points [dict create strong {} weak {}]
  dict for {temperature fit} $fits {
    set sweep [dict get $sweeps $temperature]
    foreach region {strong weak} {
      foreach position [dict get $fit ${region}_out] {
        dict lappend points $region [list $temperature [lindex [dict get $sweep vgs] $position] \
          [lindex [dict get $sweep id] $position]]
      }
    }
  }
  set cold [setting held_out_temperature]
  set sweep [dict get $sweeps $cold]
  set parameters [law_parameters $laws $cold]
  lassign [regions $sweep $vds $cold [dict get $parameters vt] [dict get $parameters n]] strong weak
  foreach region {strong weak} {
    foreach position [set $region] {
      dict lappend points $region [list $cold [lindex [dict get $sweep vgs] $position] \
        [lindex [dict get $sweep id] $position]]
    }
  }
  return $points
}

proc ::gorse::device::fit_errors {points laws vds what} {
  set cold [setting held_out_temperature]
  set errors [dict create]
  foreach region {strong weak} {
    set fitted {}
    set kept {}
    foreach point [dict get $points $region] {
      lassign $point temperature vgs kit
      set model [law_current [law_parameters $laws $temperature] $vgs $vds $temperature]
      set error [relative_error $model $kit]
      if {$temperature == $cold} {
        lappend kept $error
      } else {
        lappend fitted $error
      }
    }
    if {![llength $fitted] && ![llength $kept]} {
      error "$what: no point of the $region region was kept out, so its fit error cannot be measured"
    }
    dict set errors $region [dict create fitted [summary $fitted] held_out [summary $kept] \
      all [summary [list {*}$fitted {*}$kept]]]
  }
  return $errors
}

# weak law at Vt against the square law at Vt + 2 n phi_t, at the reference temperature
proc ::gorse::device::law_gap {laws} {
  set temperature [setting reference_temperature]
  set parameters [law_parameters $laws $temperature]
  set phit [thermal_voltage $temperature]
  dict with parameters {}
  set square [expr {$k * ([setting inversion_margin] * $n * $phit) ** 2}]
  return [dict create temperature $temperature i0 $i0 square $square ratio [expr {$i0 / $square}]]
}

# one device at every bias: per-temperature fits, laws, errors and gap
proc ::gorse::device::fit_device {name device measured biases} {
  set cold [setting held_out_temperature]
  set temperatures [setting device_temperatures]
  foreach temperature $temperatures {
    if {![dict exists $measured $temperature]} {
      error "$name: the temperature $temperature C was not measured"
    }
  }
  set fit [dict create device $name model [dict get $device model] polarity [dict get $device polarity] \
    w [dict get $device w] l [dict get $device l] reference_temperature [setting reference_temperature] \
    held_out_temperature $cold biases {}]
  foreach bias $biases {
    set sweeps [dict create]
    set fits [dict create]
    set parameters [dict create]
    foreach temperature $temperatures {
      dict set sweeps $temperature [dict get $measured $temperature $name $bias]
      if {$temperature == $cold} {
        continue
      }
      set what "$name at $bias V and $temperature C"
      set one [fit_sweep [dict get $sweeps $temperature] $bias $temperature $what]
      dict set fits $temperature $one
      dict set parameters $temperature [dict filter $one key k vt n i0 iterations tangent_vt edge]
      dict set parameters $temperature points [dict create \
        strong [llength [dict get $one strong]] strong_out [llength [dict get $one strong_out]] \
        weak [llength [dict get $one weak]] weak_out [llength [dict get $one weak_out]]]
    }
    set what "$name at $bias V"
    set laws [temperature_laws [dict map {temperature values} $parameters {dict filter $values key k vt n i0}] $what]
    set points [held_out_points $sweeps $fits $laws $bias]
    dict set fit biases $bias [dict create temperatures $parameters laws $laws \
      errors [fit_errors $points $laws $bias $what] gap [law_gap $laws] held_out $points]
  }
  return $fit
}

# the laws against the kit where the delay model uses them: the conducting device at Vgs = Vds = Vdd
# and the corner's own temperature, and the ratio of each scaled corner to its reference
proc ::gorse::device::operating_points {fits measured corners} {
  set result [dict create]
  dict for {name fit} $fits {
    dict for {corner settings} $corners {
      set vdd [dict get $settings vdd]
      set temperature [dict get $settings temperature]
      if {![dict exists $measured $temperature $name]} {
        error "$name: no sweep at $temperature C, so the operating point of $corner cannot be compared"
      }
      set sweep [dict get $measured $temperature $name [bias_key $fit $vdd]]
      set position [lsearch -real -exact [dict get $sweep vgs] $vdd]
      if {$position < 0} {
        error "$name: the sweep at $temperature C has no point at Vgs = $vdd V for $corner"
      }
      set kit [lindex [dict get $sweep id] $position]
      if {![finite $kit] || $kit <= 0} {
        error "$name: the kit's current at the operating point of $corner is $kit A"
      }
      set parameters [parameters_at $fit $vdd $temperature]
      set margin [expr {[setting inversion_margin] * [dict get $parameters n] * [thermal_voltage $temperature]}]
      set law [expr {$vdd >= [dict get $parameters vt] + $margin ? "strong" :
        ($vdd <= [dict get $parameters vt] - $margin ? "weak" : "join")}]
      dict set result $name $corner [dict create kit $kit law_name $law \
        law [law_current $parameters $vdd $vdd $temperature]]
    }
    dict for {corner settings} $corners {
      set source [dict get $settings source]
      if {$source eq "reference"} {
        continue
      }
      set target [dict get $result $name $corner]
      set base [dict get $result $name $source]
      dict set result $name $corner ratio_error [expr {([dict get $target law] / [dict get $base law]) \
        / ([dict get $target kit] / [dict get $base kit]) - 1.0}]
    }
  }
  return $result
}
