package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

package require gorse::model
namespace path ::gorse::model

source [file join $root tests cases model thresholds.tcl]
source [file join $root config corners.tcl]
set phi25 [thermal_voltage 25]
set vtn [dict get $thresholds 25 pulldown vt]
set vtp [dict get $thresholds 25 pullup vt]

# the paper's bounds and a case just past each

test regimes-1.1 {a supply of 3 phi_t is refused} -body {
  classify [expr {3 * $phi25}] $vtn $vtp $phi25
} -returnCodes error -match glob -result {supply * V is not above 3 phi_t (0.07708 V), so the corner is refused}

test regimes-1.2 {a supply just above 3 phi_t is weak} -body {
  classify [expr {3 * $phi25 * 1.001}] $vtn $vtp $phi25
} -result weak

test regimes-1.3 {0.40 V at 25 C is weak} -body {
  classify 0.40 $vtn $vtp $phi25
} -result weak

test regimes-1.4 {just below the lower threshold is weak} -body {
  classify [expr {$vtn - 1e-4}] $vtn $vtp $phi25
} -result weak

test regimes-1.5 {at the lower threshold is mixed} -body {
  classify $vtn $vtn $vtp $phi25
} -result mixed

test regimes-1.6 {at the sum of the thresholds is mixed} -body {
  classify [expr {$vtn + $vtp}] $vtn $vtp $phi25
} -result mixed

test regimes-1.7 {just above the sum of the thresholds is strong} -body {
  classify [expr {$vtn + $vtp + 1e-4}] $vtn $vtp $phi25
} -result strong

# unequal thresholds, either way round, with a supply between them

test regimes-2.1 {Vtn below |Vtp|: between them is mixed, below both weak, above the sum strong} -body {
  lmap vdd {0.49 0.65 1.29 1.31} {classify $vdd 0.50 0.80 $phi25}
} -result {weak mixed mixed strong}

test regimes-2.2 {Vtn above |Vtp|: the same bounds} -body {
  lmap vdd {0.49 0.65 1.29 1.31} {classify $vdd 0.80 0.50 $phi25}
} -result {weak mixed mixed strong}

test regimes-2.3 {Vtn below |Vtp| at 0.65 V: the fall is strong and the rise weak} -body {
  set found [corner_regime 0.65 25 {*}[dict values [dict get $unequal low_pulldown]]]
  list [dict get $found regime] [dict get $found fall law] [dict get $found rise law]
} -result {mixed strong weak}

test regimes-2.4 {Vtn above |Vtp| at 0.65 V: the fall is weak and the rise strong} -body {
  set found [corner_regime 0.65 25 {*}[dict values [dict get $unequal low_pullup]]]
  list [dict get $found regime] [dict get $found fall law] [dict get $found rise law]
} -result {mixed weak strong}

test regimes-2.5 {a supply at |Vtp| gives the rise no law, with its reason, rather than an infinite factor} -body {
  set found [corner_regime 0.80 25 {*}[dict values [dict get $unequal low_pulldown]]]
  list [dict get $found fall law] [dict get $found rise law] [string match {*neither law holds} [dict get $found rise reason]]
} -result {strong none 1}

# the seven locked corners with the suite's own thresholds agree with the corner table

test regimes-3.1 {the seven corners classify as config/corners.tcl expects} -body {
  set differ {}
  dict for {corner settings} $corners {
    set devices [dict get $thresholds [dict get $settings temperature]]
    set found [corner_regime [dict get $settings vdd] [dict get $settings temperature] \
      [dict get $devices pulldown] [dict get $devices pullup]]
    if {[dict get $found regime] ne [dict get $settings regime]} {
      lappend differ "$corner [dict get $found regime]"
    }
  }
  set differ
} -result {}

# the regimes report

test regimes-3.2 {the report names a corner whose class differs from the plan and an edge with no law} -body {
  set classes [dict create \
    first {regime weak plan weak vdd 0.45 temperature 25 phi 0.0257 vtn 0.63 vtp 0.76 fall {law weak margin -5} rise {law weak margin -8}} \
    second {regime mixed plan strong vdd 0.8 temperature 25 phi 0.0257 vtn 0.5 vtp 0.8 fall {law strong margin 8} rise {law none margin 0 reason x}}]
  lassign [regimes_report $classes nfet_01v8 pfet_01v8_hvt "a test run"] lines differ unscaled
  list $differ $unscaled
} -result {second {{second (rise)}}}

test regimes-3.3 {the same corners in the other order} -body {
  set classes [dict create \
    second {regime mixed plan strong vdd 0.8 temperature 25 phi 0.0257 vtn 0.5 vtp 0.8 fall {law strong margin 8} rise {law none margin 0 reason x}} \
    first {regime weak plan weak vdd 0.45 temperature 25 phi 0.0257 vtn 0.63 vtp 0.76 fall {law weak margin -5} rise {law weak margin -8}}]
  lassign [regimes_report $classes nfet_01v8 pfet_01v8_hvt "a test run"] lines differ unscaled
  list $differ $unscaled
} -result {second {{second (rise)}}}

# bad input

test regimes-4.1 {a supply that is not a number} -body {
  classify 0.9V $vtn $vtp $phi25
} -returnCodes error -result {vdd must be a positive finite number, not '0.9V'}

test regimes-4.2 {a negative threshold} -body {
  classify 0.9 -0.63 $vtp $phi25
} -returnCodes error -result {vtn must be a positive finite number, not '-0.63'}

test regimes-4.3 {a temperature below absolute zero} -body {
  corner_regime 0.9 -300 {vt 0.63 n 1.4} {vt 0.76 n 1.4}
} -returnCodes error -result {temperature -300 C is at or below absolute zero}

cleanupTests
