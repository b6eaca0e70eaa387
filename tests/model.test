package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

package require gorse::model
namespace path ::gorse::model

source [file join $root tests cases model thresholds.tcl]
set runs [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gorse-model-test-[pid]]
set phi25 [thermal_voltage 25]

proc near {value expected {tolerance 1e-9}} {
  expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# constant-current factors against hand values

test delay-1.1 {A_n at Vt 0.45 V and Vdd 1.8 V with the paper's 1.45 is 1 / 1.3375} -body {
  near [a_n 0.45 1.8 1.45] 0.7476635514
} -result 1

test delay-1.2 {A_p at Vtp -0.45 V and Vdd 1.8 V equals A_n of the same magnitude} -body {
  near [a_p -0.45 1.8 1.45] 0.7476635514
} -result 1

test delay-1.3 {A_n with the recomputed constant ln(19)/2 at Vt 0.45 V and Vdd 1.8 V} -body {
  near [a_n 0.45 1.8 [paper_constant]] 0.7384626561 1e-8
} -result 1

test delay-1.4 {A_n at a supply just above the threshold is finite and positive} -body {
  set value [a_n 1.7999 1.8 1.45]
  expr {$value > 0 && $value < 1.01}
} -result 1

test delay-1.5 {A_n with the supply at the threshold is refused} -body {
  a_n 1.8 1.8 1.45
} -returnCodes error -result {A_n needs a supply above the threshold, got vtn 1.8 V and vdd 1.8 V}

test delay-1.6 {A_p with a positive threshold is refused} -body {
  a_p 0.45 1.8 1.45
} -returnCodes error -result {A_p takes the pMOS threshold as a negative voltage, got vtp 0.45 V}

test delay-1.7 {A_n with a threshold that is not a number is refused} -body {
  a_n abc 1.8 1.45
} -returnCodes error -result {vtn must be a positive finite number, not 'abc'}

test delay-1.8 {A_n with NaN for the supply is refused} -body {
  a_n 0.45 NaN 1.45
} -returnCodes error -result {vdd must be a positive finite number, not 'NaN'}

# step-response times

test delay-2.1 {strong-inversion time of 10 fF at 1.8 V, k 1e-4 A/V^2, Vt 0.45 V against the hand value} -body {
  near [strong_time 1e-14 1.8 1e-4 0.45 [a_n 0.45 1.8 1.45]] 1.320987654e-10
} -result 1

test delay-2.2 {strong-inversion time with the supply at the threshold is refused, not infinite} -body {
  strong_time 1e-14 0.63 1e-4 0.63 1.0
} -returnCodes error -result {the strong-inversion time needs a supply above the threshold, got vdd 0.63 V and vt 0.63 V}

test delay-2.3 {weak-inversion time of the paper at 0.45 V against the hand value} -body {
  near [weak_time 1e-14 0.45 1e-7 0.63 1.5 $phi25] 5.078626093e-06 1e-8
} -result 1

test delay-2.4 {weak-inversion time to half the supply at 0.45 V against the hand value} -body {
  near [weak_half_time 1e-14 0.45 1e-7 0.63 1.5 $phi25] 2.402162491e-06 1e-8
} -result 1

test delay-2.5 {weak-inversion time at a supply of 3 phi_t is refused} -body {
  weak_time 1e-14 [expr {3.0 * $phi25}] 1e-7 0.63 1.5 $phi25
} -returnCodes error -match glob -result {supply * V is not above 3 phi_t (0.07708 V)}

test delay-2.6 {half-supply time where half the supply is below 3 phi_t is refused} -body {
  weak_half_time 1e-14 0.15 1e-7 0.63 1.5 $phi25
} -returnCodes error -match glob -result {half of 0.15 V lies below 3 phi_t*}

test delay-2.7 {B factor at 0.45 V and 25 C} -body {
  near [b_factor 0.45 $phi25] 0.9459891109
} -result 1

# weak-inversion current and its 3 phi_t boundary

test delay-3.1 {drain bias just above 3 phi_t: saturated current} -body {
  near [weak_current 1e-7 0.3 0.63 1.5 $phi25 [expr {3.0 * $phi25 * 1.001}]] 1.910866077e-11 1e-8
} -result 1

test delay-3.2 {drain bias just below 3 phi_t: the drain term applies} -body {
  near [weak_current 1e-7 0.3 0.63 1.5 $phi25 [expr {3.0 * $phi25 * 0.999}]] 1.815443819e-11 1e-8
} -result 1

test delay-3.3 {a negative drain bias is refused} -body {
  weak_current 1e-7 0.3 0.63 1.5 $phi25 -0.1
} -returnCodes error -result {the weak-inversion current takes a drain bias of at least 0 V, got -0.1 V}

# the law of an edge follows the conducting device's threshold

test delay-4.1 {just above Vt + 2 n phi_t: strong} -body {
  edge_law [expr {0.63 + 2 * 1.4 * $phi25 + 1e-4}] 0.63 1.4 $phi25
} -result strong

test delay-4.2 {just below Vt + 2 n phi_t: neither law} -body {
  edge_law [expr {0.63 + 2 * 1.4 * $phi25 - 1e-4}] 0.63 1.4 $phi25
} -returnCodes error -match glob -result {supply * V lies within 2 n phi_t (0.07194 V) of the threshold 0.63 V, where neither law holds}

test delay-4.3 {just below Vt - 2 n phi_t: weak} -body {
  edge_law [expr {0.63 - 2 * 1.4 * $phi25 - 1e-4}] 0.63 1.4 $phi25
} -result weak

test delay-4.4 {just above Vt - 2 n phi_t: neither law} -body {
  edge_law [expr {0.63 - 2 * 1.4 * $phi25 + 1e-4}] 0.63 1.4 $phi25
} -returnCodes error -match glob -result {supply * V lies within 2 n phi_t*}

# recomputed constants

test constant-1.1 {the linear-region integral to a tenth of V0 is ln(19)/2} -body {
  near [paper_constant] [expr {log(19) / 2}] 1e-10
} -result 1

test constant-1.2 {the integral at its upper end is zero} -body {
  expr {abs([discharge_integral 1.0]) < 1e-12}
} -result 1

test constant-1.3 {an end beyond V0 is refused} -body {
  discharge_integral 1.01
} -returnCodes error -result {the end of the linear discharge must be at most V0, got 1.01 V0}

test constant-1.4 {an end at zero is refused} -body {
  discharge_integral 0
} -returnCodes error -result {end must be a positive finite number, not '0'}

test constant-2.1 {the 50 per cent constant with no threshold is ln(3)/2} -body {
  near [half_constant 0.0] [expr {log(3) / 2}] 1e-12
} -result 1

test constant-2.2 {the 50 per cent constant at Vt / Vdd 0.25 is ln(2)/2, by integration too} -body {
  list [near [half_constant 0.25] [expr {log(2) / 2}] 1e-12] [near [discharge_integral [expr {0.5 / 0.75}]] [expr {log(2) / 2}] 1e-10]
} -result {1 1}

test constant-2.3 {A for the 50 per cent delay at Vt 0.45 V and Vdd 1.8 V} -body {
  near [half_a_n 0.45 1.8] 1.961052737
} -result 1

test constant-2.4 {A for the 50 per cent delay is 2 from Vt at half the supply up, and meets it from below} -body {
  list [near [half_a_n 0.9 1.8] 2.0] [near [half_a_n 1.2 1.8] 2.0] [expr {abs([half_a_n 0.8999 1.8] - 2.0) < 1e-3}]
} -result {1 1 1}

test constant-2.5 {a threshold at the supply is refused} -body {
  half_constant 1.0
} -returnCodes error -result {Vt / vdd must lie in 0 to 1 for the strong-inversion law, got 1.0}

test constant-3.1 {the sub-threshold offset is ln(100) far above 3 phi_t} -body {
  near [subthreshold_offset 1.8 $phi25] [expr {log(100)}] 1e-12
} -result 1

test constant-3.2 {the sub-threshold offset with the drain term at 3 phi_t} -body {
  near [subthreshold_offset [expr {3 * $phi25}] $phi25] 4.554101005 1e-9
} -result 1

# second simulations in ngspice, with no kit models

test constant-4.1 {an ideal square-law device discharging 100 fF gives the hand constants} -body {
  set times [simulate_discharge 1.8 0.45 1e-4 1e-13 $runs]
  set found [simulated_constants 1.8 0.45 1e-4 1e-13 $times]
  list [near [dict get $found tenth] [expr {log(19) / 2}] 1e-4] \
    [near [dict get $found half] [expr {log(2) / 2}] 1e-4] \
    [near [dict get $found saturated] 0.45 1e-4]
} -result {1 1 1}

test constant-4.2 {a weak-law device in ngspice reaches a hundredth of I0 ln(100) n phi_t below Vt} -body {
  near [simulate_subthreshold 0.63 1.4 1e-7 25 0.45 $runs] [expr {log(100)}] 1e-4
} -result 1

test constant-4.3 {the same at a drain bias of 3 phi_t} -body {
  near [simulate_subthreshold 0.63 1.4 1e-7 25 [expr {3 * $phi25}] $runs] 4.554101005 1e-4
} -result 1

test constant-5.1 {a second simulation just within and just past its tolerance} -body {
  list [check_second_simulations 0.99e-3] [catch {check_second_simulations 1.01e-3} message] $message
} -result {{} 1 {a second simulation differs from its hand value by 1.01e-03, more than 1e-3}}

test constant-5.2 {a difference that is not a number fails} -body {
  check_second_simulations NaN
} -returnCodes error -result {the largest difference of a second simulation must be a finite number, not 'NaN'}

test constant-5.3 {the constants report takes the largest difference, wherever it lies} -body {
  lassign [constants_report $runs {} "a test run"] lines worst
  list [expr {$worst > 0 && $worst < 1e-4}] [string match "*ngspice against hand*" [join $lines \n]]
} -result {1 1}

# the seven locked corners with the suite's own thresholds

test delay-5.1 {no time or factor is infinite, zero or negative at the seven corners} -body {
  source [file join $root config corners.tcl]
  set bad {}
  dict for {corner settings} $corners {
    set vdd [dict get $settings vdd]
    set temperature [dict get $settings temperature]
    set devices [dict get $thresholds $temperature]
    set phi [thermal_voltage $temperature]
    foreach {edge role} {fall pulldown rise pullup} {
      set vt [dict get $devices $role vt]
      set n [dict get $devices $role n]
      switch -- [edge_law $vdd $vt $n $phi] {
        strong {
          set factor [expr {$edge eq "fall" ? [half_a_n $vt $vdd] : [half_a_p -$vt $vdd]}]
          set values [list $factor [strong_time 1e-15 $vdd 1e-4 $vt $factor]]
        }
        weak {
          set values [list [weak_half_time 1e-15 $vdd 1e-7 $vt $n $phi] [weak_time 1e-15 $vdd 1e-7 $vt $n $phi]]
        }
      }
      foreach value $values {
        if {!($value > 0) || $value == Inf} {
          lappend bad "$corner $edge $value"
        }
      }
    }
  }
  set bad
} -result {}

file delete -force -- $runs
cleanupTests
