package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

package require gorse::liberty
package require gorse::char

proc record {kind axes i j ratio {output Y} {group 0} {edge rise}} {
  dict create output $output group $group edge $edge kind $kind axes $axes i $i j $j \
    slew [expr {1e-11 * ($i + 1.5)}] load [expr {1e-15 * ($j + 1.5)}] ratio $ratio
}

# check points

test checks-1.1 {a 3 by 3 grid has 6 slew, 4 centre and 6 load checks} -body {
  set checks [::gorse::char::interval_checks {1 2 3} {10 20 30}]
  list [llength [lsearch -all -index 2 $checks slew]] [llength [lsearch -all -index 2 $checks both]] \
    [llength [lsearch -all -index 2 $checks load]]
} -result {6 4 6}

test checks-1.2 {a centre check names its cell} -body {
  lsearch -inline -index 2 [::gorse::char::interval_checks {1 2 3} {10 20 30}] both
} -result {1.5 15.0 both 0 0}

# errors over the bound

proc plane {slews loads} {
  set results {}
  foreach slew $slews {
    foreach load $loads {
      lappend results [dict create output Y group 0 out_edge rise input_slew $slew load $load \
        delay [expr {2e-11 + 3 * $slew + 4e3 * $load}] slew 1e-11 state {}]
    }
  }
  return $results
}

test errors-2.1 {a plane is interpolated exactly} -body {
  set slews {1e-11 3e-11}
  set loads {1e-15 3e-15}
  set results [plane {1e-11 2e-11 3e-11} {1e-15 2e-15 3e-15}]
  set index [::gorse::char::worst_index $results]
  set records [::gorse::char::interval_errors $index {Y 0 rise} $slews $loads \
    [::gorse::char::interval_checks $slews $loads] 0.025 1e-12]
  expr {[::tcl::mathfunc::max 0 {*}[lmap record $records {dict get $record ratio}]] < 1e-9}
} -result 1

test errors-2.2 {a midpoint 2.6 per cent off is a miss of ratio 1.014, 2.4 per cent is not} -body {
  set slews {1e-11 3e-11}
  set loads {1e-15 3e-15}
  set results [plane $slews $loads]
  set table [expr {2e-11 + 3 * 2e-11 + 4e3 * 1e-15}]
  set found {}
  foreach share {0.026 0.024} {
    set direct [dict create output Y group 0 out_edge rise input_slew 2e-11 load 1e-15 \
      delay [expr {$table * (1 + $share)}] slew 1e-11 state {}]
    set index [::gorse::char::worst_index [linsert $results end $direct]]
    set records [::gorse::char::interval_errors $index {Y 0 rise} $slews $loads {{2e-11 1e-15 slew 0 0}} 0.025 1e-12]
    lappend found [format %.3f [dict get [lindex $records 0] ratio]]
  }
  set found
} -result {1.014 0.938}

# the point that a miss asks for

proc wanted {record ratios} {
  lassign [::gorse::char::wanted_point $record $ratios] axis value
  list $axis [format %.3g $value]
}

test wanted-3.1 {a slew miss asks for its slew midpoint} -body {
  wanted [record delay slew 0 1 2.0] {}
} -result {slew 1.5e-11}

test wanted-3.2 {a load miss asks for its load midpoint} -body {
  wanted [record delay load 1 0 2.0] {}
} -result {load 1.5e-15}

test wanted-3.3 {a centre whose slew edges miss more asks for the slew midpoint} -body {
  set ratios [dict create {Y 0 rise 0 delay} [dict create slew {0 {0 1.8 1 0.4}} load {0 {0 0.9} 1 {0 1.2}}]]
  wanted [record delay both 0 0 3.0] $ratios
} -result {slew 1.5e-11}

test wanted-3.4 {a centre whose load edges miss more asks for the load midpoint} -body {
  set ratios [dict create {Y 0 rise 0 delay} [dict create slew {0 {0 0.4 1 1.1}} load {0 {0 0.9} 1 {0 1.6}}]]
  wanted [record delay both 0 0 3.0] $ratios
} -result {load 1.5e-15}

