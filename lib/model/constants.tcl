namespace eval ::gorse::model {
  # intervals of the Simpson rule in the logarithm of the output voltage
  variable intervals 2000
  # the paper's end of switching, a tenth of the voltage left at the end of saturation
  variable paper_end 0.1
  # a second simulation further than this from its hand value means a wrong deck or formula
  variable simulation_tolerance 1e-3
  variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# linear-region discharge of C from V0 = vdd - vt down to end V0, in units of C / (k V0):
# the integral of du / (u (2 - u)) from end to 1, taken in s = ln u where it is smooth
proc ::gorse::model::discharge_integral {end} {
  variable intervals
  positive end $end
  if {$end > 1.0} {
    error "the end of the linear discharge must be at most V0, got $end V0"
  }
  set low [expr {log($end)}]
  set width [expr {-$low / $intervals}]
  set sum 0.0
  for {set i 0} {$i <= $intervals} {incr i} {
    set s [expr {$low + $i * $width}]
    set value [expr {1.0 / (2.0 - exp($s))}]
    if {$i == 0 || $i == $intervals} {
      set weight 1
    } elseif {$i % 2} {
      set weight 4
    } else {
      set weight 2
    }
    set sum [expr {$sum + $weight * $value}]
  }
  return [expr {$sum * $width / 3.0}]
}

proc ::gorse::model::discharge_hand {end} {
  positive end $end
  return [expr {0.5 * log((2.0 - $end) / $end)}]
}

proc ::gorse::model::paper_constant {} {
  variable paper_end
  return [discharge_integral $paper_end]
}

# The project's delay ends where the output crosses half the supply, a fixed share of vdd rather
# than of V0, so its constant follows Vt / vdd. Once Vt reaches half the supply the crossing falls
# within saturation, the time is C vdd / (2 k V0^2) and A is 2
proc ::gorse::model::half_constant {ratio} {
  finite ratio $ratio
  if {$ratio < 0 || $ratio >= 1} {
    error "Vt / vdd must lie in 0 to 1 for the strong-inversion law, got $ratio"
  }
  if {$ratio >= 0.5} {
    return [expr {(0.5 - $ratio) / (1.0 - $ratio)}]
  }
  return [discharge_hand [expr {0.5 / (1.0 - $ratio)}]]
}

# constant-current factor of the project's 50 per cent delay
proc ::gorse::model::half_a_n {vtn vdd} {
  positive vtn $vtn
  positive vdd $vdd
  return [a_n $vtn $vdd [half_constant [expr {$vtn / $vdd}]]]
}

proc ::gorse::model::half_a_p {vtp vdd} {
  finite vtp $vtp
  positive vdd $vdd
  return [a_p $vtp $vdd [half_constant [expr {-$vtp / $vdd}]]]
}

# Vgs - Vt at which the weak current is a hundredth of I0, in units of n phi_t, with the drain term
proc ::gorse::model::subthreshold_offset {vds phi} {
  positive vds $vds
  positive phi $phi
  return [expr {log(100.0) + log(1.0 - exp(-$vds / $phi))}]
}

# second simulation of the square-law discharge in ngspice; times from the start of the step
proc ::gorse::model::simulate_discharge {vdd vt k capacitance runs} {
  package require gorse::char
  positive vdd $vdd
  positive vt $vt
  positive k $k
  positive capacitance $capacitance
  if {$vt >= $vdd} {
    error "the discharge needs vdd above vt, got vdd $vdd V and vt $vt V"
  }
  set v0 [expr {$vdd - $vt}]
  set scale [expr {$capacitance / ($k * $v0)}]
  set stop [expr {8.0 * $scale}]
  set number ::gorse::char::spice_number
  set lines [list \
    "meas tran tsat when v(out)=[$number $v0] fall=1" \
    "meas tran ttenth when v(out)=[$number [expr {0.1 * $v0}]] fall=1" \
    "meas tran thalf when v(out)=[$number [expr {0.5 * $vdd}]] fall=1" \
    {echo point 1 saturated=$&tsat tenth=$&ttenth half=$&thalf}]
  set text [::gorse::char::fill_template [file join [model_root] decks discharge.sp] [list \
    vdd [$number $vdd] vt [$number $vt] k [$number $k] capacitance [$number $capacitance] \
    step [$number [expr {$scale / 20000.0}]] stop [$number $stop] points [join $lines \n]]]
  set folder [::gorse::char::run_deck $text -root $runs]
  return [lindex [::gorse::char::read_points [file join $folder ngspice.log] 1 {saturated tenth half}] 0]
}

# constants of the discharge taken back out of the simulated times
proc ::gorse::model::simulated_constants {vdd vt k capacitance times} {
  set v0 [expr {$vdd - $vt}]
  set unit [expr {$capacitance / ($k * $v0)}]
  set tenth [expr {([dict get $times tenth] - [dict get $times saturated]) / $unit}]
  set whole [expr {[dict get $times half] * $k * $v0 ** 2 / ($capacitance * $vdd)}]
  set ratio [expr {$vt / $vdd}]
  return [dict create tenth $tenth half [expr {($whole - $ratio) / (1.0 - $ratio)}] \
    saturated [expr {[dict get $times saturated] * $k * $v0 ** 2 / $capacitance}]]
}

# second simulation of the sub-threshold definition: the gate voltage at which the weak-law device
# carries a hundredth of I0
proc ::gorse::model::simulate_subthreshold {vt n i0 temperature vds runs} {
  package require gorse::char
  set phi [thermal_voltage $temperature]
  set number ::gorse::char::spice_number
  set step 1e-4
  set start [expr {$vt - 8.0 * $n * $phi}]
  set lines [list \
    "meas dc vsub when current=[$number [expr {0.01 * $i0}]] rise=1" \
    {echo point 1 vgs=$&vsub}]
  set text [::gorse::char::fill_template [file join [model_root] decks subthreshold.sp] [list \
    temperature $temperature vt [$number $vt] n [$number $n] i0 [$number $i0] phi [format %.10g $phi] \
    vds [$number $vds] start [$number $start] stop [$number $vt] step $step points [join $lines \n]]]
  set folder [::gorse::char::run_deck $text -root $runs]
  set vgs [dict get [lindex [::gorse::char::read_points [file join $folder ngspice.log] 1 vgs] 0] vgs]
  return [expr {($vt - $vgs) / ($n * $phi)}]
}

proc ::gorse::model::model_root {} {
  variable root
  return $root
}

proc ::gorse::model::check_second_simulations {worst} {
  variable simulation_tolerance
  finite "the largest difference of a second simulation" $worst
  if {$worst > $simulation_tolerance} {
    error "a second simulation differs from its hand value by [format %.2e $worst], more than $simulation_tolerance"
  }
}
