package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

package require gorse::scale
set cases [file join $root tests cases]
source [file join $cases char small_build.tcl]
source [file join $cases char stack_build.tcl]
set scratch [file join [temporaryDirectory] second_mux]
file delete -force -- $scratch
file mkdir $scratch
set ::gorse::char::quiet 1
source [file join $cases stage two_node.tcl]

# mux2i_2 with S low: the node that follows Y lies in the unselected A1 branch, its pull-up node with A1 low
# and its pull-down node with A1 high

test second-8.1 {mux2i_2 A0 rising to Y falling with A1 low: the two-node model within the bound of a direct run, its node within 5 per cent of the supply} -body {
  set found [two_node_check mux2i_2 A0 rise {A1 0 S 0}]
  check_text second-8.1 $found
  list [dict get [lindex [dict get $found job chain] 0] second] {*}[check_result $found]
} -result {a_361_297_h 1 1}

test second-8.2 {mux2i_2 A0 falling to Y rising with A1 high: the two-node model within the bound of a direct run, its node within 5 per cent of the supply} -body {
  set found [two_node_check mux2i_2 A0 fall {A1 1 S 0}]
  check_text second-8.2 $found
  list [dict get [lindex [dict get $found job chain] 0] second] {*}[check_result $found]
} -result {a_193_47_h 1 1}

cleanupTests