test wanted-3.5 {the other kind's edges do not count} -body {
  set ratios [dict create {Y 0 rise 0 delay} [dict create slew {0 {0 1.0}} load {0 {0 0.5}}] \
    {Y 0 rise 0 slew} [dict create slew {0 {0 0.1}} load {0 {0 9.0}}]]
  wanted [record delay both 0 0 3.0] $ratios
} -result {slew 1.5e-11}

test wanted-3.6 {the edges of another group or of a split part do not count} -body {
  set ratios [dict create {Y 0 rise 0 delay} [dict create slew {0 {0 1.0}} load {0 {0 0.5}}] \
    {Y 1 rise 0 delay} [dict create slew {0 {0 0.1}} load {0 {0 9.0}}] \
    {Y 0 rise 1 delay} [dict create slew {0 {0 0.1}} load {0 {0 9.0}}]]
  wanted [record delay both 0 0 3.0] $ratios
} -result {slew 1.5e-11}

test wanted-3.7 {a split part's own load edges ask for its load midpoint} -body {
  set ratios [dict create {Y 0 rise 0 delay} [dict create slew {0 {0 1.0}} load {0 {0 0.5}}] \
    {Y 0 rise 1 delay} [dict create slew {0 {0 0.1}} load {0 {0 9.0}}]]
  wanted [dict merge [record delay both 0 0 3.0] {part 1}] $ratios
} -result {load 1.5e-15}

# ranking

test additions-4.1 {the worst miss comes first, worst given last} -body {
  lmap entry [::gorse::char::additions [list [record delay slew 0 0 1.5] [record delay load 2 1 1.9]]] {lrange $entry 0 2}
} -result {{1.9 {Y 0 rise} load} {1.5 {Y 0 rise} slew}}

test additions-4.2 {the worst miss comes first, worst given first} -body {
  lmap entry [::gorse::char::additions [list [record delay load 2 1 1.9] [record delay slew 0 0 1.5]]] {lrange $entry 0 2}
} -result {{1.9 {Y 0 rise} load} {1.5 {Y 0 rise} slew}}

test additions-4.3 {misses of two tables rank together} -body {
  lmap entry [::gorse::char::additions [list [record delay slew 0 0 1.5 Y 0 rise] \
    [record slew slew 0 0 1.8 Y 1 fall]]] {lrange $entry 0 1}
} -result {{1.8 {Y 1 fall}} {1.5 {Y 0 rise}}}

test additions-4.4 {one point asked for twice keeps the larger ratio, in both orders} -body {
  list [lmap entry [::gorse::char::additions [list [record delay slew 0 0 1.5] [record slew slew 0 0 3.5]]] {lindex $entry 0}] \
    [lmap entry [::gorse::char::additions [list [record slew slew 0 0 3.5] [record delay slew 0 0 1.5]]] {lindex $entry 0}]
} -result {3.5 3.5}

test additions-4.5 {a ratio of exactly 1 is not a miss, just past it is} -body {
  list [llength [::gorse::char::additions [list [record delay slew 0 0 1.0]]]] \
    [llength [::gorse::char::additions [list [record delay slew 0 0 1.0001]]]]
} -result {0 1}

test additions-4.6 {a miss of the arc bound holds back the misses of the half bound, in both orders} -body {
  list [lmap entry [::gorse::char::additions [list [record delay slew 0 0 1.5] [record delay load 2 1 4.0]]] {lindex $entry 0}] \
    [lmap entry [::gorse::char::additions [list [record delay load 2 1 4.0] [record delay slew 0 0 1.5]]] {lindex $entry 0}]
} -result {4.0 4.0}

test additions-4.7 {a ratio of exactly 2 is within the arc bound, just past it is not} -body {
  list [llength [::gorse::char::additions [list [record delay slew 0 0 1.5] [record delay load 2 1 2.0]]]] \
    [llength [::gorse::char::additions [list [record delay slew 0 0 1.5] [record delay load 2 1 2.0001]]]]
} -result {2 1}

