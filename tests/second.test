package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

package require gorse::scale
set cases [file join $root tests cases]
source [file join $cases char small_build.tcl]
source [file join $cases char stack_build.tcl]
set scratch [file join [temporaryDirectory] second]
file delete -force -- $scratch
file mkdir $scratch
set ::gorse::char::quiet 1

source [file join $cases stage two_node.tcl]

# axes

test second-1.1 {two-node axes at 1.8 V: 50 mV on every axis, a third of the supply past each rail, halved at fineness 2} -body {
  lassign [::gorse::scale::volume_axes 1.8] inputs outputs nodes
  lassign [::gorse::scale::volume_axes 1.8 2] fine_inputs fine_outputs fine_nodes
  list [llength $inputs] [llength $outputs] [llength $nodes] [format %.4f [expr {[lindex $nodes 1] - [lindex $nodes 0]}]] \
    [format %.4f [lindex $nodes 0]] [format %.4f [lindex $nodes end]] [expr {$nodes eq $outputs}] \
    [llength $fine_inputs] [llength $fine_outputs] [llength $fine_nodes]
} -result {37 61 61 0.0500 -0.5999 2.3999 1 73 121 121}

test second-1.2 {two-node axes keep their counts as the supply scales} -body {
  lassign [::gorse::scale::volume_axes 0.9] inputs outputs nodes
  list [llength $inputs] [llength $nodes] [format %.5f [expr {[lindex $nodes 1] - [lindex $nodes 0]}]] \
    [format %.6g [lindex $inputs end]]
} -result {37 61 0.02500 0.9}

# lookup, text and files of a two-node surface

# currents 1 to 15 uA at the corners of a 3 by 3 by 2 grid, all apart: c(i, j, k) = 1 + i + 3 j + 7.5 k uA,
# plus 0.25 uA at i = j = 2 so that the grid is not linear
proc grid_volume {} {
  set currents {}
  foreach k {0 1} {
    foreach i {0 1 2} {
      foreach j {0 1 2} {
        lappend currents [expr {(1 + $i + 3 * $j + 7.5 * $k + ($i == 2 && $j == 2 ? 0.25 : 0)) * 1e-6}]
      }
    }
  }
  dict create inputs {0.0 0.9 1.8} outputs {-0.6 0.9 2.4} nodes {-0.6 2.4} currents $currents \
    node_currents [lmap value $currents {expr {-$value}}]
}

test second-1.3 {two-node current off the grid in the last interval of all three axes, by hand} -body {
  # vin 1.5 V (x = 2/3), vout 1.4 V (y = 1/3), vnode 1.8 V (z = 0.8) in the cell from (0.9, 0.9, -0.6); the
  # linear part gives 12.6667 uA there and the bump 0.25 (2/3) (1/3)
  set hand 0.0
  foreach i {1 2} wx {0.33333333333333 0.66666666666667} {
    foreach j {1 2} wy {0.66666666666667 0.33333333333333} {
      foreach k {0 1} wz {0.2 0.8} {
        set hand [expr {$hand + $wx * $wy * $wz * (1 + $i + 3 * $j + 7.5 * $k + ($i == 2 && $j == 2 ? 0.25 : 0))}]
      }
    }
  }
  set surface [grid_volume]
  list [format %.5f $hand] [near [expr {1e6 * [::gorse::scale::volume_current $surface 1.5 1.4 1.8]}] $hand 1e-9] \
    [near [expr {-1e6 * [::gorse::scale::volume_current $surface 1.5 1.4 1.8 node]}] $hand 1e-9]
} -result {12.72222 1 1}

test second-1.4 {two-node current at a grid point, and held at the edge beyond the axes} -body {
  set surface [grid_volume]
  list [format %.3f [expr {1e6 * [::gorse::scale::volume_current $surface 0.9 2.4 -0.6]}]] \
    [format %.3f [expr {1e6 * [::gorse::scale::volume_current $surface 1.8 2.4 2.4]}]]
} -result {8.000 16.750}

test second-1.5 {table3D text: x the input, y the output, one table of output rows for each node voltage} -body {
  set surface [grid_volume]
  expr {[::gorse::scale::volume_text [dict get $surface inputs] [dict get $surface outputs] [dict get $surface nodes] \
    [dict get $surface currents] "a grid case, written by volume_text for tests/second.test"] eq [::gorse::char::read_text [case volume_grid.table]]}
} -result 1

