package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

package require gorse::liberty
package require gorse::char

set cases [file join $root tests cases groups]
set split_case [::gorse::char::read_text [file join $cases split.tcl]]
set split_case [join [lsearch -all -inline -not -regexp [split $split_case \n] {^\s*#}] \n]

# results of one group's rise edge on the case grid: each state with its delay and slew tables
proc case_results {tables} {
  set results {}
  foreach {state table} $tables {
    foreach slew [dict get $::split_case slews] delays [dict get $table delay] slews [dict get $table slew] {
      foreach load [dict get $::split_case loads] delay $delays transition $slews {
        lappend results [dict create output Y group 1 out_edge rise input_slew $slew load $load \
          delay $delay slew $transition state $state]
      }
    }
  }
  return $results
}

proc splits_of {slow other {first slow}} {
  set tables [list {A0 1 S 1} $slow {A0 0 S 1} $other]
  if {$first ne "slow"} {
    set tables [list {A0 0 S 1} $other {A0 1 S 1} $slow]
  }
  return [dict get [::gorse::char::split_states [case_results $tables]] {Y 1 rise}]
}

# the split rule, each case with the slow state given first and last

foreach {number name expected} {
  1 past_above {{A0 0 S 1}}
  2 inside_above {}
  3 past_below {}
} {
  test split-1.$number "a second state's transition $name the written one, slow state first" -body {
    splits_of [dict get $split_case slow] [dict get $split_case cases $name]
  } -result $expected
  test split-1.$number.reversed "a second state's transition $name the written one, slow state last" -body {
    splits_of [dict get $split_case slow] [dict get $split_case cases $name] last
  } -result $expected
}

foreach {number name expected} {
  4 past_above {{A0 0 S 1}}
  5 inside_above {}
} {
  test split-1.$number "below 40 ps the bound is 2 ps: $name, in both orders" -body {
    list [splits_of [dict get $split_case floor_slow] [dict get $split_case floor_cases $name]] \
      [splits_of [dict get $split_case floor_slow] [dict get $split_case floor_cases $name] last]
  } -result [list $expected $expected]
}

test split-2.1 {the parent keeps the slow state's own transition and the split part holds the other state's} -body {
  set results [case_results [list {A0 1 S 1} [dict get $split_case slow] {A0 0 S 1} [dict get $split_case cases past_above]]]
  set index [::gorse::char::worst_index $results]
  list [::gorse::char::index_parts $index {Y 1 rise}] \
    [::gorse::char::worst_in $index Y 1 rise slew 9.07e-10 1e-16] \
    [::gorse::char::worst_in $index Y 1 rise slew 9.07e-10 1e-16 1] \
    [::gorse::char::worst_in $index Y 1 rise delay 9.07e-10 1e-16 1]
} -result {{{{A0 1 S 1}} {{A0 0 S 1}}} 1.47e-10 1.5480e-10 2.30e-10}

test split-2.2 {without a split the parent holds both states and the slowest delay} -body {
  set results [case_results [list {A0 1 S 1} [dict get $split_case slow] {A0 0 S 1} [dict get $split_case cases inside_above]]]
  set index [::gorse::char::worst_index $results]
  list [::gorse::char::index_parts $index {Y 1 rise}] [::gorse::char::worst_in $index Y 1 rise delay 9.07e-10 1e-16]
} -result {{{{A0 0 S 1} {A0 1 S 1}}} 2.87e-10}

test split-2.3 {a part that was never split has no table} -body {
  set results [case_results [list {A0 1 S 1} [dict get $split_case slow] {A0 0 S 1} [dict get $split_case cases inside_above]]]
  ::gorse::char::worst_in [::gorse::char::worst_index $results] Y 1 rise slew 9.07e-10 1e-16 1
} -returnCodes error -result {no result for Y group 1 rise part 1 slew at slew 9.07e-10, load 1e-16}

test split-2.4 {given splits are kept even where the runs would not split, as a proof reduces its direct runs} -body {
  set results [case_results [list {A0 1 S 1} [dict get $split_case slow] {A0 0 S 1} [dict get $split_case cases inside_above]]]
  set index [::gorse::char::worst_index $results {{Y 1 rise} {{A0 0 S 1}}}]
  list [::gorse::char::index_parts $index {Y 1 rise}] [::gorse::char::worst_in $index Y 1 rise slew 9.07e-10 1e-16 1]
} -result {{{{A0 1 S 1}} {{A0 0 S 1}}} 1.5470e-10}

test split-2.5 {only grid points decide a split when axes are given} -body {
  set results [case_results [list {A0 1 S 1} [dict get $split_case slow] {A0 0 S 1} [dict get $split_case cases past_above]]]
  list [::gorse::char::split_states $results {{Y 1 rise} {{1e-10} {1e-16 7.9e-16}}}] \
    [::gorse::char::split_states $results {{Y 1 rise} {{1e-10 9.07e-10} {1e-16}}}]
} -result {{{Y 1 rise} {}} {{Y 1 rise} {{A0 0 S 1}}}}

test split-2.6 {states that each exceed the other somewhere keep the one slowest at most points as parent} -body {
  # A is slowest at three points with a short transition at one of them; B is slowest at one
  set tables [list {B 0} {delay {{3e-10 3e-10} {3e-10 1e-10}} slew {{1e-10 1e-10} {1e-10 4e-10}}} \
    {B 1} {delay {{2e-10 2e-10} {2e-10 2e-10}} slew {{2e-10 1e-10} {1e-10 1e-10}}}]
  list [dict get [::gorse::char::split_states [case_results $tables]] {Y 1 rise}] \
    [dict get [::gorse::char::split_states [case_results [concat [lrange $tables 2 3] [lrange $tables 0 1]]]] {Y 1 rise}]
} -result {{{B 1}} {{B 1}}}

test split-2.7 {a result with no side state fails} -body {
  ::gorse::char::worst_index [list [dict create output Y group 0 out_edge rise input_slew 1e-11 load 1e-15 delay 1e-11 slew 1e-11]]
} -returnCodes error -match glob -result {a result of Y 0 rise at slew 1e-11, load 1e-15 names no side state}

# the timing groups written from the parts: mux2i_2's A1 group holds A0 low and A0 high with S high

set mux [dict create name sky130_fd_sc_hd__mux2i_2]
set mux_group [lindex [::gorse::char::arcs_of "(!A0&!S) | (!A1&S)" {A0 A1 S}] 1]
set mux_axes {{Y 1 rise} {{1e-10 9.07e-10} {1e-16 7.9e-16}} {Y 1 fall} {{1e-10 9.07e-10} {1e-16 7.9e-16}}}

proc both_edges {rise {fall ""}} {
  if {$fall eq ""} {
    set fall [list {A0 1 S 1} [dict get $::split_case slow] {A0 0 S 1} [dict get $::split_case cases inside_above]]
  }
  set results [case_results $rise]
  foreach result [case_results $fall] {
    lappend results [dict replace $result out_edge fall]
  }
  return $results
}

test written-3.1 {the group is A1 to Y with when S} -body {
  list [dict get $mux_group related_pin] [dict get $mux_group when]
} -result {A1 S}

test written-3.2 {a rise split gives a parent group for each edge and the split rise group} -body {
  set results [both_edges [list {A0 1 S 1} [dict get $split_case slow] {A0 0 S 1} [dict get $split_case cases past_above]]]
  ::gorse::char::written_groups $mux [::gorse::char::worst_index $results] $mux_axes Y 1 $mux_group
} -result {{rise A0&S 0} {fall S 0} {rise !A0&S 1}}

test written-3.3 {without a split one group holds both edges under the group's when} -body {
  set results [both_edges [list {A0 1 S 1} [dict get $split_case slow] {A0 0 S 1} [dict get $split_case cases inside_above]]]
  ::gorse::char::written_groups $mux [::gorse::char::worst_index $results] $mux_axes Y 1 $mux_group
} -result {{{rise fall} S {0 0}}}

test written-3.4 {the same split on both edges keeps one parent group} -body {
  set split [list {A0 1 S 1} [dict get $split_case slow] {A0 0 S 1} [dict get $split_case cases past_above]]
  set results [both_edges $split $split]
  ::gorse::char::written_groups $mux [::gorse::char::worst_index $results] $mux_axes Y 1 $mux_group
} -result {{{rise fall} A0&S {0 0}} {rise !A0&S 1} {fall !A0&S 1}}

# bad input

test written-4.1 {a state of the group that the sweep never ran fails, naming the cell and pin} -body {
  set results [both_edges [list {A0 1 S 1} [dict get $split_case slow]]]
  ::gorse::char::written_groups $mux [::gorse::char::worst_index $results] $mux_axes Y 1 $mux_group
} -returnCodes error -result {sky130_fd_sc_hd__mux2i_2 pin Y, A1 to Y: the sweep never ran its rise edge in the side state {A0 0 S 1}}

test written-4.2 {a state that the group does not hold fails, naming the cell and pin} -body {
  set results [both_edges [list {A0 1 S 1} [dict get $split_case slow] {A0 0 S 1} [dict get $split_case cases inside_above] \
    {A0 1 S 0} [dict get $split_case slow]]]
  ::gorse::char::written_groups $mux [::gorse::char::worst_index $results] $mux_axes Y 1 $mux_group
} -returnCodes error -result {sky130_fd_sc_hd__mux2i_2 pin Y, A1 to Y: the sweep ran its rise edge in the side state {A0 1 S 0}, which the group does not hold}

test written-4.3 {an edge the sweep never ran fails, naming the cell and pin} -body {
  set results [case_results [list {A0 1 S 1} [dict get $split_case slow] {A0 0 S 1} [dict get $split_case cases inside_above]]]
  ::gorse::char::written_groups $mux [::gorse::char::worst_index $results] $mux_axes Y 1 $mux_group
} -returnCodes error -result {sky130_fd_sc_hd__mux2i_2 pin Y, A1 to Y: the sweep ran no side state of its fall edge}

test written-4.4 {a split that no when can name apart from a state differing only in an unused pin fails} -body {
  # A to Y of the function A with B a side pin that the function does not use
  set group [lindex [::gorse::char::arcs_of "(A)" {A B}] 0]
  set tables [list {B 0} [dict get $split_case slow] {B 1} [dict get $split_case cases past_above]]
  set results [both_edges $tables $tables]
  set axes {{Y 0 rise} {{1e-10 9.07e-10} {1e-16 7.9e-16}} {Y 0 fall} {{1e-10 9.07e-10} {1e-16 7.9e-16}}}
  set index [::gorse::char::worst_index [lmap result $results {dict replace $result group 0}]]
  ::gorse::char::written_groups [dict create name case_buf] $index $axes Y 0 $group
} -returnCodes error -result {case_buf pin Y, A to Y: no when can be written for the side states {{B 0}}, since it would allow {B 1} too}

test written-4.5 {a state that is not a pin assignment fails, naming the cell and pin} -body {
  ::gorse::char::states_when $mux Y $mux_group {{A0 2 S 1}}
} -returnCodes error -match glob -result {sky130_fd_sc_hd__mux2i_2 pin Y, A1 to Y: no when can be written for the side states {{A0 2 S 1}}: *}

# four significant digits

test digits-5.1 {four significant digits move no value by more than 0.05 per cent} -body {
  set worst 0.0
  expr {srand(20261220)}
  for {set k 0} {$k < 20000} {incr k} {
    set value [expr {pow(10, -3 + 6 * rand()) * (rand() < 0.5 ? -1 : 1)}]
    set written [scan [format %.4g $value] %g]
    set worst [expr {max($worst, abs($written - $value) / abs($value))}]
  }
  expr {$worst <= 0.0005 ? "within" : $worst}
} -result within

test digits-5.2 {a value just past a rounding step moves by just under 0.05 per cent} -body {
  set value 1.00049999
  format %.3e [expr {abs([scan [format %.4g $value] %g] - $value) / $value}]
} -result 4.997e-04

# templates are named after their grids

set units_context [dict create cell fa_1 units [dict create time 1e-9 capacitance 1e-12]]

test template-7.1 {tables on equal grids share one template name, a different grid has its own} -body {
  set first [::gorse::char::template_name $units_context {COUT 1 rise} {{1e-11 1e-10} {1e-15 1e-14}}]
  set same [::gorse::char::template_name $units_context {SUM 3 fall} {{1e-11 1e-10} {1e-15 1e-14}}]
  set other [::gorse::char::template_name $units_context {COUT 1 rise} {{1e-11 2e-10} {1e-15 1e-14}}]
  list [expr {$first eq $same}] [expr {$first eq $other}] [string match fa_1_2x2_* $first]
} -result {1 0 1}

test template-7.2 {a grid of other loads has its own template} -body {
  expr {[::gorse::char::template_name $units_context {COUT 1 rise} {{1e-11 1e-10} {1e-15 1e-14}}] eq
    [::gorse::char::template_name $units_context {COUT 1 rise} {{1e-11 1e-10} {1e-15 2e-14}}]}
} -result 0

# mux2i_2 A1 to Y rise at the random draw's point, run directly with A0 low and with A0 high, against
# the committed sample of tt_025C_1v80: the written table of each group whose when allows a state
# must be within 5 per cent or 2 ps of that state's delay and transition

package require gorse::check
set scratch [file join $root build tests groups]
file delete -force -- $scratch

proc mux_build {folder} {
  set kit [::gorse::liberty::parse_file [file join $::cases mux_kit.lib]]
  ::gorse::char::write_tcl [file join $folder header.tcl] [::gorse::liberty::remove_children $kit cell]
  set cell [lindex [::gorse::liberty::children_of $kit cell] 0]
  ::gorse::char::write_tcl [file join $folder kit sky130_fd_sc_hd__mux2i_2.tcl] $cell
  ::gorse::char::write_tcl [file join $folder netlists sky130_fd_sc_hd__mux2i_2.spice] \
    [string trimright [::gorse::char::netlist_copy sky130A sky130_fd_sc_hd sky130_fd_sc_hd__mux2i_2] \n]
  return $folder
}

proc mux_direct {slew load} {
  set ::gorse::char::quiet 1
  set context [::gorse::char::context mux2i_2 tt_025C_1v80 -build [mux_build $::scratch]]
  set points {}
  foreach job [::gorse::char::arc_jobs $context] {
    if {[dict get $job pin] ne "A1" || [dict get $job out_edge] ne "rise"} {
      continue
    }
    set point [::gorse::char::timed_point $context $job $slew $load 1e-9]
    dict set point stages {}
    dict set point switching {}
    dict set point step 5e-12
    lappend points $point
  }
  return [::gorse::char::run_settled $context $points]
}

# each state's run against every written group that allows it: {state kind direct written within}
proc mux_compare {results lib} {
  set library [::gorse::liberty::parse_file $lib]
  set cell [lindex [::gorse::liberty::children_of $library cell] 0]
  set groups [::gorse::check::written_groups $cell [::gorse::check::templates $library]]
  set found {}
  foreach result $results {
    set holding 0
    foreach group $groups {
      if {![::gorse::check::allows $group $result]} {
        continue
      }
      incr holding
      foreach {kind table} {delay cell_rise slew rise_transition} {
        lassign [dict get $group tables $table] index_1 index_2 rows
        set written [expr {1e-9 * [::gorse::liberty::lookup $index_1 $index_2 $rows \
          [expr {[dict get $result input_slew] / 1e-9}] [expr {[dict get $result load] / 1e-12}]]}]
        set direct [dict get $result $kind]
        set within [expr {abs($written - $direct) <= max(0.05 * abs($direct), 2e-12)}]
        lappend found [list [dict get $result state] $kind [format %.4g $direct] [format %.4g $written] $within]
      }
    }
    if {!$holding} {
      lappend found [list [dict get $result state] none]
    }
  }
  return $found
}

test mux-6.1 {mux2i_2 A1 to Y rise at 0.907 ns and 0.79 fF: each state within the bound of its written group} -body {
  set results [mux_direct 0.907e-9 0.79e-15]
  set lib [file join $root liberty tt_025C_1v80 sky130_fd_sc_hd__mux2i_2.lib]
  set compared [mux_compare $results $lib]
  set outside [lmap entry $compared {expr {[lindex $entry end] == 1 ? [continue] : $entry}}]
  list [llength $results] [llength $compared] $outside
} -result {2 4 {}}

cleanupTests