test bytes-5.1 {a slew point adds a row to the delay and slew tables and an index entry} -body {
  list [::gorse::char::point_bytes {{1 2 3} {1 2 3 4}} slew] [::gorse::char::point_bytes {{1 2 3} {1 2 3 4}} load]
} -result {114 70}

# the refinement loop, with a made-up delay surface in place of ngspice

namespace eval ::refine_case {
  variable runs 0
}

# delay grows with the square root of the load, so midpoints in load miss
proc ::refine_case::delay {slew load} {
  expr {1e-11 + 0.5 * $slew + 4e-11 * sqrt($load / 1e-15)}
}

set context [dict create grid {slew {0.01 0.1} load {0.001 0.1} points {3 3}} \
  units {time 1e-9 capacitance 1e-12}]
set jobs [list [dict create output Y group 0 out_edge rise pin A edge fall state {}]]

proc with_surface {body} {
  rename ::gorse::char::sweep ::refine_case::real_sweep
  proc ::gorse::char::sweep {context pilot entries} {
    incr ::refine_case::runs
    lmap entry $entries {
      lassign $entry job slew load
      dict merge $job [dict create input_slew $slew load $load \
        delay [::refine_case::delay $slew $load] slew [expr {2e-11 + 0.2 * $slew}]]
    }
  }
  try {
    uplevel 1 $body
  } finally {
    rename ::gorse::char::sweep {}
    rename ::refine_case::real_sweep ::gorse::char::sweep
  }
}

# size of a made-up file: a base plus ten bytes for every table value
proc ::refine_case::size {base axes results} {
  set values 0
  dict for {key grid} $axes {
    incr values [expr {2 * [llength [lindex $grid 0]] * [llength [lindex $grid 1]]}]
  }
  expr {$base + 10 * $values}
}

test loop-6.1 {load midpoints are added where the surface bends, and only there} -body {
  with_surface {
    set sweep [::gorse::char::refined_sweep $context $jobs {} {::refine_case::size 0}]
  }
  lassign [dict get $sweep axes {Y 0 rise}] slews loads
  list [llength $slews] [expr {[llength $loads] > 3}] [dict get $sweep limited]
} -result {3 1 0}

test loop-6.2 {a file at the limit less its margin takes no point and reports its misses} -body {
  with_surface {
    set base [expr {51200 - 2048 - 180}]
    set sweep [::gorse::char::refined_sweep $context $jobs {} [list ::refine_case::size $base]]
  }
  list [lmap axis [dict get $sweep axes {Y 0 rise}] {llength $axis}] [dict get $sweep limited] \
    [expr {[llength [dict get $sweep misses]] > 0}] [dict get $sweep rounds]
} -result {{3 3} 1 1 1}

test loop-6.3 {one byte less and the first point fits} -body {
  with_surface {
    # 3 by 3 grid, two tables: 180 bytes; a load point adds 70
    set base [expr {51200 - 2048 - 180 - 70}]
    set sweep [::gorse::char::refined_sweep $context $jobs {} [list ::refine_case::size $base]]
  }
  list [llength [lindex [dict get $sweep axes {Y 0 rise}] 1]] [dict get $sweep limited]
} -result {4 1}

test loop-6.4 {no round reruns a point} -body {
  set ::refine_case::seen {}
  with_surface {
    rename ::gorse::char::sweep ::refine_case::surface
    proc ::gorse::char::sweep {context pilot entries} {
      foreach entry $entries {
        set key [lrange $entry 1 2]
        if {$key in $::refine_case::seen} {
          error "point $key ran twice"
        }
        lappend ::refine_case::seen $key
      }
      ::refine_case::surface $context $pilot $entries
    }
    try {
      set sweep [::gorse::char::refined_sweep $context $jobs {} {::refine_case::size 0}]
    } finally {
      rename ::gorse::char::sweep {}
      rename ::refine_case::surface ::gorse::char::sweep
    }
  }
  expr {[llength $::refine_case::seen] > 9}
} -result 1

cleanupTests
