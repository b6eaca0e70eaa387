package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

package require gorse::liberty
package require gorse::char

set cases [file join $root tests cases char]
source [file join $cases more_build.tcl]
source [file join $cases hand_run.tcl]

set scratch [file join $root build tests tristate]
file delete -force -- $scratch
file mkdir $scratch

set context [::gorse::char::context ebufn_4 tt_025C_1v80 -build [more_build [file join $scratch build]]]
lassign [::gorse::char::grid_axes $context] slews loads

proc numbers {values} {
  lmap value $values {format %.5g $value}
}

# arc groups

test arcs-1.1 {the A group of ebufn_4 holds only with TE_B low} -body {
  ::gorse::char::arcs_of (A) {A TE_B} (TE_B)
} -result {{related_pin A timing_sense positive_unate when !TE_B states {{TE_B 0}} side TE_B side_used TE_B timing_type combinational}}

test arcs-1.2 {without three_state the A group covers both TE_B levels} -body {
  ::gorse::char::arcs_of (A) {A TE_B}
} -result {{related_pin A timing_sense positive_unate when 1 states {{TE_B 0} {TE_B 1}} side TE_B side_used {} timing_type combinational}}

test arcs-1.3 {TE_B low turns Z on: a negative enable and a positive disable with the data of A} -body {
  ::gorse::char::three_state_arcs (A) (TE_B) {A TE_B}
} -result {{related_pin TE_B timing_sense negative_unate when 1 states {{A 0 data 0} {A 1 data 1}} side A side_used A timing_type three_state_enable on_level 0} {related_pin TE_B timing_sense positive_unate when 1 states {{A 0 data 0} {A 1 data 1}} side A side_used A timing_type three_state_disable on_level 0}}

test arcs-1.4 {an enable that turns Z on high has the opposite senses} -body {
  lmap group [::gorse::char::three_state_arcs (A) (!EN) {A EN}] {
    dict with group {list $related_pin $timing_type $timing_sense $on_level $states}
  }
} -result {{EN three_state_enable positive_unate 1 {{A 0 data 0} {A 1 data 1}}} {EN three_state_disable negative_unate 1 {{A 0 data 0} {A 1 data 1}}}}

test arcs-1.5 {the data is the function's value with the output on} -body {
  lmap group [::gorse::char::three_state_arcs (!A) (TE_B) {A TE_B}] {dict get $group states}
} -result {{{A 0 data 1} {A 1 data 0}} {{A 0 data 1} {A 1 data 0}}}

test arcs-1.6 {a three_state pin that turns the output on at either level fails} -body {
  ::gorse::char::three_state_arcs (A) (TE_B^S) {A TE_B S}
} -returnCodes error -match glob -result {three_state_arcs: pin "*" of "(TE_B^S)" turns the output on at either level}