test second-1.6 {ngspice's table3D reads the kept grid case as volume_current does} -body {
  set deck [string map [list @table [case volume_grid.table]] {table3D layout of the grid case
vin in 0 dc 1.5
vout out 0 dc 1.4
vnode node 0 dc 1.8
agrid in out node %id(0 sense) grid
.model grid table3d (offset=0 gain=1 order=2 file="@table")
rsense sense 0 1e6
.control
op
let value = v(sense)
echo point 1 value=$&value
quit
.endc
.end
}]
  set folder [lindex [::gorse::char::run_decks [list $deck] -root [file join $::scratch runs]] 0]
  set value [dict get [lindex [::gorse::char::read_points [file join $folder ngspice.log] 1 value] 0] value]
  list [format %.4f $value] [near $value [expr {1e6 * [::gorse::scale::volume_current [grid_volume] 1.5 1.4 1.8]}] 1e-5]
} -result {12.7222 1}

test second-1.7 {a two-node surface's rows give the output's and the node's currents in order} -body {
  ::gorse::scale::read_volume [case volume_good.txt] 4 deck.sp
} -result {{0.00024 0.00011 -3e-5 1.2e-5} {-1e-6 -2e-6 3e-6 4.5e-6}}

test second-1.8 {a two-node surface never written fails naming the deck} -body {
  failure {::gorse::scale::read_volume [case absent.txt] 4 deck.sp}
} -result [list 1 {GORSE STAGE} "the two-node surface of deck.sp was never written ([case absent.txt] is missing)"]

test second-1.9 {a garbled or non-finite current in a two-node surface fails naming the line} -body {
  list [failure {::gorse::scale::read_volume [case volume_garbled.txt] 4 deck.sp}] \
    [failure {::gorse::scale::read_volume [case volume_nan.txt] 4 deck.sp}]
} -result [list [list 1 {GORSE STAGE} "the two-node surface of deck.sp: [case volume_garbled.txt] line 3 holds\
  ' 2.40000000e+00 -3.0000000Oe-05  3.00000000e-06 ', not a voltage and two finite currents"] \
  [list 1 {GORSE STAGE} "the two-node surface of deck.sp: [case volume_nan.txt] line 2 holds\
  ' 9.00000000e-01  1.10000000e-04 nan ', not a voltage and two finite currents"]]

test second-1.10 {a two-node surface one point short or long fails} -body {
  list [failure {::gorse::scale::read_volume [case volume_good.txt] 5 deck.sp}] \
    [failure {::gorse::scale::read_volume [case volume_good.txt] 3 deck.sp}]
} -result [list [list 1 {GORSE STAGE} "the two-node surface of deck.sp: [case volume_good.txt] holds 4 points, not 5"] \
  [list 1 {GORSE STAGE} "the two-node surface of deck.sp: [case volume_good.txt] holds 4 points, not 3"]]

# the fit step in three capacitances

set search {low 1e-18 high 1e-12 coupling_low 1e-18 coupling_high 1e-13}

test second-2.1 {solve_linear on a 3 by 3 system by hand, and a singular one fails} -body {
  # 2x + y = 5, x + 3y + z = 9.75, y + 4z = 11: x 1.5, y 2, z 2.25
  list [lmap value [::gorse::scale::solve_linear {{2 1 0} {1 3 1} {0 1 4}} {5 9.75 11}] {format %.4f $value}] \
    [catch {::gorse::scale::solve_linear {{1 2 3} {2 4 6} {0 1 1}} {1 2 3}} message] $message
} -result {{1.5000 2.0000 2.2500} 1 {a singular system of 3 equations}}

test second-2.2 {an undamped step on independent residuals lands each capacitance on its own zero} -body {
  # residuals linear in each capacitance alone, zero at 2, 1 and 0.5 fF
  set values {1e-15 1e-15 1e-15}
  set slopes {{1e15 0 0} {0 1e15 0} {0 0 1e15}}
  set residual {-1.0 0.0 0.5}
  lmap value [::gorse::scale::fit_step_node $values $residual $slopes 0.0 $search] {format %.4g $value}
} -result {2e-15 1e-15 5e-16}

