package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

configure -testdir [file join $root tests] -tmpdir [file join $root build tests] {*}$argv
file mkdir [file join $root build tests]

# runAllTests does not exit non-zero on failures, so the totals are counted here
proc ::tcltest::cleanupTestsHook {} {
  variable numTests
  set ::total_failed [expr {$::total_failed + $numTests(Failed)}]
}
set ::total_failed 0
runAllTests
if {$::total_failed > 0} {
  exit 1
}
