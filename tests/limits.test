package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gorse::liberty
package require gorse::char

set cases [file join $root tests cases char]
source [file join $cases small_build.tcl]
set scratch [file join $root build tests limits]
file delete -force $scratch
set context [::gorse::char::context inv_1 tt_025C_1v80 -build [small_build [file join $scratch build]]]

# run_points is replaced by a stand-in that settles a point only from a given run on,
# so that the count limits can be tried without ngspice
proc stand_in {settles} {
  set ::runs 0
  set ::settles $settles
  proc ::gorse::char::run_points {context template fields lines count names} {
    incr ::runs
    set found {}
    for {set k 0} {$k < $count} {incr k} {
      if {$::runs >= $::settles} {
        lappend found {settled 1 delay 1e-11 slew 2e-11}
      } else {
        lappend found {settled 0}
      }
    }
    return $found
  }
}
rename ::gorse::char::run_points ::gorse::char::run_points_ngspice

set point [dict create output Y group 0 pin A edge rise out_edge fall levels {A {0 1}} state {} \
  input_slew 1e-11 load 1e-15 ramp 1.6667e-11 t0 1e-11 window 1e-10 stages {} switching {}]

test window-1.1 {a point that settles on its fourth doubling is kept} -body {
  stand_in 5
  set results [::gorse::char::run_settled $context [list $point]]
  list $::runs [dict get [lindex $results 0] delay]
} -result {5 1e-11}

test window-1.2 {a point still unsettled after four doublings fails} -body {
  stand_in 6
  ::gorse::char::run_settled $context [list $point]
} -returnCodes error -match glob -result {*never settled after four doublings*}

test pilot-2.1 {the pilot settles on its sixth run} -body {
  stand_in 6
  set jobs [list [dict create output Y group 0 pin A edge rise out_edge fall levels {A {0 1}} state {}]]
  llength [::gorse::char::pilot $context $jobs]
} -result 2

test pilot-2.2 {a pilot still unsettled after six runs fails} -body {
  stand_in 7
  set jobs [list [dict create output Y group 0 pin A edge rise out_edge fall levels {A {0 1}} state {}]]
  ::gorse::char::pilot $context $jobs
} -returnCodes error -match glob -result {*never settled in the pilot*}

# leakage levels: an output must sit within a tenth of the swing of its rail
proc levels_stand_in {level} {
  set ::level $level
  proc ::gorse::char::run_points {context template fields lines count names} {
    set found {}
    for {set k 0} {$k < $count} {incr k} {
      lappend found [dict create power 1e-12 level_y [expr {$k == 0 ? 1.8 - $::level : $::level}]]
    }
    return $found
  }
}

test hold-3.1 {an output 0.099 of the swing from its rail is held} -body {
  levels_stand_in [expr {0.099 * 1.8}]
  llength [::gorse::char::leakages $context]
} -result 2

test hold-3.2 {an output 0.101 of the swing from its rail fails} -body {
  levels_stand_in [expr {0.101 * 1.8}]
  ::gorse::char::leakages $context
} -returnCodes error -match glob -result {*sits at * of the supply*}

rename ::gorse::char::run_points {}
rename ::gorse::char::run_points_ngspice ::gorse::char::run_points
file delete -force $scratch
cleanupTests
