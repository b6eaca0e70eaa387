package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

package require gorse::scale
set cases [file join $root tests cases]
source [file join $cases char small_build.tcl]
set scratch [file join $root build tests scale]
file delete -force $scratch
file mkdir $scratch

proc near {value expected {tolerance 1e-9}} {
  expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc ps {value} {
  format %.4f [expr {$value * 1e12}]
}

# stage devices and fits

set two_stage [::gorse::char::read_text [file join $cases scale two_stage.spice]]
set devices [::gorse::char::subckt_devices $two_stage]

test stages-1.1 {a netlist size in the kit's micron scale} -body {
  list [::gorse::model::size_value 650000u] [::gorse::model::size_value 1e+06u] [::gorse::model::size_value 0.42]
} -result {0.65 1.0 0.42}

test stages-1.2 {a garbled size fails} -body {
  ::gorse::model::size_value 65x0u
} -returnCodes error -result {device size '65x0u' is not a number}

proc network_devices {node polarity} {
  ::gorse::model::sized_devices [dict get [::gorse::model::pull_network $::devices $node $polarity] devices]
}

test stages-1.3 {the devices of a pull network, with their polarity and size} -body {
  lmap device [concat [network_devices Y n] [network_devices Y p]] {
    list [dict get $device name] [dict get $device polarity] [dict get $device w]
  }
} -result {{X2 n 0.42} {X3 n 0.42} {X4 p 0.94}}

test stages-1.4 {a device that no fit covers fails with its name} -body {
  set fits [dict create nfet_01v8 {model sky130_fd_pr__nfet_01v8 w 0.65 l 0.15}]
  ::gorse::model::fit_of $fits [lindex [network_devices Y n] 0]
} -returnCodes error -result {no device fit for sky130_fd_pr__nfet_01v8 at W 0.42 um, L 0.15 um (X2)}

test stages-1.5 {the fit of the same model and size} -body {
  set fits [dict create nfet_01v8 {model sky130_fd_pr__nfet_01v8 w 0.65 l 0.15} \
    nfet_01v8_w0p42 {model sky130_fd_pr__nfet_01v8 w 0.42 l 0.15}]
  ::gorse::model::fit_of $fits [lindex [network_devices Y n] 0]
} -result nfet_01v8_w0p42

# factors against hand values

set cool {parameters {k 1e-4 vt 0.5 n 1.5 i0 1e-7} vdd 1.8 temperature 25}
set hot {parameters {k 0.9e-4 vt 0.45 n 1.6 i0 2e-7} vdd 1.8 temperature 100}

# the 50 per cent time by hand: x = Vdd / (2 (Vdd - Vt)), c = ln((2 - x) / x) / 2, A = 1 / (c - (c - 1) Vt / Vdd)
proc hand_half_time {k vt vdd} {
  set x [expr {$vdd / (2.0 * ($vdd - $vt))}]
  set c [expr {0.5 * log((2.0 - $x) / $x)}]
  set a [expr {1.0 / ($c - ($c - 1.0) * $vt / $vdd)}]
  return [expr {$vdd / ($a * $k * ($vdd - $vt) ** 2)}]
}

test stages-2.1 {strong delay factor of a pull-down from 25 to 100 C against a hand value} -body {
  set hand [expr {[hand_half_time 0.9e-4 0.45 1.8] / [hand_half_time 1e-4 0.5 1.8]}]
  list [near [::gorse::model::time_factor $cool $hot n delay] $hand 1e-12] [format %.5f $hand]
} -result {1 1.03539}

test stages-2.2 {strong slew factor with ln(19)/2 against a hand value} -body {
  set c [expr {0.5 * log(19.0)}]
  set before [expr {1.8 / (1.0 / ($c - ($c - 1) * 0.5 / 1.8) * 1e-4 * 1.3 ** 2)}]
  set after [expr {1.8 / (1.0 / ($c - ($c - 1) * 0.45 / 1.8) * 0.9e-4 * 1.35 ** 2)}]
  near [::gorse::model::time_factor $cool $hot n slew] [expr {$after / $before}] 1e-6
} -result 1

test stages-2.3 {the pMOS factor takes the same magnitudes as the nMOS one} -body {
  expr {[::gorse::model::time_factor $cool $hot p delay] == [::gorse::model::time_factor $cool $hot n delay]}
} -result 1

test stages-2.4 {weak delay factor against C V / 2 exp((Vt - V) / (n phi_t)) / I0} -body {
  set before {parameters {k 1e-4 vt 0.6 n 1.5 i0 1e-7} vdd 0.45 temperature 25}
  set after {parameters {k 1e-4 vt 0.7 n 1.4 i0 5e-8} vdd 0.6 temperature -40}
  set phi25 [expr {1.380649e-23 * 298.15 / 1.602176634e-19}]
  set phi40 [expr {1.380649e-23 * 233.15 / 1.602176634e-19}]
  set hand [expr {(0.6 / 2 * exp((0.7 - 0.6) / (1.4 * $phi40)) / 5e-8) / (0.45 / 2 * exp((0.6 - 0.45) / (1.5 * $phi25)) / 1e-7)}]
  near [::gorse::model::time_factor $before $after n delay] $hand 1e-12
} -result 1

test stages-2.5 {a target within 2 n phi_t of the threshold fails} -body {
  set close {parameters {k 1e-4 vt 1.75 n 1.5 i0 1e-7} vdd 1.8 temperature 25}
  ::gorse::model::time_factor $cool $close n delay
} -returnCodes error -match glob -result {*within 2 n phi_t*neither law holds}

test stages-2.6 {a target just outside 2 n phi_t of the threshold is scaled} -body {
  set phi [::gorse::model::thermal_voltage 25]
  set edge {parameters {k 1e-4 vt 0 n 1.5 i0 1e-7} vdd 1.8 temperature 25}
  dict set edge parameters vt [expr {1.8 - 2 * 1.5 * $phi - 1e-6}]
  expr {[::gorse::model::time_factor $cool $edge n delay] > 1}
} -result 1

test stages-3.1 {the slowest candidate wins, in either order} -body {
  set slow {factor 1.2 device X1}
  set fast {factor 0.9 device X2}
  list [dict get [::gorse::model::worst_factor [list $slow $fast]] device] \
    [dict get [::gorse::model::worst_factor [list $fast $slow]] device]
} -result {X1 X1}

test stages-3.2 {no candidate fails} -body {
  ::gorse::model::worst_factor {}
} -returnCodes error -result {a stage has no candidate factor}

test stages-4.1 {switching threshold by equation 9 against a hand value} -body {
  # 0.5 + (1.8 - 0.6 - 0.5) / (1 + 2) = 0.73333 V
  format %.6f [::gorse::model::switching_share {k 4e-4 vt 0.5 n 1.5 i0 1e-7} {k 1e-4 vt 0.6 n 1.5 i0 1e-7} 1.8 25]
} -result 0.407407

test stages-4.2 {switching threshold by equation 10 against a hand value} -body {
  # equal n and I0: V = (Vdd + Vtn - Vtp) / 2 = 0.1 V
  format %.6f [::gorse::model::switching_share {k 4e-4 vt 0.5 n 1.5 i0 1e-7} {k 1e-4 vt 0.6 n 1.5 i0 1e-7} 0.3 25]
} -result 0.333333

test stages-4.3 {a stronger weak pull-up raises the threshold by n phi_t ln(ratio) / 2} -body {
  set phi [::gorse::model::thermal_voltage 25]
  set share [::gorse::model::switching_share {k 4e-4 vt 0.5 n 1.5 i0 1e-7} {k 1e-4 vt 0.6 n 1.5 i0 4e-7} 0.3 25]
  near [expr {$share * 0.3}] [expr {0.1 + 1.5 * $phi * log(4.0) / 2}] 1e-12
} -result 1

test stages-4.4 {a strong pull-down with a weak pull-up has no switching threshold law} -body {
  ::gorse::model::switching_share {k 4e-4 vt 0.3 n 1.5 i0 1e-7} {k 1e-4 vt 0.9 n 1.5 i0 1e-7} 0.6 25
} -returnCodes error -match glob -result {*strong law and the pull-up by the weak law*}

# stage model against hand values

set column {
  {input_slew 10e-12 delay 20e-12 slew 15e-12}
  {input_slew 100e-12 delay 30e-12 slew 20e-12}
  {input_slew 200e-12 delay 45e-12 slew 30e-12}
}

test stages-5.1 {one stage: step scaled, ramp share at the ramp over the ramp factor, threshold move added} -body {
  # at 100 ps: D(125) = 33.75, D(12.5) = 20.2778, 1.2 x 20 + 0.8 x 13.4722 + 0.01 x 100 / 0.6 = 36.4444 ps;
  # slew 1.1 x t(100 / 1.1) = 1.1 x 19.4949 = 21.4444 ps, and at 10 ps 1.1 x 15 below the first point
  set plan {{delay_factor 1.2 slew_factor 1.1 ramp_factor 0.8 shift 0.01 rising 1}}
  lmap predicted [::gorse::model::predict_column $column {} $plan {10e-12 100e-12} [expr {1 / 0.6}]] {
    list [ps [dict get $predicted delay]] [ps [dict get $predicted slew]]
  }
} -result {{24.1667 16.5000} {36.4444 21.4444}}

test stages-5.2 {a falling stage input moves the other way} -body {
  set plan {{delay_factor 1.2 slew_factor 1.1 ramp_factor 0.8 shift 0.01 rising 0}}
  ps [dict get [lindex [::gorse::model::predict_column $column {} $plan {100e-12} [expr {1 / 0.6}]] 0] delay]
} -result 33.1111

test stages-5.3 {two stages: the second takes the first one's predicted slew} -body {
  set two {
    {input_slew 10e-12 delay 50e-12 slew 20e-12 n1_delay 20e-12 n1_slew 30e-12}
    {input_slew 100e-12 delay 70e-12 slew 22e-12 n1_delay 35e-12 n1_slew 40e-12}
  }
  set plan {
    {delay_factor 1.2 slew_factor 1.1 ramp_factor 1.0 shift 0 rising 1}
    {delay_factor 0.8 slew_factor 0.9 ramp_factor 1.0 shift 0 rising 0}
  }
  # stage 1: 1.2 x 20 + 15 = 39 ps, slew 1.1 x 38.9899 = 42.8889 ps; stage 2: 0.8 x 30 + 6.4444 = 30.4444 ps,
  # slew past its last point 0.9 x (22 + 0.2 x 7.6543) = 21.1778 ps
  set predicted [lindex [::gorse::model::predict_column $two n1 $plan {100e-12} 1.0] 0]
  list [ps [dict get $predicted delay]] [ps [dict get $predicted slew]]
} -result {69.4444 21.1778}

test stages-5.4 {a reference without the inner-stage crossing fails} -body {
  ::gorse::model::predict_column {{delay 50e-12 slew 20e-12 input_slew 1e-10 n1_delay 2e-11}} n1 {{} {}} {1e-10} 1.0
} -returnCodes error -result {the reference has no inner-stage crossing n1_slew, which the multi-stage arc needs}

test stages-5.5 {a plan of the wrong length fails} -body {
  ::gorse::model::predict_column $column {} {} {1e-10} 1.0
} -returnCodes error -result {the scale plan has 0 stages for an arc of 1}

test stages-5.8 {a curve holds its first value below its least input} -body {
  ::gorse::model::along {1.0 2.0 3.0} {5.0 7.0 8.0} 0.5
} -result 5.0

test stages-5.9 {a curve extends its last interval above its largest input} -body {
  ::gorse::model::along {1.0 2.0 3.0} {5.0 7.0 8.0} 4.0
} -result 9.0

test stages-5.10 {a flat last interval holds its value rather than throw the line} -body {
  ::gorse::model::along {1.0 2.0 2.001} {5.0 7.0 9.0} 4.0
} -result 9.0

test stages-5.11 {a curve with one point fails} -body {
  ::gorse::model::along {1.0} {5.0} 1.0
} -returnCodes error -result {a stage curve needs two or more points with a value each}

test stages-5.12 {switching transconductance of two square-law devices against a hand value} -body {
  # 2 x 4e-4 x (0.73333 - 0.5) + 2 x 1e-4 x (1.8 - 0.73333 - 0.6) = 2.8e-4 S
  format %.6g [::gorse::model::switching_conductance {k 4e-4 vt 0.5 n 1.5 i0 1e-7} {k 1e-4 vt 0.6 n 1.5 i0 1e-7} 1.8 25]
} -result 0.00028

test stages-5.6 {the stage chain follows the gates from the input to the output} -body {
  ::gorse::model::stage_chain $devices A rise Y rise 5e-11 {mid {time 2e-11 edge fall}}
} -result {mid fall}

test stages-5.7 {a switching node that gates nothing on the path, or crosses after the output, is left out} -body {
  ::gorse::model::stage_chain $devices A rise Y rise 5e-11 {mid {time 2e-11 edge fall} tail {time 1e-11 edge fall}}
} -result {mid fall}

test stages-5.13 {an inner node that crosses after the output does not trigger it} -body {
  ::gorse::model::stage_chain $devices A rise Y rise 5e-11 {mid {time 6e-11 edge fall}}
} -returnCodes error -result {no signal from A among the switching nodes gates the pull-up of Y}

test stages-5.14 {a pull network reaches its rail through a series stack} -body {
  set network [::gorse::model::pull_network $devices Y n]
  list [lsort [lmap device [dict get $network devices] {lindex $device 0}]] [dict get $network series]
} -result {{X2 X3} 2}

test stages-5.15 {a node with no path to a rail fails} -body {
  ::gorse::model::pull_network $devices tail p
} -returnCodes error -result {node tail has no pMOS path to a rail}

test stages-5.16 {crossings come from the reference entry, with their edges} -body {
  ::gorse::scale::crossings {switching {b a} a_delay 3e-11 a_start 0 a_end 1.8 b_delay 1e-11 b_start 1.8 b_end 0}
} -result {b {time 1e-11 edge fall} a {time 3e-11 edge rise}}

test stages-5.17 {a reference entry without its stage's crossing fails} -body {
  ::gorse::scale::crossings {switching a a_start 0 a_end 1.8}
} -returnCodes error -result {the reference has no inner-stage crossing a_delay, which the multi-stage arc needs}

# residual interpolation: linear in slew and in ln(load), exact on a + b s + c L + d s L

proc plane {slew load} {
  set logarithm [expr {log($load)}]
  expr {3.0 + 2.0 * $slew + 5.0 * $logarithm + 0.7 * $slew * $logarithm}
}
set anchor_slews {1.0 2.0 4.0}
set anchor_loads [list 1.0 [expr {exp(1.0)}] [expr {exp(2.0)}]]
set rows [lmap slew $anchor_slews {lmap load $anchor_loads {plane $slew $load}}]

test residual-1.1 {the corners of the table all differ} -body {
  llength [lsort -unique -real [concat {*}$rows]]
} -result 9

test residual-1.2 {off the grid in both axes} -body {
  set load [expr {exp(0.5)}]
  near [::gorse::scale::log_lookup $anchor_slews $anchor_loads $rows 1.5 $load] [plane 1.5 $load] 1e-12
} -result 1

test residual-1.3 {in the last interval of both axes} -body {
  set load [expr {exp(1.7)}]
  near [::gorse::scale::log_lookup $anchor_slews $anchor_loads $rows 3.5 $load] [plane 3.5 $load] 1e-12
} -result 1

test residual-1.4 {halfway in load is halfway in its logarithm, not in load} -body {
  set middle [expr {(1.0 + exp(1.0)) / 2}]
  near [::gorse::scale::log_lookup $anchor_slews $anchor_loads $rows 1.0 $middle] [plane 1.0 $middle] 1e-12
} -result 1

test residual-1.5 {a point past the last anchor fails} -body {
  ::gorse::scale::log_lookup $anchor_slews $anchor_loads $rows 4.5 1.0
} -returnCodes error -match glob -result {*outside the table's range*}

# baselines

test baseline-1.1 {one factor per table is the least-squares ratio at the anchors} -body {
  set reference {{10e-12 20e-12 30e-12} {40e-12 50e-12 60e-12} {70e-12 80e-12 90e-12}}
  set measured [lmap row $reference {lmap value $row {expr {$value + 1e-12}}}]
  set found [::gorse::scale::baselines $reference $measured {1 2 3} {1 2 3} {1 2 3} {1 2 3}]
  # sum r (r + 1) / sum r^2 = (28500 + 450) / 28500 in ps
  list [format %.6f [dict get $found factor]] [format %.6f [expr {28950.0 / 28500.0}]]
} -result {1.015789 1.015789}

test baseline-1.2 {the ratio baseline is exact at the anchors} -body {
  set reference {{10e-12 20e-12 30e-12} {40e-12 50e-12 60e-12} {70e-12 80e-12 90e-12}}
  set measured {{11e-12 20e-12 33e-12} {40e-12 55e-12 60e-12} {77e-12 80e-12 90e-12}}
  set found [::gorse::scale::baselines $reference $measured {1 2 3} {1 2 3} {1 2 3} {1 2 3}]
  lmap row [dict get $found ratio_table] {lmap value $row {ps $value}}
} -result {{11.0000 20.0000 33.0000} {40.0000 55.0000 60.0000} {77.0000 80.0000 90.0000}}

test baseline-1.3 {no ratio baseline where a reference delay comes within 2 ps of zero} -body {
  set reference {{10e-12 20e-12 30e-12} {40e-12 -1.9e-12 60e-12} {70e-12 80e-12 90e-12}}
  dict get [::gorse::scale::baselines $reference $reference {1 2 3} {1 2 3} {1 2 3} {1 2 3}] ratio_table
} -result none

test baseline-1.4 {a reference value just past 2 ps keeps the ratio baseline} -body {
  set reference {{10e-12 20e-12 30e-12} {40e-12 -2.1e-12 60e-12} {70e-12 80e-12 90e-12}}
  expr {[dict get [::gorse::scale::baselines $reference $reference {1 2 3} {1 2 3} {1 2 3} {1 2 3}] ratio_table] ne "none"}
} -result 1

# the output stage's factor and the calibration

set unit_axes {{1e-11 1e-10 1e-9} {1e-15 1e-14 1e-13}}

proc index_of {delays slews} {
  set index {}
  foreach slew [lindex $::unit_axes 0] delay_row $delays slew_row $slews {
    foreach load [lindex $::unit_axes 1] delay $delay_row transition $slew_row {
      dict set index values [list Y 0 rise 0 $slew $load] [dict create delay $delay slew $transition]
    }
  }
  dict set index parts {Y 0 rise} {{{}}}
  return $index
}

test calibrate-1.1 {the output stage's factor is the anchor over the model at the fastest slew and heaviest load} -body {
  set model [index_of {{1 2 100e-12} {3 4 5} {6 7 8}} {{1 2 50e-12} {3 4 5} {6 7 8}}]
  set measured [index_of {{1 2 110e-12} {3 4 5} {6 7 8}} {{1 2 45e-12} {3 4 5} {6 7 8}}]
  set found [::gorse::scale::correction $model $measured {Y 0 rise} 1e-11 1e-13]
  list [format %.4f [dict get $found delay]] [format %.4f [dict get $found slew]]
} -result {1.1000 0.9000}

test calibrate-1.2 {a delay that is not positive there cannot set the factor} -body {
  set model [index_of {{1 2 -1e-12} {3 4 5} {6 7 8}} {{1 2 5e-11} {3 4 5} {6 7 8}}]
  ::gorse::scale::correction $model $model {Y 0 rise} 1e-11 1e-13
} -returnCodes error -match glob -result {Y 0 rise delay at the fastest slew and heaviest load is not positive*}

test calibrate-1.3 {a delay is corrected by its residual and a transition by its ratio, exactly at the anchors} -body {
  lassign $unit_axes slews loads
  set modelled {{10e-12 20e-12 30e-12} {40e-12 50e-12 60e-12} {70e-12 80e-12 90e-12}}
  set measured {{11e-12 22e-12 33e-12} {44e-12 55e-12 66e-12} {77e-12 88e-12 99e-12}}
  set delay [::gorse::scale::calibrated $modelled $measured $modelled delay $slews $loads $slews $loads]
  set slew [::gorse::scale::calibrated $modelled $measured $modelled slew $slews $loads $slews $loads]
  list [lmap row $delay {lmap value $row {ps $value}}] [lmap row $slew {lmap value $row {ps $value}}]
} -result [lrepeat 2 {{11.0000 22.0000 33.0000} {44.0000 55.0000 66.0000} {77.0000 88.0000 99.0000}}]

test calibrate-1.4 {off the anchors a residual adds and a ratio multiplies} -body {
  # a constant 10 per cent: the ratio keeps it at 10 per cent, while the residual, 2 ps and 10 ps at the
  # anchors either side, is 6 ps halfway in ln(load)
  set slews {1e-11 1e-10 1e-9}
  set loads {1e-15 1e-14 1e-13}
  set anchors {{10e-12 20e-12 100e-12} {10e-12 20e-12 100e-12} {10e-12 20e-12 100e-12}}
  set measured [lmap row $anchors {lmap value $row {expr {1.1 * $value}}}]
  set fine_loads {1e-15 1e-14 3.16227766e-14 1e-13}
  set modelled {{10e-12 20e-12 40e-12 100e-12} {10e-12 20e-12 40e-12 100e-12} {10e-12 20e-12 40e-12 100e-12}}
  set slew [::gorse::scale::calibrated $modelled $measured $anchors slew $slews $fine_loads $slews $loads]
  set delay [::gorse::scale::calibrated $modelled $measured $anchors delay $slews $fine_loads $slews $loads]
  list [ps [lindex $slew 0 2]] [ps [lindex $delay 0 2]]
} -result {44.0000 46.0000}

test calibrate-1.5 {a modelled transition at an anchor that is not positive fails} -body {
  set bad {{1e-12 1e-12 1e-12} {1e-12 0 1e-12} {1e-12 1e-12 1e-12}}
  ::gorse::scale::calibrated $bad $bad $bad slew {1 2 3} {1 2 3} {1 2 3} {1 2 3}
} -returnCodes error -result {a modelled transition at an anchor is not positive (0 s)}

test calibrate-1.6 {rise and fall tables of one group take the slew axes of their own driving edges} -body {
  set reference {{Y 0 rise} {{1e-11 1e-10 1e-9} {1e-15 1e-14}} {Y 0 fall} {{1e-11 1e-10 1e-9} {1e-15 1e-14}}}
  set factors {rise 0.96 fall 1.13}
  list [ps [lindex [::gorse::scale::table_axes $reference {Y 0 rise} fall $factors] 0 0]] \
    [ps [lindex [::gorse::scale::table_axes $reference {Y 0 fall} rise $factors] 0 0]]
} -result {11.3000 9.6000}

# bad input

test scale-1.1 {a target whose class has no reference fails} -body {
  ::gorse::scale::reference_of tt_125C_0v90 {tt_125C_0v90 {regime weak} tt_025C_1v80 {regime strong}
    tt_025C_0v90 {regime mixed} tt_025C_0v45 {regime mixed}}
} -returnCodes error -result {tt_125C_0v90 classifies as weak, and config/corners.tcl lists no reference corner of that class}

test scale-1.2 {a strong target is served by the strong reference} -body {
  ::gorse::scale::reference_of tt_100C_1v80 {tt_100C_1v80 {regime strong} tt_025C_1v80 {regime strong}}
} -result tt_025C_1v80

test scale-1.3 {a reference corner is not scaled} -body {
  ::gorse::scale::reference_of tt_025C_1v80 {tt_025C_1v80 {regime strong}}
} -returnCodes error -result {tt_025C_1v80 is a reference corner, which is characterised directly, not scaled}

test scale-1.4 {a target that the corner classes lack fails} -body {
  ::gorse::scale::reference_of tt_100C_1v80 {tt_025C_1v80 {regime strong}}
} -returnCodes error -match glob -result {*no class for tt_100C_1v80*}

test scale-1.5 {scaling from another reference than the target's own fails and writes nothing} -setup {
  set build [small_build [file join $scratch from]]
  ::gorse::char::write_tcl [file join $build regimes.tcl] {tt_100C_1v80 {regime strong} tt_025C_1v80 {regime strong}}
} -body {
  list [catch {::gorse::scale::scale inv_1 tt_025C_0v90 tt_100C_1v80 -build $build} message] $message \
    [file exists [file join $build scaled]]
} -result {1 {tt_100C_1v80 classifies as strong and is served by tt_025C_1v80, not tt_025C_0v90} 0}

test scale-1.6 {a build without fits fails and writes nothing} -setup {
  set build [small_build [file join $scratch fitless]]
  ::gorse::char::write_tcl [file join $build regimes.tcl] {tt_100C_1v80 {regime strong} tt_025C_1v80 {regime strong}}
} -body {
  list [catch {::gorse::scale::scale inv_1 tt_025C_1v80 tt_100C_1v80 -build $build} message] $message \
    [file exists [file join $build scaled]]
} -result [list 1 "no device fits in [file join $scratch fitless fits]; run make fits" 0]

test scale-1.7 {a proof of a cell that was never scaled fails and writes nothing} -setup {
  set build [small_build [file join $scratch unscaled]]
} -body {
  list [catch {::gorse::scale::prove inv_1 tt_100C_1v80 -build $build} message] $message \
    [file exists [file join $build proof]] [file exists [file join $build lib]]
} -result [list 1 "sky130_fd_sc_hd__inv_1 was never scaled to tt_100C_1v80 (no [file join $scratch unscaled scaled tt_100C_1v80 sky130_fd_sc_hd__inv_1.lib]); run gorse scale first" 0 0]

# anchor and proof runs share the settled runner; a missing value or point line fails the run
proc canned_points {values} {
  rename ::gorse::char::run_points ::gorse::char::real_run_points
  proc ::gorse::char::run_points {context template fields points maker names} [list return $values]
}

proc restore_points {} {
  rename ::gorse::char::run_points {}
  rename ::gorse::char::real_run_points ::gorse::char::run_points
}

test scale-2.1 {an anchor run that printed no slew fails} -setup {
  canned_points {{settled 1 delay 3e-11 energy 1e-15}}
} -body {
  set context [dict create name sky130_fd_sc_hd__inv_1 corner tt_100C_1v80 thresholds {} vdd 1.8 outputs Y \
    inputs A pulled {}]
  ::gorse::char::run_settled $context [list {type combinational window 1e-9 switching {}}]
} -cleanup {
  restore_points
} -returnCodes error -result {sky130_fd_sc_hd__inv_1: point 0 printed no slew}

test scale-2.2 {an anchor run with a missing point line fails} -body {
  ::gorse::char::read_points [file join $cases scale anchor_missing.txt] 3 {settled}
} -returnCodes error -match glob -result {*has no line for point 2 of 3}

test scale-3.1 {a proof run on other scaled tables is refused} -setup {
  set build [file join $scratch stamped]
  foreach extension {lib tcl} {
    ::gorse::char::write_text [file join $build scaled tt_100C_1v80 cell.$extension] "tables\n"
  }
  ::gorse::char::write_text [file join $build proof tt_100C_1v80 cell.stamp] \
    "[::gorse::scale::tables_stamp $build tt_100C_1v80 cell]\n"
} -body {
  set before [catch {::gorse::scale::check_stamp [file join $build proof tt_100C_1v80 cell.csv] $build tt_100C_1v80 cell}]
  ::gorse::char::write_text [file join $build scaled tt_100C_1v80 cell.tcl] "other tables\n"
  list $before [catch {::gorse::scale::check_stamp [file join $build proof tt_100C_1v80 cell.csv] $build tt_100C_1v80 cell} message] \
    [string match "*was run on other scaled tables*" $message]
} -result {0 1 1}

test scale-3.2 {a proof without its stamp is refused} -body {
  ::gorse::scale::check_stamp [file join $scratch nowhere cell.csv] $scratch tt_100C_1v80 cell
} -returnCodes error -match glob -result {*has no stamp*}

# points recorded by a full proof

set recorded_tables {{Y 0 rise} {slews {1e-11 2e-11 4e-11 8e-11 1.6e-10} loads {1e-15 2e-15 4e-15 8e-15 1.6e-14}}}

test scale-4.1 {recorded points are read back with their table} -body {
  set path [file join $scratch recorded good.tcl]
  ::gorse::char::write_text $path "# generated by a test\nstamp {} verdict {pass 1}\npoints {{Y 0 rise} {{point grid slew 2e-11 load 1e-15}}}\n"
  ::gorse::scale::recorded_points $path $recorded_tables three
} -result {{Y 0 rise} {{point grid slew 2e-11 load 1e-15}}}

test scale-4.2 {a cell with no recorded full proof is refused} -body {
  ::gorse::scale::recorded_points [file join $scratch recorded none.tcl] $recorded_tables three
} -returnCodes error -match glob -result {no full proof recorded in *; run make proof-full}

test scale-4.8 {a record without its stamp is refused} -body {
  set path [file join $scratch recorded unstamped.tcl]
  ::gorse::char::write_text $path "verdict {pass 1}\npoints {}\n"
  ::gorse::scale::recorded_points $path $recorded_tables three
} -returnCodes error -match glob -result {*has no stamp; run make proof-full}

test scale-4.3 {a recorded anchor is refused} -body {
  set path [file join $scratch recorded anchor.tcl]
  ::gorse::char::write_text $path "# generated by a test\nstamp {} verdict {pass 1}\npoints {{Y 0 rise} {{point grid slew 4e-11 load 1.6e-14}}}\n"
  ::gorse::scale::recorded_points $path $recorded_tables three
} -returnCodes error -match glob -result {*has an anchor of Y 0 rise*}

test scale-4.4 {a recorded point just past the table is refused} -body {
  set path [file join $scratch recorded outside.tcl]
  ::gorse::char::write_text $path "# generated by a test\nstamp {} verdict {pass 1}\npoints {{Y 0 rise} {{point grid slew 1.61e-10 load 1e-15}}}\n"
  ::gorse::scale::recorded_points $path $recorded_tables three
} -returnCodes error -match glob -result {*outside its table; run make proof-full}

test scale-4.5 {a recorded table that the cell lacks is refused} -body {
  set path [file join $scratch recorded stale.tcl]
  ::gorse::char::write_text $path "# generated by a test\nstamp {} verdict {pass 1}\npoints {{Y 1 rise} {{point grid slew 2e-11 load 1e-15}}}\n"
  ::gorse::scale::recorded_points $path $recorded_tables three
} -returnCodes error -match glob -result {*names a table Y 1 rise that the scaled cell does not have*}

test scale-4.6 {a garbled recorded file is refused} -body {
  set path [file join $scratch recorded garbled.tcl]
  ::gorse::char::write_text $path "stamp {} verdict {pass 1} points\n"
  ::gorse::scale::recorded_points $path $recorded_tables three
} -returnCodes error -match glob -result {*is not a Tcl dictionary}

test scale-4.7 {the worst three points of each table are recorded, the worst first, in either order} -body {
  set records {}
  foreach error {3e-12 1e-12 5e-12 2e-12} slew {1e-11 2e-11 3e-11 4e-11} {
    lappend records [dict create output Y group 0 edge rise point grid slew $slew load 1e-15 model [expr {100e-12 + $error}] direct 100e-12]
  }
  set first [::gorse::scale::worst_points $records]
  set second [::gorse::scale::worst_points [lreverse $records]]
  list [lmap point [dict get $first {Y 0 rise}] {dict get $point slew}] [expr {$first eq $second}]
} -result {{3e-11 1e-11 4e-11} 1}

# a parent's state whose own transition lies past the bound above the written one is a proof miss

proc state_record {model} {
  dict create corner tt_100C_1v80 cell sky130_fd_sc_hd__mux2i_2 output Y group 1 edge rise kind slew \
    type combinational method stage point grid slew 9.07e-10 load 7.9e-16 direct 1.47e-10 model $model \
    factor_model $model factor 1.47e-10 ratio none
}

test states-7.1 {a state just past the bound above the written transition gives a record with its own run} -body {
  lmap record [::gorse::scale::state_records [state_record 1.47e-10] {{A0 1 S 1} 1.47e-10 {A0 0 S 1} 1.548e-10} {}] {
    dict get $record direct
  }
} -result 1.548e-10

test states-7.2 {just inside the bound, or far below, gives none, in both orders} -body {
  list [::gorse::scale::state_records [state_record 1.47e-10] {{A0 1 S 1} 1.47e-10 {A0 0 S 1} 1.547e-10} {}] \
    [::gorse::scale::state_records [state_record 1.47e-10] {{A0 0 S 1} 1.547e-10 {A0 1 S 1} 1.47e-10} {}] \
    [::gorse::scale::state_records [state_record 1.47e-10] {{A0 0 S 1} 1.0e-10 {A0 1 S 1} 1.47e-10} {}]
} -result {{} {} {}}

test states-7.3 {a split state is proved by its own part, not the parent's} -body {
  ::gorse::scale::state_records [state_record 1.47e-10] {{A0 1 S 1} 1.47e-10 {A0 0 S 1} 1.99e-10} {{A0 0 S 1}}
} -result {}

test states-7.5 {the slowest state itself gives no second record, since the record's own direct value is its run} -body {
  ::gorse::scale::state_records [state_record 1.2e-10] {{A0 1 S 1} 1.47e-10} {}
} -result {}

test states-7.4 {the record is a miss of the verdict} -body {
  set records [list [state_record 1.47e-10] {*}[::gorse::scale::state_records [state_record 1.47e-10] \
    {{A0 1 S 1} 1.47e-10 {A0 0 S 1} 1.99e-10} {}]]
  dict get [::gorse::proof::cell_verdict $records] pass
} -result 0

# a cell whose stage model failed is never written

proc passing_verdict {} {
  dict create pass 1 worst [dict create key {sky130_fd_sc_hd__case_1 Y 0 rise delay} ratio 0.5 error_pct 2.5 \
    error_ps 1.0 corner tt_100C_1v80 slew 1e-10 load 1e-15]
}

test failure-8.1 {a stage failure turns a passing verdict into a miss that names the arc} -body {
  set verdict [::gorse::scale::stage_verdict [passing_verdict] "case_1 A rise to Y fall: the fitted Cc lies at the edge"]
  list [dict get $verdict pass] [::gorse::scale::left_reason [passing_verdict] $verdict]
} -result {0 {its stage model failed: case_1 A rise to Y fall: the fitted Cc lies at the edge}}

test failure-8.2 {no failure leaves the verdict as it was} -body {
  expr {[::gorse::scale::stage_verdict [passing_verdict] ""] eq [passing_verdict]}
} -result 1

test failure-8.3 {a failure in the last full proof leaves the cell out even when the CI proof passes} -body {
  set full [::gorse::scale::stage_verdict [passing_verdict] "case_1 A rise to Y fall: wrong sign"]
  ::gorse::scale::left_reason $full [passing_verdict]
} -result {its stage model failed in its last full proof: case_1 A rise to Y fall: wrong sign}

test failure-8.4 {a cell is written only when both proofs pass, in either order of the miss} -body {
  set miss [dict replace [passing_verdict] pass 0]
  list [::gorse::scale::left_reason [passing_verdict] [passing_verdict]] \
    [string match {its last full proof misses: *} [::gorse::scale::left_reason $miss [passing_verdict]]] \
    [string match {worst error *} [::gorse::scale::left_reason [passing_verdict] $miss]]
} -result {{} 1 1}

# the settling time of an other output's arc, which widens an anchor run's window, off its own reference axes;
# its reference settling times are 0.2 and 0.5 ns at the faster slew, 0.4 and 0.9 ns at the slower, so 1 ns
# midway in both axes at a largest factor of 2

set other_job {output SUM group 1 pin A edge fall out_edge rise state {B 0 CIN 1}}
set other_axes [dict create {SUM 1 rise} {{1e-11 1e-10} {1e-15 1e-13}}]
set other_record [dict create job $other_job factor 1.5 plan {{delay_factor 2.0 slew_factor 1.25}}]

proc other_points {{skip {}}} {
  set results {}
  foreach slew {1e-11 1e-10} row {{1e-10 4e-10} {3e-10 8e-10}} {
    foreach load {1e-15 1e-13} delay $row {
      if {[list $slew $load] ne $skip} {
        lappend results [dict merge $::other_job [dict create input_slew $slew load $load delay -$delay slew 1e-10]]
      }
    }
  }
  ::gorse::scale::by_point $results
}

test settle-9.1 {off the grid in both axes: linear in slew and in the logarithm of load, times the largest factor} -body {
  format %.4g [::gorse::scale::settle_at [other_points] $other_axes $other_record 5.5e-11 1e-14]
} -result 1e-09

test settle-9.2 {on a corner of the reference table} -body {
  format %.4g [::gorse::scale::settle_at [other_points] $other_axes $other_record 1e-10 1e-15]
} -result 8e-10

test settle-9.3 {an other output's run missing from the reference fails} -body {
  ::gorse::scale::settle_at [other_points {1e-10 1e-13}] $other_axes $other_record 5.5e-11 1e-14
} -returnCodes error -match glob -result {the reference has no run of SUM group 1 A fall*}

cleanupTests
