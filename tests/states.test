package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

package require gorse::liberty
package require gorse::char
package require gorse::check

set cases [file join $root tests cases states]
set scratch [file join $root build tests states]
file delete -force -- $scratch
file mkdir $scratch
set case_lib [file join $cases mux.lib]

# a sweep result of A1 to Y rise at the case's second slew and first load, in SI units
proc result {state delay slew args} {
  dict merge [dict create output Y pin A1 type combinational state $state edge fall out_edge rise \
    input_slew 9.07e-10 load 1e-16 delay $delay slew $slew] $args
}

proc stored {name results} {
  set path [file join $::scratch $name.tcl]
  ::gorse::char::write_tcl $path [dict create results $results]
  return $path
}

proc check {name results {lib ""}} {
  if {$lib eq ""} {
    set lib $::case_lib
  }
  set found [::gorse::check::cell_states $lib [stored $name $results]]
  list [dict get $found count] [llength [dict get $found misses]] [format %.3f [lindex [dict get $found worst] 0]]
}

# the parent writes 0.147 ns under A0&S; the bound is 5 per cent of the state's own run, so
# 0.147 / 0.95 = 0.154737 ns is at the bound

test states-1.1 {a transition just past the bound above the written one is optimistic} -body {
  check past [list [result {A0 1 S 1} 2.87e-10 1.548e-10]]
} -result {2 1 1.008}

test states-1.2 {a transition just inside the bound is not} -body {
  check inside [list [result {A0 1 S 1} 2.87e-10 1.547e-10]]
} -result {2 0 0.995}

test states-1.3 {a transition far below the written one is not} -body {
  check below [list [result {A0 1 S 1} 2.87e-10 1.2e-10]]
} -result {2 0 0.000}

test states-1.4 {a delay past the bound above the written one is optimistic} -body {
  check delay [list [result {A0 1 S 1} 3.03e-10 1.47e-10]]
} -result {2 1 1.056}

test states-1.5 {the worst of two states is kept, in both orders} -body {
  set low [result {A0 0 S 1} 2.30e-10 1.99e-10]
  set high [result {A0 1 S 1} 2.87e-10 1.5e-10]
  list [check order1 [list $low $high]] [check order2 [list $high $low]]
} -result {{4 0 0.400} {4 0 0.400}}

test states-1.6 {the split state is compared with its own group only} -body {
  check split [list [result {A0 0 S 1} 2.30e-10 2.2e-10]]
} -result {2 1 1.909}

test states-1.7 {below 40 ps the bound is 2 ps} -body {
  set lib [file join $::scratch small.lib]
  ::gorse::char::write_text $lib [string map {"0.061, 0.088" "0.03, 0.088"} [::gorse::char::read_text $::case_lib]]
  list [check floor_past [list [result {A0 1 S 1} 1.0e-10 3.21e-11 input_slew 1e-10]] $lib] \
    [check floor_inside [list [result {A0 1 S 1} 1.0e-10 3.19e-11 input_slew 1e-10]] $lib]
} -result {{2 1 1.050} {2 0 0.950}}

test states-1.8 {a point printed at five significant digits is found on its grid, one off it fails} -body {
  list [check rounded [list [result {A0 1 S 1} 2.87e-10 1.47e-10 input_slew 9.07004e-10]]] \
    [catch {check off [list [result {A0 1 S 1} 2.87e-10 1.47e-10 input_slew 9.08e-10]]} message] $message
} -result {{2 0 0.000} 1 {A1 to Y rise in {A0 1 S 1} at slew 0.908, load 0.0001: the slew is not a grid point of the written table (0.1, 0.907)}}

# bad input

test states-2.1 {a state that no written group allows fails} -body {
  check none [list [result {A0 1 S 0} 2.87e-10 1.4e-10]]
} -returnCodes error -match glob -result {A1 to Y rise in {A0 1 S 0} at slew 0.907, load 0.0001: no written timing group allows this side state}

test states-2.2 {a missing sweep file fails} -body {
  ::gorse::check::cell_states $case_lib [file join $scratch nowhere.tcl]
} -returnCodes error -match glob -result {*nowhere.tcl is missing}

test states-2.3 {a garbled Liberty file fails} -body {
  set lib [file join $::scratch garbled.lib]
  ::gorse::char::write_text $lib [string range [::gorse::char::read_text $::case_lib] 0 900]
  check garbled [list [result {A0 1 S 1} 2.87e-10 1.47e-10]] $lib
} -returnCodes error -match glob -result *

test states-2.4 {a when that cannot be read fails} -body {
  set lib [file join $::scratch when.lib]
  ::gorse::char::write_text $lib [string map {{"A0&S"} {"A0&&S)"}} [::gorse::char::read_text $::case_lib]]
  check when [list [result {A0 1 S 1} 2.87e-10 1.47e-10]] $lib
} -returnCodes error -match glob -result {sky130_fd_sc_hd__mux2i_2 pin Y, A1 to Y when A0&&S): the when cannot be read: *}

test states-2.5 {a result without its transition fails} -body {
  check short [list [dict remove [result {A0 1 S 1} 2.87e-10 1.47e-10] slew]]
} -returnCodes error -match glob -result {*a result has no slew}

test states-2.6 {a sweep file with no results fails} -body {
  check empty {}
} -returnCodes error -match glob -result {*no result to compare}

test states-2.7 {a table value that is not a number fails} -body {
  set lib [file join $::scratch number.lib]
  ::gorse::char::write_text $lib [string map {"0.287, 0.305" "0.287, O.305"} [::gorse::char::read_text $::case_lib]]
  check number [list [result {A0 1 S 1} 2.87e-10 1.47e-10]] $lib
} -returnCodes error -match glob -result {*"O.305" is not a number}

cleanupTests
