package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

package require gorse::device
namespace path ::gorse::device

set cases [file join $root tests cases device]
set scratch [file join $root build tests device]
file delete -force -- $scratch
file mkdir $scratch

proc case {name} {
  file join $::cases $name
}

proc near {value expected tolerance} {
  expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# hand values of the synthetic device at 25 C
set hand {k 2e-4 vt 0.6 n 1.4 i0 5e-7}
set hand_laws {
  vt {reference 0.6 slope -1e-3}
  n {reference 1.4 slope 2e-4}
  k {reference 2e-4 exponent -1.5}
  i0 {reference 5e-7 exponent 1.2}
}

# square law at and above Vt, exponential law below, a flat bulk current under both
proc synthetic {parameters vds temperature {bulk 1e-18}} {
  set vgs {}
  set currents {}
  for {set i 0} {$i <= 180} {incr i} {
    set gate [format %.6g [expr {$i * 0.01}]]
    lappend vgs $gate
    lappend currents [law_current $parameters $gate $vds $temperature]
  }
  return [dict create vgs $vgs id $currents ib [lrepeat [llength $vgs] $bulk]]
}

proc synthetic_measured {laws biases {cold_scale 1.0}} {
  set measured [dict create]
  foreach temperature [setting device_temperatures] {
    foreach bias $biases {
      set sweep [synthetic [law_parameters $laws $temperature] $bias $temperature]
      if {$temperature == [setting held_out_temperature]} {
        dict set sweep id [lmap current [dict get $sweep id] {expr {$current * $cold_scale}}]
      }
      dict set measured $temperature syn $bias $sweep
    }
  }
  return $measured
}

set device {model sky130_fd_pr__syn polarity n w 1.0 l 0.15}

# fits of a synthetic device

test device-1.1 {the fits recover k, Vt, n and I0 of a square-law and exponential device} -body {
  set fit [fit_sweep [synthetic $hand 1.8 25] 1.8 25 synthetic]
  list [near [dict get $fit k] 2e-4 1e-9] [near [dict get $fit vt] 0.6 1e-9] \
    [near [dict get $fit n] 1.4 1e-9] [near [dict get $fit i0] 5e-7 1e-9] [dict get $fit edge]
} -result {1 1 1 1 {}}

test device-1.2 {at 0.45 V the strong region stops where the device leaves saturation} -body {
  set fit [fit_sweep [synthetic $hand 0.45 25] 0.45 25 synthetic]
  set vgs [dict get [synthetic $hand 0.45 25] vgs]
  set strong [concat [dict get $fit strong] [dict get $fit strong_out]]
  # 1.05 V lies on the edge itself, where the two forms of equation 2 agree
  list [expr {[lindex $vgs [tcl::mathfunc::max {*}$strong]] in {1.04 1.05}}] [near [dict get $fit vt] 0.6 1e-9] \
    [near [dict get $fit k] 2e-4 1e-9]
} -result {1 1 1}

test device-1.3 {the gap between the laws against the hand calculation} -body {
  # phi_t = 1.380649e-23 * 298.15 / 1.602176634e-19 = 0.0256926 V, 2 n phi_t = 0.0719393 V,
  # k (2 n phi_t)^2 = 2e-4 * 0.0719393^2 = 1.03505e-6 A, ratio 5e-7 / 1.03505e-6 = 0.483068
  set gap [law_gap $hand_laws]
  list [near [dict get $gap square] 1.03505e-6 1e-5] [near [dict get $gap ratio] 0.483068 1e-5] \
    [dict get $gap i0] [expr {[dict get $gap ratio] * exp(2) > 1}]
} -result {1 1 5e-7 1}

test device-1.4 {the weak law lies above the square law above Vt when the ratio exceeds e^-2} -body {
  set phit [thermal_voltage 25]
  set below {}
  for {set i 1} {$i <= 400} {incr i} {
    set x [expr {$i * 0.001}]
    if {5e-7 * exp($x / (1.4 * $phit)) <= 2e-4 * $x ** 2} {
      lappend below $x
    }
  }
  set below
} -result {}

test device-1.5 {thermal voltage from the SI constants} -body {
  list [format %.7f [thermal_voltage 25]] [format %.7f [thermal_voltage -40]]
} -result {0.0256926 0.0200913}

# held-out points

test device-2.1 {every fifth point of a region is kept out, counted from its lowest Vgs} -body {
  held_out {40 41 42 43 44 45 46 47 48 49 50 51}
} -result {{40 41 42 43 45 46 47 48 50 51} {44 49}}

test device-2.2 {the points kept out of a sweep's fit are every fifth of each region} -body {
  set fit [fit_sweep [synthetic $hand 1.8 25] 1.8 25 synthetic]
  set strong [lsort -integer [concat [dict get $fit strong] [dict get $fit strong_out]]]
  set weak [lsort -integer [concat [dict get $fit weak] [dict get $fit weak_out]]]
  list [expr {[dict get $fit strong_out] eq [lindex [held_out $strong] 1]}] \
    [expr {[dict get $fit weak_out] eq [lindex [held_out $weak] 1]}] \
    [expr {[llength [dict get $fit weak_out]] == [llength $weak] / 5}]
} -result {1 1 1}

test device-2.3 {0 C is kept out of the fit and the laws, and its error is measured on its own} -body {
  # the 0 C sweep carries twice the law's current, so only its own error shows it
  set fit [fit_device syn $device [synthetic_measured $hand_laws {1.8 0.45} 2.0] {1.8 0.45}]
  set entry [dict get $fit biases 1.8]
  set laws [dict get $entry laws]
  list [dict keys [dict get $entry temperatures]] \
    [near [dict get $laws vt slope] -1e-3 1e-6] [near [dict get $laws i0 exponent] 1.2 1e-6] \
    [format %.3f [dict get $entry errors weak held_out worst]] [format %.3f [dict get $entry errors weak held_out median]] \
    [expr {[dict get $entry errors weak fitted worst] < 1e-6}] \
    [lsort -unique -integer [lmap point [dict get $entry held_out weak] {lindex $point 0}]]
} -result {{-40 25 85 125} 1 1 50.000 50.000 1 {-40 0 25 85 125}}

# temperature laws

test device-3.1 {laws with a known slope and exponent from four temperatures} -body {
  set parameters {}
  foreach temperature {-40 25 85 125} {
    dict set parameters $temperature [law_parameters $hand_laws $temperature]
  }
  set laws [temperature_laws $parameters synthetic]
  list [near [dict get $laws vt slope] -1e-3 1e-9] [near [dict get $laws n slope] 2e-4 1e-9] \
    [near [dict get $laws k exponent] -1.5 1e-9] [near [dict get $laws i0 exponent] 1.2 1e-9] \
    [near [dict get $laws k reference] 2e-4 1e-9] [near [dict get $laws i0 reference] 5e-7 1e-9]
} -result {1 1 1 1 1 1}

test device-3.5 {a weighted line against the hand calculation, and the same points unweighted} -body {
  lassign [least_squares {0 1 2} {0 1 3} weighted {1 1 4}] slope intercept
  lassign [least_squares {0 1 2} {0 1 3} plain] plain_slope plain_intercept
  list [near $slope [expr {11.0 / 7}] 1e-12] [near $intercept [expr {-8.0 / 42}] 1e-12] \
    [near $plain_slope 1.5 1e-12] [near $plain_intercept [expr {-1.0 / 6}] 1e-12]
} -result {1 1 1 1}

test device-3.6 {a weight of zero is refused} -body {
  least_squares {0 1 2} {0 1 3} weighted {1 0 4}
} -returnCodes error -result {weighted: the fit's residual is not a number (point 1, 1)}

test device-3.7 {a Vt 10 mV off its line at 85 C, with the same weak line, leaves the weak law within 1 per cent} -body {
  set parameters {}
  foreach temperature {-40 25 85 125} {
    dict set parameters $temperature [law_parameters $hand_laws $temperature]
  }
  set moved [dict get $parameters 85]
  dict set parameters 85 vt [expr {[dict get $moved vt] + 0.01}]
  dict set parameters 85 i0 [expr {[dict get $moved i0] * exp(0.01 / ([dict get $moved n] * [thermal_voltage 85]))}]
  set laws [temperature_laws $parameters synthetic]
  set worst 0.0
  foreach temperature {-40 25 85 125} {
    set truth [law_current [law_parameters $hand_laws $temperature] 0.3 1.8 $temperature]
    set found [law_current [law_parameters $laws $temperature] 0.3 1.8 $temperature]
    set worst [expr {max($worst, abs($found / $truth - 1))}]
  }
  expr {$worst < 0.01}
} -result 1

test device-3.2 {parameters_at between fitted temperatures, Vt as a magnitude for a pMOS} -body {
  set fit [fit_device syn [dict replace $device polarity p] [synthetic_measured $hand_laws {1.8 0.45}] {1.8 0.45}]
  # hand values at 50 C: Vt 0.6 - 25e-3, n 1.4 + 25 * 2e-4, k 2e-4 (323.15/298.15)^-1.5,
  # I0 5e-7 (323.15/298.15)^1.2
  set at [parameters_at $fit 1.8 50]
  list [near [dict get $at vt] 0.575 1e-6] [near [dict get $at n] 1.405 1e-6] \
    [near [dict get $at k] 1.772458e-4 1e-6] [near [dict get $at i0] 5.507230e-7 1e-6]
} -result {1 1 1 1}

test device-3.3 {parameters_at refuses a drain bias that was not fitted} -body {
  parameters_at $fit 1.2 25
} -returnCodes error -result {syn was not fitted at a drain bias of 1.2 V (fitted: 1.8, 0.45)}

test device-3.4 {the fit survives JSON and reads back the same laws} -body {
  set path [write_fit $fit [file join $scratch syn.json]]
  set back [load_fit $path]
  set before [parameters_at $fit 0.45 50]
  set after [parameters_at $back 0.45 50]
  list [dict get $back polarity] \
    [lmap key {k vt n i0} {near [dict get $after $key] [dict get $before $key] 1e-12}]
} -result {p {1 1 1 1}}

# worst, median and limits

test device-4.1 {worst and median of unequal values in both orders} -body {
  list [summary {4.0 1.0 2.5}] [summary {2.5 1.0 4.0}] [summary {1.0 3.0 2.0 8.0}] [summary {8.0 2.0 3.0 1.0}]
} -result {{count 3 worst 4.0 median 2.5} {count 3 worst 4.0 median 2.5} {count 4 worst 8.0 median 2.5} {count 4 worst 8.0 median 2.5}}

test device-4.2 {an error of 15.01 per cent misses and 14.99 does not} -body {
  list [misses 15.01] [misses 14.99] [misses 15.0]
} -result {1 0 0}

test device-4.3 {the region that misses is named, whichever it is} -body {
  set strong {strong {all {count 3 worst 15.01 median 2.0}}}
  set weak {weak {all {count 3 worst 14.99 median 2.0}}}
  list [verdict [dict create errors [dict merge $strong $weak]]] \
    [verdict [dict create errors {strong {all {count 3 worst 14.99 median 2.0}} weak {all {count 3 worst 15.01 median 2.0}}}]]
} -result {strong weak}

test device-4.4 {points just inside and just outside Vt + 2 n phi_t and Vt - 2 n phi_t} -body {
  set margin [expr {2 * 1.4 * [thermal_voltage 25]}]
  set gates [list 0 [expr {0.6 - $margin - 1e-6}] [expr {0.6 - $margin + 1e-6}] \
    [expr {0.6 + $margin - 1e-6}] [expr {0.6 + $margin + 1e-6}]]
  set sweep [dict create vgs $gates id {1e-12 1e-9 1e-9 1e-6 1e-6} ib {0 0 0 0 0}]
  regions $sweep 1.8 25 0.6 1.4
} -result {4 {0 1}}

test device-4.5 {the saturation edge Vds = Vgs - Vt} -body {
  set sweep [dict create vgs {0 1.0499 1.05 1.0501} id {1e-12 1e-5 1e-5 1e-5} ib {0 0 0 0}]
  regions $sweep 0.45 25 0.6 1.4
} -result {1 0}

test device-4.6 {the leakage floor: a weak point needs ten times the bulk current} -body {
  set sweep [dict create vgs {0 0.1 0.2} id {1e-12 9.99e-12 1.001e-11} ib {1e-12 1e-12 1e-12}]
  lindex [regions $sweep 1.8 25 0.6 1.4] 1
} -result {2}

test device-4.7 {the tangent start takes the steepest step, first or last along the sweep} -body {
  set first [dict create vgs {0.5 0.6 0.7 0.8} id {0 0.04 0.0625 0.09}]
  set last [dict create vgs {0.5 0.6 0.7 0.8} id {0 0.0025 0.01 0.09}]
  list [format %.4f [initial_threshold $first x]] [format %.4f [initial_threshold $last x]]
} -result {0.5000 0.6500}

# playback

proc probe_deck {fit bias points} {
  set lines [list "playback probe" ".temp 85" [subcircuit $fit $bias]]
  set number 0
  foreach point $points {
    lassign $point vgs vds
    incr number
    set sign [expr {[dict get $fit polarity] eq "n" ? "" : "-"}]
    lappend lines "vg$number g$number 0 $sign$vgs" "vd$number d$number 0 $sign$vds" \
      "x$number d$number g$number 0 0 [subcircuit_name [dict get $fit device] $bias]"
  }
  lappend lines ".control" "op"
  set number 0
  foreach point $points {
    incr number
    set sign [expr {[dict get $fit polarity] eq "n" ? "-" : ""}]
    lappend lines "let id$number = ${sign}i(vd$number)" "echo point $number id=\$&id$number"
  }
  lappend lines "quit" ".endc" ".end" ""
  return [join $lines \n]
}

test device-5.1 {the playback subcircuit against the laws in Tcl, nMOS and pMOS, each region and the join} -body {
  set points {{0.3 1.8} {0.9 1.8} {0.9 0.2} {0.2 0.05} {0.55 1.8} {0.5 0.05}}
  set result {}
  foreach polarity {n p} {
    set fit [dict create device syn_$polarity model none polarity $polarity w 1 l 0.15 \
      biases [dict create 1.8 [dict create laws $hand_laws]]]
    set folder [::gorse::char::run_deck [probe_deck $fit 1.8 $points] -root [file join $scratch runs]]
    set values [::gorse::char::read_points [file join $folder ngspice.log] [llength $points] id]
    foreach point $points value $values {
      lassign $point vgs vds
      set law [law_current [parameters_at $fit 1.8 85] $vgs $vds 85]
      lappend result [expr {abs([dict get $value id] - $law) / $law < 1e-5}]
    }
  }
  set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test device-5.2 {the law current rises with Vgs across the band and is continuous at both ends of the join} -body {
  set parameters [law_parameters $hand_laws 85]
  set margin [expr {[setting inversion_margin] * [dict get $parameters n] * [thermal_voltage 85]}]
  set result {}
  foreach vds {1.8 0.45 0.05} {
    set rising 1
    set last 0.0
    for {set step -200} {$step <= 200} {incr step} {
      set current [law_current $parameters [expr {[dict get $parameters vt] + 0.001 * $step}] $vds 85]
      if {!($current > $last)} {
        set rising 0
      }
      set last $current
    }
    lappend result $rising
    foreach edge [list [expr {[dict get $parameters vt] - $margin}] [expr {[dict get $parameters vt] + $margin}]] {
      set below [law_current $parameters [expr {$edge - 1e-9}] $vds 85]
      set above [law_current $parameters [expr {$edge + 1e-9}] $vds 85]
      lappend result [expr {abs($above / $below - 1) < 1e-6}]
    }
  }
  set result
} -result {1 1 1 1 1 1 1 1 1}

# bad input

test device-5.3 {the sweep deck runs at the device decks' abstol, over the arc decks' settings} -body {
  set models [::gorse::char::kit_file sky130A sky130_fd_sc_hd models]
  set text [::gorse::device::iv_deck [dict create nfet_01v8 [dict get $::gorse::config::devices nfet_01v8]] 25 {1.8} \
    {0 0.9} $models tt]
  list [regexp -line {^\.option .*\mabstol=1e-15\M} $text] [regexp -line {^\.option .*\mreltol=1e-4\M} $text]
} -result {1 1}

test device-6.1 {a device that the kit does not have} -body {
  check_models {nokit {model sky130_fd_pr__nokit polarity n w 1 l 0.15}} [models_path] tt
} -returnCodes error -match glob -result {device nokit: the FET models of *sky130.lib.spice (section tt) have no subcircuit sky130_fd_pr__nokit}

test device-6.2 {the kit's own devices are found in its model text} -body {
  check_models [devices] [models_path] tt
} -result {}

test device-6.3 {a subcircuit is looked for only in the FET files of the section} -body {
  set models [case models/models.spice]
  list [catch {check_models {syn {model sky130_fd_pr__syn_01v8}} $models tt}] \
    [catch {check_models {fast {model sky130_fd_pr__fast_01v8}} $models tt} message] $message
} -match glob -result {0 1 {device fast: the FET models of *models.spice (section tt) have no subcircuit sky130_fd_pr__fast_01v8}}

test device-6.4 {a sweep with no point in the weak region} -body {
  fit_sweep [synthetic $hand 1.8 25 1e-3] 1.8 25 synthetic
} -returnCodes error -match glob -result {synthetic: no point lies in the weak region (Vgs at most Vt - 2 n phi_t = *}

test device-6.5 {a zero current in the weak region} -body {
  set sweep [synthetic $hand 1.8 25 0]
  dict set sweep ib [lrepeat 181 0]
  lset sweep 3 20 0.0
  fit_sweep $sweep 1.8 25 synthetic
} -returnCodes error -result {synthetic: the weak-inversion fit's residual is not a number, since the current at Vgs 0.2 V is 0.0 A}

test device-6.6 {a negative current in the strong region} -body {
  set sweep [synthetic $hand 1.8 25]
  lset sweep 3 150 -1e-5
  fit_sweep $sweep 1.8 25 synthetic
} -returnCodes error -result {synthetic: the strong-inversion fit's residual is not a number, since the current at Vgs 1.5 V is -1e-5 A}

test device-6.7 {a NaN current} -body {
  set sweep [synthetic $hand 1.8 25]
  lset sweep 3 30 NaN
  fit_sweep $sweep 1.8 25 synthetic
} -returnCodes error -result {synthetic: the weak-inversion fit's residual is not a number, since the current at Vgs 0.3 V is NaN A}

test device-6.8 {a missing points file} -body {
  read_sweeps [case points_nokit.log] {syn {}} 1.8 {0 0.01 0.02}
} -returnCodes error -result "read_points: no file [case points_nokit.log]"

test device-6.9 {a garbled points file} -body {
  read_sweeps [case points_garbled.log] {syn {}} 1.8 {0 0.01 0.02}
} -returnCodes error -match glob -result "read_points: [case points_garbled.log] line 3 has syn=\"failed\"*"

test device-6.10 {a points file with a point short} -body {
  read_sweeps [case points_short.log] {syn {}} 1.8 {0 0.01 0.02}
} -returnCodes error -result "read_points: [case points_short.log] has no line for point 3 of 3"

test device-6.11 {a points file whose gate voltages are not the deck's} -body {
  read_sweeps [case points_shifted.log] {syn {}} 1.8 {0 0.01 0.02}
} -returnCodes error -result "[case points_shifted.log]: point 2 is at Vds 1.8 and Vgs 0.02, where the deck placed Vds 1.8 and Vgs 0.01"

test device-6.12 {a good points file} -body {
  read_sweeps [case points_good.log] {syn {}} 1.8 {0 0.01 0.02}
} -result {syn {1.8 {vgs {0 0.01 0.02} id {1.2e-13 1.5e-13 1.9e-13} ib {1e-15 1e-15 1e-15}}}}

test device-6.13 {a garbled fit file} -body {
  load_fit [case fit_garbled.json]
} -returnCodes error -result "load_fit: [case fit_garbled.json] is not a JSON object"

test device-6.14 {a drain bias at or below 3 phi_t} -body {
  fit_sweep [synthetic $hand 0.07 25] 0.07 25 synthetic
} -returnCodes error -result {synthetic: Vds 0.07 V is not above 3 phi_t, so the weak law has no saturated region}

test device-4.8 {a sweep whose regions cycle on one edge point ends, with that point left out} -body {
  source [case cycle_nfet_01v8_1v80_25C.tcl]
  set fit [fit_sweep $sweep 1.8 25 cycle]
  list [lmap position [dict get $fit edge] {lindex [dict get $sweep vgs] $position}] \
    [expr {abs([dict get $fit vt] - 0.58228) < 1e-4}] [expr {116 ni [dict get $fit strong]}]
} -result {0.66 1 1}

# operating points of the corners

set operating_corners {
  hand_ref {vdd 1.8 temperature 25 source reference}
  hand_hot {vdd 1.8 temperature 100 source hand_ref}
}

proc operating_case {hot_scale} {
  set measured [synthetic_measured $::hand_laws {1.8}]
  dict set measured 100 syn 1.8 [synthetic [law_parameters $::hand_laws 100] 1.8 100]
  dict set measured 100 syn 1.8 id [lmap current [dict get $measured 100 syn 1.8 id] {expr {$current * $hot_scale}}]
  set fit [fit_device syn $::device $measured {1.8}]
  return [operating_points [dict create syn $fit] $measured $::operating_corners]
}

test device-8.1 {the law against the kit at Vgs = Vds = Vdd, and the ratio to the reference corner} -body {
  set points [dict get [operating_case 1.0] syn]
  list [expr {abs([dict get $points hand_ref law] / [dict get $points hand_ref kit] - 1) < 1e-4}] \
    [dict get $points hand_ref law_name] [expr {abs([dict get $points hand_hot ratio_error]) < 1e-4}]
} -result {1 strong 1}

test device-8.2 {a kit current 10 per cent higher at the scaled corner gives -9.09 per cent in both figures} -body {
  set points [dict get [operating_case 1.1] syn]
  list [format %.4f [expr {[dict get $points hand_hot law] / [dict get $points hand_hot kit] - 1}]] \
    [format %.4f [dict get $points hand_hot ratio_error]]
} -result {-0.0909 -0.0909}

test device-8.3 {a corner whose temperature was not swept} -body {
  set measured [synthetic_measured $hand_laws {1.8}]
  set fit [fit_device syn $device $measured {1.8}]
  operating_points [dict create syn $fit] $measured $operating_corners
} -returnCodes error -result {syn: no sweep at 100 C, so the operating point of hand_hot cannot be compared}

test device-8.4 {a corner supply that is not a point of the gate sweep} -body {
  set measured [synthetic_measured $hand_laws {1.8}]
  set fit [fit_device syn $device $measured {1.8}]
  dict set fit biases 1.85 [dict get $fit biases 1.8]
  dict set measured 25 syn 1.85 [dict get $measured 25 syn 1.8]
  operating_points [dict create syn $fit] $measured {odd {vdd 1.85 temperature 25 source reference}}
} -returnCodes error -result {syn: the sweep at 25 C has no point at Vgs = 1.85 V for odd}

test device-8.5 {the largest magnitude of unequal errors of either sign, in both orders} -body {
  list [largest_magnitude {3.0 -12.5 7.0}] [largest_magnitude {7.0 -12.5 3.0}] [largest_magnitude {-2.0 4.0}]
} -result {12.5 12.5 4.0}

test device-8.6 {no errors, or one that is not a number} -body {
  list [catch {largest_magnitude {}} first] $first [catch {largest_magnitude {1.0 NaN}} second] $second
} -result {1 {no value to take the largest of} 1 {'NaN' is not a finite number}}

# known weakness

test device-7.1 {a short-channel device (Id proportional to (Vgs - Vt)^1.3) misses 15 per cent in strong inversion} -body {
  set sweep [synthetic $hand 1.8 25]
  set currents {}
  foreach gate [dict get $sweep vgs] current [dict get $sweep id] {
    lappend currents [expr {$gate >= 0.6 ? 1e-4 * ($gate - 0.6) ** 1.3 + 5e-7 : $current}]
  }
  dict set sweep id $currents
  set fit [fit_sweep $sweep 1.8 25 synthetic]
  set errors {}
  foreach position [dict get $fit strong_out] {
    set gate [lindex [dict get $sweep vgs] $position]
    lappend errors [relative_error [law_current $fit $gate 1.8 25] [lindex $currents $position]]
  }
  misses [worst $errors]
} -result 1

file delete -force -- $scratch
cleanupTests
