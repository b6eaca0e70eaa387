package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gorse::liberty

# every corner of every cell differs: value = 1 + 2 x + 5 y + 7 x y on uneven axes
set index_1 {0.01 0.05 0.2 1.0}
set index_2 {0.001 0.004 0.02}
proc plane {x y} {
  return [expr {1 + 2 * $x + 5 * $y + 7 * $x * $y}]
}
set rows [lmap x $index_1 {lmap y $index_2 {plane $x $y}}]

test lookup-grid-point {a grid point returns its own entry} -body {
  ::gorse::liberty::lookup $index_1 $index_2 $rows 0.05 0.004
} -result [plane 0.05 0.004]

test lookup-off-grid-both-axes {between points in both axes the bilinear value holds} -body {
  set value [::gorse::liberty::lookup $index_1 $index_2 $rows 0.11 0.0025]
  expr {abs($value - [plane 0.11 0.0025]) < 1e-12}
} -result 1

test lookup-last-interval {the last interval of both axes} -body {
  set value [::gorse::liberty::lookup $index_1 $index_2 $rows 0.7 0.015]
  expr {abs($value - [plane 0.7 0.015]) < 1e-12}
} -result 1

test lookup-last-point {the last point of both axes} -body {
  ::gorse::liberty::lookup $index_1 $index_2 $rows 1.0 0.02
} -result [plane 1.0 0.02]

test lookup-hand-value {one cell worked out: corners 3, 4, 8, 13 give 7 at its middle} -body {
  ::gorse::liberty::lookup {0 1} {0 1} {{3 4} {8 13}} 0.5 0.5
} -result 7.0

test lookup-hand-value-swapped {the same cell with its axes swapped moves the value} -body {
  list [::gorse::liberty::lookup {0 1} {0 1} {{3 4} {8 13}} 0.25 0.75] \
    [::gorse::liberty::lookup {0 1} {0 1} {{3 4} {8 13}} 0.75 0.25]
} -result {5.75 7.75}

test lookup-past-last-slew {just past the last index_1 point must fail} -body {
  ::gorse::liberty::lookup $index_1 $index_2 $rows 1.0001 0.01
} -returnCodes error -match glob -result {index_1 1.0001 lies outside*}

test lookup-past-last-load {just past the last index_2 point must fail} -body {
  ::gorse::liberty::lookup $index_1 $index_2 $rows 0.1 0.02001
} -returnCodes error -match glob -result {index_2 0.02001 lies outside*}

test lookup-below-first {just below the first point must fail} -body {
  ::gorse::liberty::lookup $index_1 $index_2 $rows 0.0099 0.01
} -returnCodes error -match glob -result {index_1 0.0099 lies outside*}

test lookup-ragged {a row of the wrong length must fail} -body {
  ::gorse::liberty::lookup {0 1} {0 1} {{3 4} {8}} 0.5 0.5
} -returnCodes error -match glob -result {table row has 1 values*}

cleanupTests