test second-2.3 {a node capacitance step past its floor stops there, and C and Cc take their best step with it held} -body {
  # rows 1e15 (dC + dCn) + 1 and 1e15 dC - 1 want dC 1 fF and dCn -2 fF; with Cn at its floor, dC is half of
  # 0.999 fF
  set slopes {{1e15 1e15} {0 0} {1e15 0}}
  set residual {1.0 -1.0}
  lmap value [::gorse::scale::fit_step_node {2e-15 1e-15 1e-15} $residual $slopes 0.0 $search] {format %.5g $value}
} -result {2.4995e-15 1e-15 1e-18}

test second-2.4 {C may at most halve, while the node capacitance takes a step past half its value whole} -body {
  set diagonal {{1e15 0 0} {0 1e15 0} {0 0 1e15}}
  list [lmap value [::gorse::scale::fit_step_node {4e-15 1e-15 2e-15} {3.0 0.0 0.0} $diagonal 0.0 $search] {format %.4g $value}] \
    [lmap value [::gorse::scale::fit_step_node {4e-15 1e-15 2e-15} {0.0 0.0 1.5} $diagonal 0.0 $search] {format %.4g $value}]
} -result {{2e-15 1e-15 2e-15} {4e-15 1e-15 5e-16}}

# the hand case: table3D currents into two capacitors

# output current: while the input is low the output is held at the supply through 1 kohm and the node at
# the output through 1 kohm; once the input is past 20 mV the output sinks I1 of 100 uA and the node I2 of
# 50 uA
proc constant_volume {} {
  set inputs {0.0 0.02 0.9 1.8}
  set outputs {-0.6 0.0 0.9 1.8 2.4}
  set nodes $outputs
  set currents {}
  set node_currents {}
  foreach vnode $nodes {
    foreach vin $inputs {
      foreach vout $outputs {
        lappend currents [expr {$vin == 0 ? 1e-3 * (1.8 - $vout) : -1e-4}]
        lappend node_currents [expr {$vin == 0 ? 1e-3 * ($vout - $vnode) : -5e-5}]
      }
    }
  }
  dict create inputs $inputs outputs $outputs nodes $nodes currents $currents node_currents $node_currents
}

test second-3.1 {the constant-current pair is kept as volume_text writes it} -body {
  set volume [constant_volume]
  list [expr {[::gorse::scale::volume_text {0.0 0.02 0.9 1.8} {-0.6 0.0 0.9 1.8 2.4} {-0.6 0.0 0.9 1.8 2.4} \
    [dict get $volume currents] "the output of a constant-current pair, written by volume_text for tests/second.test"] eq [::gorse::char::read_text [case constant_pair.table]]}] \
    [expr {[::gorse::scale::volume_text {0.0 0.02 0.9 1.8} {-0.6 0.0 0.9 1.8 2.4} {-0.6 0.0 0.9 1.8 2.4} \
    [dict get $volume node_currents] "the node of a constant-current pair, written by volume_text for tests/second.test"] eq [::gorse::char::read_text [case constant_pair.node.table]]}]
} -result {1 1}

test second-3.2 {two constant currents: the output's transition is (C + load) dV / I1, and the node falls I2 / Cn as fast} -body {
  # inv_1's A rise to Y fall with a made-up second node; C 1 fF, load 5 fF and Cn 4 fF, so that at the output's
  # 50 per cent crossing the node has fallen 0.9 V (I2 / Cn) / (I1 / (C + load)) = 0.675 V, to 1.125 V
  set context [context_of inv_1]
  set job [lindex [::gorse::char::arc_jobs $context] 0]
  dict set job switching {}
  set stage [dict merge [::gorse::scale::output_stage $job] {series made_up}]
  set stage [::gorse::scale::with_second_node $stage]
  dict set job chain [list $stage]
  set surface [dict merge [constant_volume] [dict create path [case constant_pair.table] \
    node_path [case constant_pair.node.table] digest hand second made_up deck hand]]
  set thresholds [dict get $context thresholds]
  set point [dict create job 0 slew 1e-12 load 5e-15 caps [list [list 1e-15 1e-18 4e-15]] settle 2e-10 step 1e-13]
  set result [lindex [::gorse::scale::run_stage $context [dict create [dict get $stage id] $surface] [list $job] \
    [list $point]] 0]
  set share [expr {[dict get $thresholds upper_fall] - [dict get $thresholds lower_fall]}]
  set hand [expr {6e-15 * $share * 1.8 / 1e-4 / [dict get $thresholds derate]}]
  puts "second-3.2: transition [ps [dict get $result slew]] ps, by hand [ps $hand] ps; node at the crossing\
    [format %.4f [dict get $result series]] V, by hand 1.125 V"
  list [ps $hand] [expr {abs([dict get $result slew] / $hand - 1) < 0.01}] \
    [expr {abs([dict get $result series] - 1.125) < 0.01}]
} -result {64.800 1 1}