test arcs-1.7 {a garbled three_state fails} -body {
  ::gorse::char::three_state_arcs (A) (TE_B {A TE_B}
} -returnCodes error -match glob -result {three_state_arcs: three_state function "(TE_B": *}

test arcs-1.8 {a three_state pin that is not an input fails} -body {
  ::gorse::char::three_state_arcs (A) (EN) {A TE_B}
} -returnCodes error -match glob -result {*uses pin "EN", which is not among the inputs "A TE_B"}

# jobs

proc job_summary {job} {
  list [dict get $job group] [dict get $job type] [dict get $job pin] [dict get $job edge] [dict get $job out_edge] \
    [expr {[dict exists $job data] ? [dict get $job data] : "-"}] [dict get $job levels] [dict get $job state]
}

test jobs-2.1 {ebufn_4 has two combinational, two enable and two disable jobs} -body {
  lmap job [::gorse::char::arc_jobs $context] {job_summary $job}
} -result {{0 combinational A rise rise - {A {0 1} TE_B {0 0}} {TE_B 0}} {0 combinational A fall fall - {A {1 0} TE_B {0 0}} {TE_B 0}} {1 three_state_enable TE_B fall fall 0 {TE_B {1 0} A {0 0}} {A 0}} {1 three_state_enable TE_B fall rise 1 {TE_B {1 0} A {1 1}} {A 1}} {2 three_state_disable TE_B rise rise 0 {TE_B {0 1} A {0 0}} {A 0}} {2 three_state_disable TE_B rise fall 1 {TE_B {0 1} A {1 1}} {A 1}}}

test jobs-2.2 {an enable that turns Z on high rises to enable and falls to disable} -body {
  set high [dict create outputs Z inputs {A EN} functions {Z (A)} disabled {Z (!EN)}]
  lmap job [lrange [::gorse::char::arc_jobs $high] 2 end] {job_summary $job}
} -result {{1 three_state_enable EN rise fall 0 {EN {0 1} A {0 0}} {A 0}} {1 three_state_enable EN rise rise 1 {EN {0 1} A {1 1}} {A 1}} {2 three_state_disable EN fall rise 0 {EN {1 0} A {0 0}} {A 0}} {2 three_state_disable EN fall fall 1 {EN {1 0} A {1 1}} {A 1}}}

# timing of a point

proc job_of {type data} {
  foreach job [::gorse::char::arc_jobs $::context] {
    if {[dict get $job type] eq $type && (![dict exists $job data] || [dict get $job data] == $data)} {
      return $job
    }
  }
  error "no $type job with data $data"
}

proc timing {point} {
  set pulled [dict get $point pulled]
  list [numbers [dict get $point t0]] [numbers [dict get $pulled Z]] \
    [expr {[dict exists $point held] ? [numbers [dict get $point held Z]] : "-"}]
}

test timed-3.1 {an enable holds Z at the other rail from one settling time to seventeen, the edge at eighteen} -body {
  list [timing [::gorse::char::timed_point $context [job_of three_state_enable 1] 1e-11 1e-15 2e-10]] \
    [timing [::gorse::char::timed_point $context [job_of three_state_enable 0] 1e-11 1e-15 2e-10]]
} -result {{3.6e-09 {1e+15 0} {0 2e-10 3.4e-09}} {3.6e-09 {1e+15 0} {1 2e-10 3.4e-09}}}

test timed-3.4 {a settling time shorter than the fastest ramp takes the ramp} -body {
  timing [::gorse::char::timed_point $context [job_of three_state_enable 1] 1e-11 1e-15 1e-12]
} -result {3e-10 {1e+15 0} {0 1.6667e-11 2.8333e-10}}

test timed-3.2 {a disable pulls Z toward the other rail through 50 kohm} -body {
  list [timing [::gorse::char::timed_point $context [job_of three_state_disable 0] 1e-11 1e-15 2e-10]] \
    [timing [::gorse::char::timed_point $context [job_of three_state_disable 1] 1e-11 1e-15 2e-10]]
} -result {{1e-10 {50000 1} -} {1e-10 {50000 0} -}}

test timed-3.3 {a combinational point leaves Z open and free} -body {
  timing [::gorse::char::timed_point $context [job_of combinational 0] 1e-11 1e-15 2e-10]
} -result {1e-10 {1e+15 0} -}

test setup-3.4 {deck lines of an enable with A high} -body {
  set point [::gorse::char::timed_point $context [job_of three_state_enable 1] 1e-11 1e-15 2e-10]
  ::gorse::char::point_setup $point 1.8 Z
} -result {{alter @vte_b[pwl] = [ 0 1.8 3.6e-09 1.8 3.61667e-09 0 ]} {alter @va[pwl] = [ 0 1.8 3.6e-09 1.8 3.61667e-09 1.8 ]} {alter cload_z = 1e-15} {alter rpull_z = 1e+15} {alter vpull_z dc = 0} {alter vhold_z dc = 0} {alter @vcontrol_z[pwl] = [ 0 0 2e-10 0 2.16667e-10 1 3.4e-09 1 3.41667e-09 0 ]} {tran 1.10417e-12 4.41667e-09 0 1.10417e-11}}

test setup-3.5 {deck lines of a disable with A low} -body {
  set point [::gorse::char::timed_point $context [job_of three_state_disable 0] 1e-11 1e-15 2e-10]
  ::gorse::char::point_setup $point 1.8 Z
} -result {{alter @vte_b[pwl] = [ 0 0 1e-10 0 1.16667e-10 1.8 ]} {alter @va[pwl] = [ 0 0 1e-10 0 1.16667e-10 0 ]} {alter cload_z = 1e-15} {alter rpull_z = 50000} {alter vpull_z dc = 1.8} {alter @vcontrol_z[pwl] = [ 0 0 1 0 ]} {tran 2.29167e-13 9.16667e-10 0 2.29167e-12}}

test lines-3.6 {a disable is timed to Z moving a tenth of the supply from its level at t0} -body {
  set found {}
  foreach data {0 1} {
    set point [dict merge [::gorse::char::timed_point $context [job_of three_state_disable $data] 1e-11 1e-15 2e-10] \
      {stages {} switching {}}]
    lappend found [lsearch -all -inline -regexp \
      [::gorse::char::arc_point_lines 1 $point [dict get $context thresholds] 1.8 Z] {zmark =|^if |tran tout}]
  }
  set found
} -result {{{let zmark = out_z_start + 0.18} {if abs(out_z_start - 0) > 0.09} {if vend < 1.44} {  meas tran tout when v(z)=$&zmark cross=1 td=1e-10}} {{let zmark = out_z_start - 0.18} {if abs(out_z_start - 1.8) > 0.09} {if vend > 0.36} {  meas tran tout when v(z)=$&zmark cross=1 td=1e-10}}}

test lines-3.7 {a leakage point holds the inputs and opens the pull and hold that an earlier point set} -body {
  lrange [::gorse::char::held_lines $context 4 {A 1 TE_B 1}] 0 3
} -result {{alter @va[pwl] = [ 0 1.8 1 1.8 ]} {alter @vte_b[pwl] = [ 0 1.8 1 1.8 ]} {alter rpull_z = 1e+15} {alter @vcontrol_z[pwl] = [ 0 0 1 0 ]}}

# the driven level before a disable

proc driven {data share {type three_state_disable}} {
  set point [dict create type $type output Z pin TE_B data $data]
  ::gorse::char::check_driven $::context $point [dict create out_z_start [expr {$share * 1.8}]]
}

test driven-4.1 {Z 0.049 of the supply above its low rail is driven} -body {
  driven 0 0.049
} -result {}

test driven-4.2 {Z 0.051 of the supply above its low rail fails} -body {
  driven 0 0.051
} -returnCodes error -match glob -result {sky130_fd_sc_hd__ebufn_4 at tt_025C_1v80: before the disable TE_B Z sits at 0.051 of the supply against a pull of 50000* ohm, more than 0.05 from its driven rail}

test driven-4.3 {Z 0.049 of the supply below its high rail is driven} -body {
  driven 1 0.951
} -result {}

test driven-4.4 {Z 0.051 of the supply below its high rail fails} -body {
  driven 1 0.949
} -returnCodes error -match glob -result {*Z sits at 0.949 of the supply*}

test driven-4.5 {an enable is not checked} -body {
  driven 0 0.5 three_state_enable
} -result {}

# run_points is replaced by a stand-in whose points never settle, with Z driven to its data's rail
test pilot-4.6 {a disable that never settles in the pilot names the pin and output} -setup {
  rename ::gorse::char::run_points ::gorse::char::run_points_ngspice
  proc ::gorse::char::run_points {context template fields points maker names {split 1}} {
    lmap point $points {
      set level [expr {1.8 * [dict get $point data]}]
      dict create settled 0 out_z_start $level out_z_end $level
    }
  }
} -body {
  set jobs [lmap job [::gorse::char::arc_jobs $context] {
    expr {[dict get $job type] eq "three_state_disable" ? $job : [continue]}
  }]
  ::gorse::char::pilot $context $jobs
} -cleanup {
  rename ::gorse::char::run_points {}
  rename ::gorse::char::run_points_ngspice ::gorse::char::run_points
} -returnCodes error -match glob -result {sky130_fd_sc_hd__ebufn_4 at tt_025C_1v80: TE_B never turns Z off;*}

# quiet edges and the pin capacitance of Z

test quiet-5.1 {A moves Z only with TE_B low, TE_B always moves Z} -body {
  list [::gorse::char::outputs_switch $context A {TE_B 1}] [::gorse::char::outputs_switch $context A {TE_B 0}] \
    [::gorse::char::outputs_switch $context TE_B {A 0}] [::gorse::char::outputs_switch $context TE_B {A 1}]
} -result {0 1 1 1}

test capacitance-5.2 {an output that no input state turns off has no capacitance run} -body {
  ::gorse::char::output_capacitance [dict replace $context disabled {Z (A&!A)}] Z 1e-11 3e-11
} -returnCodes error -result {sky130_fd_sc_hd__ebufn_4: no input state turns Z off}

# library groups from made-up results, one grid point per table

proc made_up {job delay} {
  set result [dict merge $job [dict create input_slew 1e-11 load 5e-16 delay $delay slew [expr {2 * $delay}] energy 5e-15]]
  if {[dict get $job out_edge] eq "rise"} {
    return [dict merge $result {out_z_start 0 out_z_end 1.8}]
  }
  return [dict merge $result {out_z_start 1.8 out_z_end 0}]
}

proc values_of {group type} {
  set table [lindex [::gorse::liberty::children_of $group $type] 0]
  string trim [join [::gorse::liberty::complex $table values]] \"
}

test library-6.1 {Z's groups: cell_rise of the disable is the run with A low} -body {
  set axes {}
  set results {}
  foreach job [::gorse::char::arc_jobs $context] delay {11e-12 12e-12 21e-12 22e-12 31e-12 32e-12} {
    dict set axes [::gorse::char::job_key $job] {{1e-11} {5e-16}}
    lappend results [made_up $job $delay]
  }
  set disable_energy [dict create [list Z 2 {A 0}] {{1e-11 5e-16} 7e-15} [list Z 2 {A 1}] {{1e-11 5e-16} 8e-15}]
  set cell [::gorse::char::cell_group $context $axes [::gorse::char::worst_index $results] $results {Z {rise 5e-15 fall 6e-15}} {{{A 0 TE_B 0} 1e-12}} {} \
    {{1e-11} {5e-16}} $disable_energy]
  set pin [::gorse::liberty::child $cell pin Z]
  set found [lmap name {three_state rise_capacitance fall_capacitance} {::gorse::liberty::attr $pin $name}]
  foreach timing [::gorse::liberty::children_of $pin timing] {
    lappend found [list {*}[lmap name {related_pin timing_sense timing_type when} {::gorse::liberty::attr $timing $name}] \
      [values_of $timing cell_rise] [values_of $timing cell_fall]]
  }
  foreach power [::gorse::liberty::children_of $pin internal_power] {
    lappend found [list {*}[lmap name {related_pin when} {::gorse::liberty::attr $power $name}] \
      [values_of $power rise_power] [values_of $power fall_power]]
  }
  set found
} -result {{"(TE_B)"} 0.005 0.006 {{"A"} positive_unate combinational {"!TE_B"} 0.011 0.012} {{"TE_B"} negative_unate three_state_enable {"1"} 0.022 0.021} {{"TE_B"} positive_unate three_state_disable {"1"} 0.031 0.032} {{"A"} {"!TE_B"} 0.00338 0.005} {{"TE_B"} {"!A"} 0.007 0.005} {{"TE_B"} {"A"} 0.00338 0.008}}

# simulation checks against decks written for the test

proc span {values later earlier} {
  expr {[dict get $values $later] - [dict get $values $earlier]}
}

proc within {project hand share floor} {
  if {abs($project - $hand) <= max($share * abs($hand), $floor)} {
    return agree
  }
  return "project [format %.5g $project], hand [format %.5g $hand]"
}

test simulation-7.1 {the pilot of ebufn_4 settles every job at both loads} -body {
  set ::pilot [::gorse::char::pilot $context [::gorse::char::arc_jobs $context]]
  llength $::pilot
} -result 12

# a slow TE_B edge, at which the two disables differ by about a factor of four
test simulation-7.2 {disable cell_rise (A low) against a plain deck with a 50 kohm pull} -body {
  set slew [lindex $slews 4]
  set load [lindex $loads 0]
  set entries {}
  foreach job [::gorse::char::arc_jobs $context] {
    if {[dict get $job type] ne "combinational"} {
      lappend entries [list $job $slew $load]
    }
  }
  set ::three_project {}
  foreach result [::gorse::char::sweep $context $::pilot $entries] {
    dict set ::three_project [dict get $result type] [dict get $result data] \
      [dict create delay [dict get $result delay] slew [dict get $result slew]]
  }

  # each enable's edge and hold at the times of the project's own point
  set vdd [dict get $context vdd]
  set ramp [expr {$slew / 0.6}]
  set fast [expr {[lindex $slews 0] / 0.6}]
  set enables {}
  foreach point [::gorse::char::sweep_points $context $::pilot $entries] {
    if {[dict get $point type] eq "three_state_enable"} {
      set data [dict get $point data]
      lassign [dict get $point held Z] level close release
      set t0 [dict get $point t0]
      lappend enables {*}[list "{start$data}" $t0 "{end$data}" [expr {$t0 + $ramp}] "{close$data}" $close \
        "{closed$data}" [expr {$close + $fast}] "{release$data}" $release "{open$data}" [expr {$release + $fast}]]
      lappend starts $t0
    }
  }
  set start 2e-9
  set stop [expr {max($start, [tcl::mathfunc::max {*}$starts]) + $ramp + 5e-9}]
  set folder [hand_run three_state hand_three_state.sp [list {*}[hand_fields $context] {*}$enables \
    {{start}} $start {{end}} [expr {$start + $ramp}] {{sampled}} [expr {$start + 1e-12}] {{load}} $load \
    {{tenth}} [expr {0.1 * $vdd}] {{middle}} [expr {0.5 * $vdd}] {{lower}} [expr {0.2 * $vdd}] \
    {{upper}} [expr {0.8 * $vdd}] {{tstep}} [expr {$stop / 8000}] {{stop}} $stop]]
  set hand [measured $folder {toff ton1 ton0 zd0_mark zd1_mark zd0_low zd0_high zd1_low zd1_high
    ze1_middle ze0_middle ze1_low ze1_high ze0_low ze0_high}]
  set ::three_hand [dict create \
    three_state_disable [dict create \
      0 [dict create delay [span $hand zd0_mark toff] slew [span $hand zd0_high zd0_low]] \
      1 [dict create delay [span $hand zd1_mark toff] slew [span $hand zd1_low zd1_high]]] \
    three_state_enable [dict create \
      1 [dict create delay [span $hand ze1_middle ton1] slew [span $hand ze1_high ze1_low]] \
      0 [dict create delay [span $hand ze0_middle ton0] slew [span $hand ze0_low ze0_high]]]]
  within [dict get $::three_project three_state_disable 0 delay] [dict get $::three_hand three_state_disable 0 delay] 0.02 1e-12
} -result agree

proc compare {type data kind} {
  within [dict get $::three_project $type $data $kind] [dict get $::three_hand $type $data $kind] 0.02 1e-12
}

test simulation-7.3 {disable cell_fall (A high) against the same deck} -body {
  compare three_state_disable 1 delay
} -result agree

test simulation-7.4 {disable rise_transition and fall_transition: Z's 20-80 per cent time under the pull} -body {
  list [compare three_state_disable 0 slew] [compare three_state_disable 1 slew]
} -result {agree agree}

test simulation-7.5 {enable cell_rise (A high) and cell_fall (A low) against the same deck} -body {
  list [compare three_state_enable 1 delay] [compare three_state_enable 0 delay]
} -result {agree agree}

test simulation-7.6 {enable rise_transition and fall_transition} -body {
  list [compare three_state_enable 1 slew] [compare three_state_enable 0 slew]
} -result {agree agree}

# about 134 ps against 33 ps for the disable, 110 ps against 163 ps for the enable
test simulation-7.7 {rise and fall delays of each hand arc differ by more than ten tolerances, so a swap fails 7.2 to 7.5} -body {
  lmap type {three_state_disable three_state_enable} {
    set rise [dict get $::three_hand $type [expr {$type eq "three_state_disable" ? 0 : 1}] delay]
    set fall [dict get $::three_hand $type [expr {$type eq "three_state_disable" ? 1 : 0}] delay]
    expr {abs($rise - $fall) > 10 * 0.02 * max($rise, $fall)}
  }
} -result {1 1}

# trapezoid sum of one column from 0 to until, the last interval cut at until
proc trapezoid {rows column until} {
  set sum 0.0
  foreach first [lrange $rows 0 end-1] second [lrange $rows 1 end] {
    set time [lindex $first 0]
    set next_time [lindex $second 0]
    if {$time >= $until} {
      break
    }
    set value [lindex $first $column]
    set next_value [lindex $second $column]
    if {$next_time > $until} {
      set next_value [expr {$value + ($next_value - $value) * ($until - $time) / ($next_time - $time)}]
      set next_time $until
    }
    set sum [expr {$sum + 0.5 * ($next_time - $time) * ($value + $next_value)}]
  }
  return $sum
}

test simulation-8.1 {Z capacitance with TE_B high against a trapezoid sum of the Z source current} -body {
  set slew [lindex $slews 0]
  set settle 3e-11
  set project [::gorse::char::output_capacitance $context Z $slew $settle]

  set vdd [dict get $context vdd]
  set start [expr {0.5 * $settle}]
  set ramp [expr {$slew / 0.6}]
  set stop [expr {$start + $ramp + 10 * $settle}]
  set folder [hand_run z_charge hand_z_charge.sp [list {*}[hand_fields $context] \
    {{start}} $start {{end}} [expr {$start + $ramp}] {{step}} [expr {$stop / 4000}] {{stop}} $stop {{data}} current.txt]]
  set rows {}
  foreach line [split [string trim [::gorse::char::read_text [file join $folder current.txt]]] \n] {
    lappend rows [regexp -all -inline {\S+} $line]
  }
  if {[llength $rows] < 2000} {
    error "hand run wrote [llength $rows] samples"
  }
  set until [expr {0.999 * $stop}]
  set found {}
  foreach column {1 2 3 4} {
    set standing [lindex $rows end $column]
    lappend found [expr {abs($standing * $until - [trapezoid $rows $column $until]) / $vdd}]
  }
  lassign $found low_rise high_rise low_fall high_fall
  list [within [dict get $project rise] [expr {($low_rise + $high_rise) / 2}] 0.02 0] \
    [within [dict get $project fall] [expr {($low_fall + $high_fall) / 2}] 0.02 0]
} -result {agree agree}

proc hand_rows {path} {
  set rows {}
  foreach line [split [string trim [::gorse::char::read_text $path]] \n] {
    lappend rows [regexp -all -inline {\S+} $line]
  }
  if {[llength $rows] < 2000} {
    error "hand run wrote [llength $rows] samples to $path"
  }
  return $rows
}

# energy from VPWR and VPB less the standing power before and after the input's middle,
# from samples of time, i(vvpwr), i(vvpb) and v(z)
proc supply_energy {rows vdd stop tin} {
  set until [expr {0.999 * $stop}]
  set charge [expr {[trapezoid $rows 1 $until] + [trapezoid $rows 2 $until]}]
  set before [expr {-$vdd * ([lindex $rows 0 1] + [lindex $rows 0 2])}]
  set after [expr {-$vdd * ([lindex $rows end 1] + [lindex $rows end 2])}]
  expr {-$vdd * $charge - $before * $tin - $after * ($until - $tin)}
}

# The capacitance session runs on a 2 by 2 grid to keep it short. Its smallest slew and load
# are those of the real grid, and every point is simulated on its own, so that entry is unchanged.
test simulation-8.2 {rise_power of the TE_B group of Z when A, the enable to 1, against a trapezoid sum of the hand deck's supply currents} -body {
  set slew [lindex $slews 0]
  set load [lindex $loads 0]
  set point_axes [list [list $slew] [list $load]]
  set small [dict replace $context grid {slew {0.01 0.02} load {0.0005 0.001} points {2 2}}]
  set disable_energy [dict get [::gorse::char::capacitances $small $::pilot] disable_energy]
  set results [::gorse::char::sweep $context $::pilot \
    [lmap data {0 1} {list [job_of three_state_enable $data] $slew $load}]]
  set axes [dict create {Z 1 rise} $point_axes {Z 1 fall} $point_axes]
  set cell [::gorse::char::cell_group $context $axes [::gorse::char::worst_index $results] $results {} {{{A 0 TE_B 0} 0}} {} $point_axes $disable_energy]
  foreach power [::gorse::liberty::children_of [::gorse::liberty::child $cell pin Z] internal_power] {
    if {[::gorse::liberty::attr $power related_pin] eq {"TE_B"} && [::gorse::liberty::attr $power when] eq {"A"}} {
      set ::enable_project [dict create rise [values_of $power rise_power] fall [values_of $power fall_power]]
    }
  }

  # the enable's window comes from the sweep, the disable's from the pilot as capacitances sets it
  set vdd [dict get $context vdd]
  set ramp [expr {$slew / 0.6}]
  set on_start [dict get [lindex $results 1] t0]
  set on_stop [dict get [lindex $results 1] window]
  set settle 0
  foreach result $::pilot {
    if {[dict get $result load] == $load} {
      set settle [expr {max($settle, abs([dict get $result delay]) + [dict get $result slew])}]
    }
  }
  set off_start [expr {0.5 * $settle}]
  set off_stop [expr {$off_start + $ramp + 10 * $settle}]
  lassign [dict get [lindex $results 1] held Z] level close release
  set fast [expr {[lindex $slews 0] / 0.6}]
  set folder [hand_run enable_energy hand_enable_energy.sp [list {*}[hand_fields $context] {{load}} $load \
    {{on_start}} $on_start {{on_end}} [expr {$on_start + $ramp}] {{close}} $close {{closed}} [expr {$close + $fast}] \
    {{release}} $release {{open}} [expr {$release + $fast}] {{on_step}} [expr {$on_stop / 8000}] \
    {{on_stop}} $on_stop {{on_data}} on.txt \
    {{off_start}} $off_start {{off_end}} [expr {$off_start + $ramp}] {{off_step}} [expr {$off_stop / 4000}] \
    {{off_stop}} $off_stop {{off_data}} off.txt]]

  set on [hand_rows [file join $folder on.txt]]
  set off [hand_rows [file join $folder off.txt]]
  set held_level ""
  foreach row $on {
    if {[lindex $row 0] <= $on_start} {
      set held_level [lindex $row 3]
    }
  }
  if {$held_level eq "" || $held_level > 0.01 * $vdd || [lindex $on end 3] < 0.98 * $vdd} {
    error "the enable took Z from $held_level V to [lindex $on end 3] V"
  }
  if {[lindex $off 0 3] < 0.99 * $vdd || [lindex $off end 3] < 0.98 * $vdd} {
    error "the disable took Z from [lindex $off 0 3] V to [lindex $off end 3] V"
  }
  set unit [dict get $context units energy]
  set ::enable_hand [dict create \
    rise [expr {([supply_energy $on $vdd $on_stop [expr {$on_start + 0.5 * $ramp}]] - $load * $vdd * $vdd) / $unit}] \
    fall [expr {[supply_energy $off $vdd $off_stop [expr {$off_start + 0.5 * $ramp}]] / $unit}]]
  within [dict get $::enable_project rise] [dict get $::enable_hand rise] 0.02 0
} -result agree

test simulation-8.3 {fall_power of the same group, the disable with no pull, against the same hand deck} -body {
  within [dict get $::enable_project fall] [dict get $::enable_hand fall] 0.02 0
} -result agree

# about 40 fJ for the enable against -11 fJ for the disable
test simulation-8.4 {the two hand entries differ by more than ten tolerances, so a swap fails 8.2 and 8.3} -body {
  set rise [dict get $::enable_hand rise]
  set fall [dict get $::enable_hand fall]
  expr {abs($rise - $fall) > 10 * 0.02 * max(abs($rise), abs($fall))}
} -result 1

# faulty cells

proc rewired {text} {
  set lines {}
  set count 0
  foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    if {[string match X* [lindex $words 0]]} {
      if {[lindex $words 2] eq "TE_B" && "a_320_309_h" in [lrange $words 1 3]} {
        lset words 2 VGND
        set line [join $words " "]
        incr count
      } elseif {[lindex $words 2] eq "a_214_47_h"} {
        lset words 2 VPWR
        set line [join $words " "]
        incr count
      }
    }
    lappend lines $line
  }
  if {$count != 8} {
    error "rewired $count gates of ebufn_4, not the four headers and four footers"
  }
  return [join $lines \n]
}

