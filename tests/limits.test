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
  proc ::gorse::char::run_points {context template fields points maker names {split 1}} {
    set found {}
    # the drive session that seeds the pilot's windows is not a pilot run
    if {$template eq "drive.sp"} {
      foreach point $points {
        lappend found {current 1e-4}
      }
      return $found
    }
    incr ::runs
    set ::gorse::char::last_folders [list /runs/$::runs]
    for {set k 0} {$k < [llength $points]} {incr k} {
      if {$::runs >= $::settles} {
        lappend found {settled 1 delay 1e-11 slew 2e-11 energy 1e-15}
      } else {
        lappend found {settled 0}
      }
    }
    return $found
  }
}
rename ::gorse::char::run_points ::gorse::char::run_points_ngspice

set point [dict create output Y group 0 pin A edge rise out_edge fall levels {A {0 1}} state {} type combinational \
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
  set jobs [list [dict create output Y group 0 pin A edge rise out_edge fall levels {A {0 1}} state {} type combinational]]
  llength [::gorse::char::pilot $context $jobs]
} -result 2

test pilot-2.2 {a pilot still unsettled after six runs fails} -body {
  stand_in 7
  set jobs [list [dict create output Y group 0 pin A edge rise out_edge fall levels {A {0 1}} state {} type combinational]]
  ::gorse::char::pilot $context $jobs
} -returnCodes error -match glob -result {*A rise to Y at 5e-16 F never settled in the pilot after 6 windows, the last * s (deck /runs/6/deck.sp)}

test moved-2.4 {an inner node is measured only where it passes both slew levels, rising and falling} -body {
  set result [dict create stages {n1 n2 n3 n4} n1_start 0.05 n1_end 0.85 n2_start 0.05 n2_end 0.7 \
    n3_start 0.85 n3_end 0.05 n4_start 0.85 n4_end 0.25]
  ::gorse::char::moved_stages $result 1.0
} -result {n1 n3}

test moved-2.5 {just past the slew levels, and just short of them} -body {
  set result [dict create stages {n1 n2} n1_start 0.1799 n1_end 0.7201 n2_start 0.1801 n2_end 0.7201]
  ::gorse::char::moved_stages $result 0.9
} -result n1

test sessions-2.3 {a set one point short of the split runs in one session, the split size in two} -body {
  source [file join $root config grids.tcl]
  list [::gorse::char::sessions_of [expr {$split_points - 1}]] [::gorse::char::sessions_of $split_points]
} -result {1 2}

