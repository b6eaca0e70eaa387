package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gorse::char

# two runs of one arc point and two leakage states, as {arc {{power levels} ...}}
proc runs {delay lower_delay {powers {1e-12 2e-12}} {lower_powers {1e-12 2e-12}} {levels {{0.0 1.8} {1.8 0.0}}}
    {lower_levels {{0.0 1.8} {1.8 0.0}}}} {
  set base [list [dict create settled 1 delay $delay slew 2e-11] [lmap power $powers level $levels {list $power $level}]]
  set lower [list [dict create settled 1 delay $lower_delay slew 2e-11] \
    [lmap power $lower_powers level $lower_levels {list $power $level}]]
  list $base $lower
}

proc shares {changes} {
  lmap name {delay slew level leakage} {format %.4f [dict get $changes $name]}
}

test gmin-1.1 {the largest change of each figure} -body {
  shares [::gorse::char::gmin_changes [runs 1e-11 1.005e-11 {1e-12 2e-12} {1.002e-12 2.03e-12}] 1.8 {inv_1 tt}]
} -result {0.0050 0.0000 0.0000 0.0150}

test gmin-1.2 {the largest leakage change is taken with the states in both orders} -body {
  list [format %.4f [dict get [::gorse::char::gmin_changes [runs 1e-11 1e-11 {1e-12 2e-12} {1.02e-12 2.002e-12}] 1.8 x] leakage]] \
    [format %.4f [dict get [::gorse::char::gmin_changes [runs 1e-11 1e-11 {2e-12 1e-12} {2.002e-12 1.02e-12}] 1.8 x] leakage]]
} -result {0.0200 0.0200}

test gmin-1.3 {an output level moves as a share of the supply} -body {
  format %.4f [dict get [::gorse::char::gmin_changes [runs 1e-11 1e-11 {1e-12 2e-12} {1e-12 2e-12} \
    {{0.0 1.8} {1.8 0.0}} {{0.009 1.8} {1.8 0.0}}] 1.8 x] level]
} -result 0.0050

test gmin-1.4 {just past 1 per cent is over, 1 per cent is not} -body {
  list [::gorse::char::gmin_over {delay 0.01 slew 0 level 0 leakage 0}] \
    [::gorse::char::gmin_over {delay 0.0100001 slew 0 level 0 leakage 0.0100001}]
} -result {{} {delay leakage}}

test gmin-1.5 {an arc point that did not settle} -body {
  set broken [runs 1e-11 1e-11]
  lset broken 1 0 {settled 0}
  ::gorse::char::gmin_changes $broken 1.8 {inv_1 tt_025C_0v45}
} -returnCodes error -result {inv_1 at tt_025C_0v45: the gmin check's arc point did not settle}

test gmin-1.6 {a figure missing from the changes} -body {
  ::gorse::char::gmin_over {delay 0.0 slew 0.0 level 0.0}
} -returnCodes error -result {the gmin check has no number for leakage}

test gmin-1.7 {a garbled figure} -body {
  ::gorse::char::gmin_over {delay 0.0 slew nokit level 0.0 leakage 0.0}
} -returnCodes error -result {the gmin check has no number for slew}

test gmin-1.8 {runs with different counts of leakage states} -body {
  set broken [runs 1e-11 1e-11]
  lset broken 1 1 [lrange [lindex $broken 1 1] 0 0]
  ::gorse::char::gmin_changes $broken 1.8 {inv_1 tt}
} -returnCodes error -result {inv_1 at tt: the gmin check has 2 and 1 leakage states}

test gmin-1.9 {the report names the figures over the limit} -body {
  set text [::gorse::char::gmin_report {tt_025C_0v45 {inv_1 {delay 0.02 slew 0 level 0 leakage 0}}} 1e-16 "a test"]
  lindex [split $text \n] end-1
} -result {| inv_1 | 2.000 | 0.000 | 0.000 | 0.000 | over: delay |}

cleanupTests