# the headers under TE_B tied on, the footers under a_214_47_h tied on
test damaged-9.1 {an ebufn_4 whose TE_B never turns the driver off fails its grid search} -body {
  set name sky130_fd_sc_hd__ebufn_4
  set text [rewired [::gorse::char::netlist_copy sky130A sky130_fd_sc_hd $name]]
  set build [more_build [file join $scratch damaged] [list $name $text]]
  ::gorse::char::search ebufn_4 tt_025C_1v80 ebufn_4 -build $build
} -returnCodes error -match glob -result {sky130_fd_sc_hd__ebufn_4 at tt_025C_1v80: TE_B never turns Z off;*}

proc with_attribute {build name value} {
  set path [file join $build kit sky130_fd_sc_hd__ebufn_4.tcl]
  set cell [string trim [::gorse::char::read_text $path]]
  set pin [::gorse::liberty::set_attr [::gorse::liberty::child $cell pin Z] $name "\"$value\""]
  ::gorse::char::write_tcl $path [::gorse::liberty::replace_child $cell pin Z $pin]
  return $build
}

test function-9.2 {a function the arc enumerator cannot parse fails the grid search and is named} -body {
  set build [with_attribute [more_build [file join $scratch garbled_function]] function (A&)]
  ::gorse::char::search ebufn_4 tt_025C_1v80 ebufn_4 -build $build
} -returnCodes error -match glob -result {*function "(A&)"*}

test function-9.3 {a garbled three_state fails the grid search and is named} -body {
  set build [with_attribute [more_build [file join $scratch garbled_three_state]] three_state (TE_B]
  ::gorse::char::search ebufn_4 tt_025C_1v80 ebufn_4 -build $build
} -returnCodes error -match glob -result {*three_state function "(TE_B"*}

file delete -force -- $scratch
cleanupTests