# leakage levels: an output must sit within a tenth of the swing of its rail
proc levels_stand_in {level} {
  set ::level $level
  proc ::gorse::char::run_points {context template fields points maker names {split 1}} {
    set found {}
    for {set k 0} {$k < [llength $points]} {incr k} {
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


# state A=0 holds Y at its rail, state A=1 leaves Y at 0.4 of the supply
proc off_stand_in {} {
  proc ::gorse::char::run_points {context template fields points maker names {split 1}} {
    return [list {power 1e-12 level_y 1.8} {power 1e-12 level_y 0.72}]
  }
}

test hold-3.3 {a three-state output that its enable turns off is not held to a rail} -body {
  off_stand_in
  set off $context
  dict set off disabled Y A
  llength [::gorse::char::leakages $off]
} -result 2

test hold-3.4 {the same level with the output enabled fails} -body {
  off_stand_in
  ::gorse::char::leakages $context
} -returnCodes error -match glob -result {*sits at 0.400 of the supply in state A 1*}

# the arc bound of the leave-out rule: 5 per cent or 2 ps, whichever is larger
proc miss {table direct} {
  dict create output Y group 0 edge fall kind delay slew 1e-11 load 1e-15 axes both table $table direct $direct
}

test bound-4.1 {just past 5 per cent of a long delay is beyond the bound} -body {
  llength [::gorse::char::beyond_bound [list [miss 105.1e-12 100e-12]] 0.05 2e-12]
} -result 1

test bound-4.2 {just inside 5 per cent is not} -body {
  llength [::gorse::char::beyond_bound [list [miss 104.9e-12 100e-12]] 0.05 2e-12]
} -result 0

test bound-4.3 {a short delay takes the 2 ps floor: 2.1 ps off is beyond, 1.9 ps is not} -body {
  list [llength [::gorse::char::beyond_bound [list [miss 12.1e-12 10e-12]] 0.05 2e-12]] \
    [llength [::gorse::char::beyond_bound [list [miss 11.9e-12 10e-12]] 0.05 2e-12]]
} -result {1 0}

test bound-4.4 {the worst miss comes first, in both orders} -body {
  set small [miss 110e-12 100e-12]
  set large [miss 80e-12 100e-12]
  list [dict get [lindex [::gorse::char::beyond_bound [list $small $large] 0.05 2e-12] 0] table] \
    [dict get [lindex [::gorse::char::beyond_bound [list $large $small] 0.05 2e-12] 0] table]
} -result {80e-12 80e-12}

test bound-4.5 {the leave-out text gives the error in the library's units} -body {
  ::gorse::char::miss_text [miss 110e-12 100e-12] {time 1e-9 capacitance 1e-12 power 1e-9}
} -result {Y group 0 fall delay: table 0.11, direct run 0.1 (+10.0%) at slew 0.01, load 0.001}

# a left-out cell must be listed on signoff/pending
proc check_libs {args} {
  set status [catch {exec tclsh [file join $::root sta check_libs.tcl] {*}$args 2>@1} output]
  list $status $output
}

test leftout-5.1 {a left-out cell that signoff/pending lists passes} -body {
  set folder [file join $scratch lib tt_025C_1v80]
  file mkdir $folder
  set path [file join $folder sky130_fd_sc_hd__fa_1.lib]
  ::gorse::char::write_text [file rootname $path].left "SUM group 0 fall delay: table 0.11\n"
  set pending [file join $scratch pending]
  ::gorse::char::write_text $pending "gorse:liberty:sky130_fd_sc_hd__fa_1/tt_025C_1v80/present    left out\n"
  check_libs -pending $pending $path
} -match glob -result {0 {*left out and listed: gorse:liberty:sky130_fd_sc_hd__fa_1/tt_025C_1v80/present*}}

test leftout-5.2 {a left-out cell that signoff/pending does not list fails} -body {
  set folder [file join $scratch lib tt_025C_1v80]
  file mkdir $folder
  set path [file join $folder sky130_fd_sc_hd__nokit_1.lib]
  ::gorse::char::write_text [file rootname $path].left "Y group 0 fall delay: table 0.11\n"
  check_libs $path
} -match glob -result {1 {*has no row gorse:liberty:sky130_fd_sc_hd__nokit_1/tt_025C_1v80/present*}}

test leftout-5.3 {a library neither written nor left out fails} -body {
  check_libs [file join $scratch lib tt_025C_1v80 sky130_fd_sc_hd__nand2_1.lib]
} -match glob -result {1 {*is missing*}}

test leftout-5.4 {a corner left out whole passes when it and each of its cells are listed} -body {
  set folder [file join $scratch lib tt_100C_1v80]
  file mkdir $folder
  set path [file join $folder sky130_fd_sc_hd__inv_1.lib]
  ::gorse::char::write_text [file rootname $path].left "worst error -7.0 per cent\n"
  ::gorse::char::write_text [file join $scratch lib tt_100C_1v80.left] "its library lacks inv_1\n"
  set pending [file join $scratch pending_whole]
  ::gorse::char::write_text $pending "gorse:liberty:tt_100C_1v80/present    left out whole\nplan:scale:inv_1/tt_100C_1v80    worst error\n"
  check_libs -pending $pending -whole [file join $scratch lib tt_100C_1v80.left] $path
} -match glob -result {0 {*left out whole and listed: gorse:liberty:tt_100C_1v80/present*left out and listed: plan:scale:inv_1/tt_100C_1v80*}}

test leftout-5.5 {a cell of a corner left out whole that signoff/pending does not list fails} -body {
  set pending [file join $scratch pending_corner_only]
  ::gorse::char::write_text $pending "gorse:liberty:tt_100C_1v80/present    left out whole\n"
  check_libs -pending $pending -whole [file join $scratch lib tt_100C_1v80.left] \
    [file join $scratch lib tt_100C_1v80 sky130_fd_sc_hd__inv_1.lib]
} -match glob -result {1 {*has no row plan:scale:inv_1/tt_100C_1v80*}}

test leftout-5.6 {a written library in a corner left out whole fails} -body {
  set path [file join $scratch lib tt_100C_1v80 sky130_fd_sc_hd__nand2_1.lib]
  ::gorse::char::write_text $path "library (x) { }\n"
  set pending [file join $scratch pending_whole]
  check_libs -pending $pending -whole [file join $scratch lib tt_100C_1v80.left] $path
} -match glob -result {1 {*is written although its corner was left out whole*}}

test leftout-5.7 {a corner left out whole that signoff/pending does not list fails} -body {
  set pending [file join $scratch pending_empty]
  ::gorse::char::write_text $pending "\n"
  check_libs -pending $pending -whole [file join $scratch lib tt_100C_1v80.left]
} -match glob -result {1 {*was left out whole*has no row gorse:liberty:tt_100C_1v80/present*}}

# the signoff configuration gives a corner a lib exactly when Liberty was written for it
proc check_corners {args} {
  set status [catch {exec tclsh [file join $::root sta check_corners.tcl] {*}$args 2>@1} output]
  list $status $output
}

set corners_toml [file join $scratch corners.toml]
::gorse::char::write_text $corners_toml "\[\[corner\]\]\nname = \"tt_100C_1v80\"\nlib = \[\"x/*.lib\"\]\n\n\[\[corner\]\]\nname = \"tt_n40C_1v80\"\n"

test corners-6.1 {a corner with written libraries and a lib, and one with neither, pass} -body {
  set build [file join $scratch corners_good]
  ::gorse::char::write_text [file join $build lib tt_100C_1v80 sky130_fd_sc_hd__inv_1.lib] "library (x) { }\n"
  check_corners -toml $corners_toml $build tt_100C_1v80 tt_n40C_1v80
} -match glob -result {0 {*tt_100C_1v80 has 1 written libraries and a lib*tt_n40C_1v80 is left out whole and has no lib*}}

test corners-6.2 {written libraries at a corner without a lib fail} -body {
  set build [file join $scratch corners_unjudged]
  ::gorse::char::write_text [file join $build lib tt_n40C_1v80 sky130_fd_sc_hd__inv_1.lib] "library (x) { }\n"
  ::gorse::char::write_text [file join $build lib tt_100C_1v80 sky130_fd_sc_hd__inv_1.lib] "library (x) { }\n"
  check_corners -toml $corners_toml $build tt_100C_1v80 tt_n40C_1v80
} -match glob -result {1 {*tt_n40C_1v80 has 1 written libraries, and signoff/gorse.toml gives it no lib*}}

test corners-6.3 {a lib at a corner with no written library fails} -body {
  check_corners -toml $corners_toml [file join $scratch corners_empty] tt_100C_1v80
} -match glob -result {1 {*tt_100C_1v80 has no written library, and signoff/gorse.toml gives it a lib*}}

test corners-6.4 {a missing configuration fails} -body {
  check_corners -toml [file join $scratch none.toml] [file join $scratch corners_empty] tt_100C_1v80
} -match glob -result {1 {*none.toml is missing*}}

rename ::gorse::char::run_points {}
rename ::gorse::char::run_points_ngspice ::gorse::char::run_points
file delete -force $scratch
cleanupTests