# sign checks

test second-4.1 {a node surface that drives the node away from a falling output fails, naming the node} -body {
  set context [context_of inv_1]
  set job [lindex [::gorse::char::arc_jobs $context] 0]
  set stage [::gorse::scale::with_second_node [dict merge [::gorse::scale::output_stage $job] {series made_up}]]
  set surface [dict merge [constant_volume] {deck hand.sp second made_up}]
  dict set surface node_currents [lmap value [dict get $surface node_currents] {expr {-$value}}]
  failure {::gorse::scale::check_stage_sign $context $surface $stage [::gorse::scale::arc_name $context $job]}
} -result {1 {GORSE STAGE} {sky130_fd_sc_hd__inv_1 A rise to Y fall: the node surface of hand.sp gives 5e-05 A into the second node made_up at 1.35 V with the output at half the supply after the input's edge, the wrong sign for a node that follows a fall output}}

test second-4.2 {the constant-current pair passes the sign check} -body {
  set context [context_of inv_1]
  set job [lindex [::gorse::char::arc_jobs $context] 0]
  set stage [::gorse::scale::with_second_node [dict merge [::gorse::scale::output_stage $job] {series made_up}]]
  ::gorse::scale::check_stage_sign $context [dict merge [constant_volume] {deck hand.sp second made_up}] $stage \
    [::gorse::scale::arc_name $context $job]
} -result {}

test second-4.3 {the node's start is where its current crosses zero before the edge, or the output's level} -body {
  set context [context_of inv_1]
  set job [lindex [::gorse::char::arc_jobs $context] 0]
  set stage [::gorse::scale::output_stage $job]
  set crossing [dict create inputs {0.0 1.8} outputs {-0.6 2.4} nodes {-0.6 0.4 2.4} \
    currents [lrepeat 12 0.0] node_currents {2e-6 2e-6 2e-6 2e-6 1e-6 1e-6 1e-6 1e-6 -3e-6 -3e-6 -3e-6 -3e-6}]
  set none [dict replace $crossing node_currents [lrepeat 12 1e-6]]
  list [format %.4f [::gorse::scale::series_start $crossing $stage 1.8]] [::gorse::scale::series_start $none $stage 1.8]
} -result {0.9000 1.8}

# choosing the arcs that take a second node

proc summary {pin one two} {
  dict create output Y group 0 pin $pin edge fall out_edge rise state {B 0} \
    stages [list [dict create node Y series a_1]] misfits [dict create one $one two $two]
}

test second-5.1 {an arc takes its second node only past the bound and where the misfit falls by more than the margin} -body {
  # margin 0.1: 1.20 to 1.09 is just past it, 1.20 to 1.11 just short; a one-node misfit of 1.01 is just
  # past the bound of 1, 0.99 just short; a refused two-node model is never taken
  lassign [::gorse::scale::second_node_choice [dict create nor3_1 [list \
    [summary A {delay 0.5 slew -1.20} {delay 1.09 slew 0.2}] \
    [summary B {delay 1.20 slew 0.1} {delay -0.3 slew 1.11}] \
    [summary C {delay 1.01 slew 0.1} {delay 0.5 slew 0.5}] \
    [summary S {delay 0.99 slew 0.1} {delay 0.5 slew 0.5}] \
    [summary D {delay 2.0 slew 2.0} none]]]] choice rows
  list $choice [lmap row $rows {lindex $row end}]
} -result {{nor3_1 {{Y 0 A fall {B 0}} {Y 0 C fall {B 0}}}} {1 0 1 0 0}}

test second-5.2 {the worst misfit is the larger in size of delay and transition, in either order} -body {
  list [::gorse::scale::worst_misfit {delay -1.5 slew 0.5}] [::gorse::scale::worst_misfit {delay 0.5 slew -1.5}] \
    [::gorse::scale::worst_misfit none]
} -result {1.5 1.5 Inf}

test second-5.3 {a listed arc that is no arc of the cell, or whose chain has no series node, fails} -body {
  set context [context_of nor3_1]
  set records [lmap job [::gorse::char::arc_jobs $context] {
    set stage [dict merge [::gorse::scale::output_stage $job] [dict create series ""]]
    dict create job [dict set job chain [list $stage]]
  }]
  list [catch {::gorse::scale::with_second $context $records {{Y 0 A fall {B 1 C 0}}}} message] $message \
    [catch {::gorse::scale::with_second $context $records {{Y 0 A fall {B 0 C 0}}}} message] $message
} -result {1 {config/stage.tcl gives a second node to sky130_fd_sc_hd__nor3_1 {Y 0 A fall {B 1 C 0}}, which is no arc of the cell} 1 {config/stage.tcl gives a second node to sky130_fd_sc_hd__nor3_1 A fall to Y rise with B=0, C=0, whose chain (Y) carries no series node}}

# bad input of the two-node sweep

test second-6.1 {a second node missing from the netlist fails the sweep, naming the cell, arc and node} -body {
  set context [context_of nor3_1]
  set job [job_of nor3_1 A fall {B 0 C 0}]
  set stage [dict merge [::gorse::scale::output_stage $job] [dict create series a_999_297_h \
    arc [::gorse::scale::arc_name $context $job]]]
  failure {::gorse::scale::sweep_stages $context [list [::gorse::scale::with_second_node $stage]] \
    [file join $::scratch missing]}
} -result {1 {GORSE STAGE} {sky130_fd_sc_hd__nor3_1 A fall to Y rise with B=0, C=0: the forced copy of sky130_fd_sc_hd__nor3_1 cannot expose the inner node a_999_297_h, which no device of its subcircuit connects}}

test second-6.2 {two-node surfaces on other axes at the target fail, naming the arc and node} -body {
  set context [context_of nor3_1]
  set target [dict merge $context {corner tt_100C_1v80}]
  set arc [::gorse::scale::arc_name $context [job_of nor3_1 A fall {B 0 C 0}]]
  lassign [::gorse::scale::volume_axes 1.8] inputs outputs nodes
  set surface [dict create inputs $inputs outputs $outputs nodes $nodes second a_109_297_h]
  lassign [::gorse::scale::volume_axes 1.8 2] - - fine
  list [::gorse::scale::check_volume_axes $context $target $surface $surface $arc] \
    [failure {::gorse::scale::check_volume_axes $context $target $surface [dict replace $surface nodes $fine] $arc}] \
    [failure {::gorse::scale::check_volume_axes $context $target $surface \
      [dict replace $surface inputs [lreplace $inputs end end 1.75]] $arc}]
} -result {{} {1 {GORSE STAGE} {sky130_fd_sc_hd__nor3_1 A fall to Y rise with B=0, C=0: the nodes of the two-node surfaces of its second node a_109_297_h differ between tt_025C_1v80 (61 from -0.5999 to 2.4 V) and tt_100C_1v80 (121 from -0.5999 to 2.4 V)}} {1 {GORSE STAGE} {sky130_fd_sc_hd__nor3_1 A fall to Y rise with B=0, C=0: the inputs of the two-node surfaces of its second node a_109_297_h differ between tt_025C_1v80 (37 from 0 to 1.8 V) and tt_100C_1v80 (37 from 0 to 1.75 V)}}}

test second-7.1 {nor3_1 A falling to Y rising: the two-node model within the bound of a direct run, its node within 5 per cent of the supply} -body {
  set ::nor3_check [two_node_check nor3_1 A fall {B 0 C 0}]
  check_text second-7.1 $::nor3_check
  check_result $::nor3_check
} -result {1 1}

test second-7.2 {a node step of 25 mV moves nor3_1's model at that point by less than a tenth of the bound} -body {
  set context [context_of nor3_1]
  set job [dict get $::nor3_check job]
  set fine [::gorse::scale::sweep_stages $context [dict get $job chain] [file join $::scratch fine] 2]
  set model [lindex [::gorse::scale::run_stage $context $fine [list $job] [list [dict get $::nor3_check point]]] 0]
  set moved {}
  foreach kind {delay slew} {
    set units [::gorse::scale::bound_units [dict get $model $kind] [dict get $::nor3_check model $kind]]
    puts "second-7.2: $kind [ps [dict get $::nor3_check model $kind]] ps at 50 mV, [ps [dict get $model $kind]] ps at\
      25 mV, [format %+.4f $units] bound"
    if {abs($units) >= 0.1} {
      lappend moved $kind
    }
  }
  set moved
} -result {}

cleanupTests
