package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

package require gorse::scale
set cases [file join $root tests cases]
source [file join $cases char more_build.tcl]
set scratch [file join $root build tests chain]
file delete -force -- $scratch
file mkdir $scratch
set ::gorse::char::quiet 1

set build [more_build [file join $scratch build]]

proc context_of {cell} {
  set context [::gorse::char::context $cell tt_025C_1v80 -build $::build]
  dict set context runs [file join $::scratch runs]
  return $context
}

proc devices_of {context} {
  ::gorse::char::subckt_devices [::gorse::char::read_text [dict get $context netlist]]
}

proc job_of {context pin edge state {output ""}} {
  foreach job [::gorse::char::arc_jobs $context] {
    if {[dict get $job pin] eq $pin && [dict get $job edge] eq $edge && [dict get $job state] eq $state
        && $output in [list "" [dict get $job output]]} {
      return $job
    }
  }
  error "no job $pin $edge $state"
}

# a reference entry whose inner node moved from start to end and crossed at its time
proc entry_of {delay crossed} {
  set entry [dict create delay $delay switching [dict keys $crossed] input_slew 1e-10 load 5e-15]
  dict for {node levels} $crossed {
    lassign $levels time start end
    dict set entry ${node}_delay $time
    dict set entry ${node}_slew 3e-11
    dict set entry ${node}_start $start
    dict set entry ${node}_end $end
  }
  return $entry
}

proc stages_of {chain} {
  lmap stage $chain {list [dict get $stage input] [dict get $stage in_edge] [dict get $stage output] \
    [dict get $stage out_edge] [dict get $stage held]}
}

proc failure {script} {
  set code [catch {uplevel 1 $script} message options]
  list $code [dict get $options -errorcode] $message
}

set buf [context_of buf_8]
set ebufn [context_of ebufn_4]
set buf_rise [job_of $buf A rise {}]
set buf_chain [::gorse::scale::model_chain $buf [devices_of $buf] $buf_rise \
  [entry_of 4.3e-11 {a_27_47_h {2.3e-11 1.8 0.0}}]]

# chains

test chain-1.1 {buf_8 A rise: a falling a_27_47_h, then X rising, whose surface no pin moves} -body {
  stages_of $buf_chain
} -result {{A rise a_27_47_h fall {}} {a_27_47_h fall X rise {}}}

test chain-1.2 {a one-stage chain has the surface of the single-stage model, a later stage its forced input's} -body {
  set job [job_of $ebufn TE_B fall {A 1}]
  set single [::gorse::scale::model_chain $ebufn [devices_of $ebufn] $job [entry_of 9e-11 {a_214_47_h {3e-11 0.0 1.8}}]]
  list [dict get [lindex $single 0] id] [dict get [::gorse::scale::output_stage $job] id] \
    [lmap stage $buf_chain {dict get $stage id}]
} -result {Z.TE_B.A-1 Z.TE_B.A-1 {a_27_47_h.A X.a_27_47_h}}

test chain-1.6 {a chain that no switching node can trigger fails, naming the arc} -body {
  failure {::gorse::scale::model_chain $buf [devices_of $buf] $buf_rise [dict create delay 4e-11 switching {}]}
} -result {1 {GORSE STAGE} {sky130_fd_sc_hd__buf_8 A rise to X rise: no signal from A among the switching nodes gates the pull-up of X}}

test chain-1.3 {ebufn_4 enables: Z falls through a rising a_214_47_h, whose stage keeps every pin since a_27_47_h gates Z; Z rises on TE_B itself} -body {
  set low [job_of $ebufn TE_B fall {A 0}]
  set high [job_of $ebufn TE_B fall {A 1}]
  list [stages_of [::gorse::scale::model_chain $ebufn [devices_of $ebufn] $low \
    [entry_of 9e-11 {a_214_47_h {3e-11 0.0 1.8}}]]] \
    [stages_of [::gorse::scale::model_chain $ebufn [devices_of $ebufn] $high \
    [entry_of 9e-11 {a_214_47_h {3e-11 0.0 1.8}}]]]
} -result {{{TE_B fall a_214_47_h rise {}} {a_214_47_h rise Z fall {A 0 TE_B 0}}} {{TE_B fall Z rise {A 1}}}}

test chain-1.4 {ebufn_4 disables: the pull-down turns off through a falling a_214_47_h, the pull-up on TE_B} -body {
  set low [job_of $ebufn TE_B rise {A 0}]
  set high [job_of $ebufn TE_B rise {A 1}]
  list [stages_of [::gorse::scale::model_chain $ebufn [devices_of $ebufn] $low \
    [entry_of 9e-10 {a_214_47_h {3e-11 1.8 0.0}}]]] \
    [stages_of [::gorse::scale::model_chain $ebufn [devices_of $ebufn] $high \
    [entry_of 9e-10 {a_214_47_h {3e-11 1.8 0.0}}]]]
} -result {{{TE_B rise a_214_47_h fall {}} {a_214_47_h fall Z rise {A 0 TE_B 1}}} {{TE_B rise Z fall {A 1}}}}

test chain-1.5 {without off, the disable's own network gives no stage through a_214_47_h} -body {
  lindex [::gorse::model::stage_chain [devices_of $ebufn] TE_B rise Z rise 9e-10 {a_214_47_h {time 3e-11 edge fall}}] 0
} -result {}

test chain-1.7 {held pins: the SUM inverter keeps none, SUM's own stage from a_76_199_h keeps A, B and CIN} -body {
  set devices [::gorse::char::subckt_devices [::gorse::char::netlist_copy sky130A sky130_fd_sc_hd sky130_fd_sc_hd__fa_1]]
  list [::gorse::scale::held_pins $devices SUM a_995_47_h {B 0 CIN 1 A 1}] \
    [::gorse::scale::held_pins $devices a_995_47_h a_76_199_h {B 0 CIN 1 A 1}] \
    [::gorse::scale::held_pins $devices a_76_199_h A {B 0 CIN 1}]
} -result {{} {B 0 CIN 1 A 1} {B 0 CIN 1}}

test chain-1.8 {held pins: a stage gated by an inner node that is not its input keeps every pin} -body {
  set devices [::gorse::char::subckt_devices [::gorse::char::netlist_copy sky130A sky130_fd_sc_hd sky130_fd_sc_hd__fa_1]]
  ::gorse::scale::held_pins $devices a_995_47_h A {B 0 CIN 0}
} -result {B 0 CIN 0}

test chain-1.9 {held pins: a2bb2o_1's a_226_47_h keeps A2_N and drops B1 and B2} -body {
  set devices [::gorse::char::subckt_devices [::gorse::char::netlist_copy sky130A sky130_fd_sc_hd sky130_fd_sc_hd__a2bb2o_1]]
  ::gorse::scale::held_pins $devices a_226_47_h A1_N {A2_N 0 B1 1 B2 0}
} -result {A2_N 0}

# forced copy

test chain-2.1 {the forced copy exposes the inner node as its subcircuit's last port} -body {
  set text [::gorse::scale::forced_netlist [::gorse::char::read_text [dict get $buf netlist]] sky130_fd_sc_hd__buf_8 \
    {a_27_47_h {buf_8 A rise}}]
  lsearch -inline -regexp [split $text \n] {^\.subckt}
} -result {.subckt sky130_fd_sc_hd__buf_8_forced A VGND VNB VPB VPWR X a_27_47_h}

test chain-2.2 {a node that no device connects is refused, naming the cell, arc and node} -body {
  failure {::gorse::scale::forced_netlist [::gorse::char::read_text [dict get $buf netlist]] sky130_fd_sc_hd__buf_8 \
    {a_27_47_h {sky130_fd_sc_hd__buf_8 A rise to X rise} a_27_48_h {sky130_fd_sc_hd__buf_8 A rise to X rise}}}
} -result {1 {GORSE STAGE} {sky130_fd_sc_hd__buf_8 A rise to X rise: the forced copy of sky130_fd_sc_hd__buf_8 cannot expose the inner node a_27_48_h, which no device of its subcircuit connects}}

test chain-2.3 {a port is refused as an inner node} -body {
  list [catch {::gorse::scale::forced_netlist [::gorse::char::read_text [dict get $buf netlist]] sky130_fd_sc_hd__buf_8 \
    {X {buf_8 A rise}}} message] $message
} -result {1 {buf_8 A rise: X is already a port of sky130_fd_sc_hd__buf_8, not an inner node to force}}

# the original and the forced copy side by side at A = 0.8 V, where both inverters conduct; the forced
# node is set to the original's own voltage, so its source must carry no current and X must not move
test chain-2.4 {the forced copy agrees with the original at a DC point where its source carries no current} -body {
  set path [file join $scratch forced.spice]
  ::gorse::char::write_text $path [::gorse::scale::forced_netlist [::gorse::char::read_text [dict get $buf netlist]] \
    sky130_fd_sc_hd__buf_8 {a_27_47_h {buf_8 A rise}}]
  set text [join [list "forced copy beside the original" [dict get $buf models] \
    ".include \"[dict get $buf netlist]\"" ".include \"$path\"" ".temp 25" ".option [::gorse::char::spice_options]" \
    "vvpwr vpwr 0 1.8" "vvpb vpb 0 1.8" "vvgnd vgnd 0 0" "vvnb vnb 0 0" \
    "vforced_vpwr forced_vpwr 0 1.8" "vforced_vpb forced_vpb 0 1.8" "vforced_vgnd forced_vgnd 0 0" "vforced_vnb forced_vnb 0 0" \
    "va a 0 dc 0.8" "vx x 0 dc 0" "vxf xf 0 dc 0" "vforce a_27_47_h 0 dc 0" \
    "xdut a vgnd vnb vpb vpwr x sky130_fd_sc_hd__buf_8" \
    "xforced a forced_vgnd forced_vnb forced_vpb forced_vpwr xf a_27_47_h sky130_fd_sc_hd__buf_8_forced" \
    ".control" "op" "let inner = v(xdut.a_27_47_h)" "alter vforce dc = inner" "op" "let inner = v(xdut.a_27_47_h)" \
    "let current = abs(i(vforce))" "let output = abs(i(vx) - i(vxf))" "let supply = abs(i(vvpwr) - i(vforced_vpwr))" \
    "let drawn = abs(i(vvpwr))" \
    {echo point 1 inner=$&inner current=$&current output=$&output supply=$&supply drawn=$&drawn} "quit" ".endc" ".end"] \n]
  set folder [::gorse::char::run_deck "$text\n" -root [dict get $buf runs]]
  set values [lindex [::gorse::char::read_points [file join $folder ngspice.log] 1 {inner current output supply drawn}] 0]
  puts "chain-2.4: a_27_47_h at [format %.4f [dict get $values inner]] V, forcing source [format %.3g [dict get $values current]] A,\
    X current apart by [format %.3g [dict get $values output]] A, supply apart by [format %.3g [dict get $values supply]] A\
    of [format %.3g [dict get $values drawn]] A"
  list [expr {[dict get $values inner] > 0.1 && [dict get $values inner] < 1.7}] [expr {[dict get $values current] < 1e-12}] \
    [expr {[dict get $values output] < 1e-12}] [expr {[dict get $values supply] < 1e-6 * [dict get $values drawn]}] \
    [expr {[dict get $values drawn] > 1e-5}]
} -result {1 1 1 1 1}

# fa_1 A rise to SUM fall with B low and CIN high: the stage from a_76_199_h to a_995_47_h forces both
# nodes in a copy that keeps only that stage's devices, and its surface must agree with the whole copy
test chain-2.5 {a surface of two forced nodes agrees with the whole forced copy at one point, and drives its edge} -body {
  set fa [context_of fa_1]
  set job [job_of $fa A rise {B 0 CIN 1} SUM]
  set chain [::gorse::scale::model_chain $fa [devices_of $fa] $job \
    [entry_of 1.5e-10 {a_76_199_h {4e-11 1.8 0.0} a_995_47_h {9e-11 0.0 1.8}}]]
  set stage [lindex $chain 1]
  set surface [dict get [::gorse::scale::sweep_stages $fa [list $stage] [file join $scratch fa_surfaces]] [dict get $stage id]]
  set path [file join $scratch fa_forced.spice]
  ::gorse::char::write_text $path [::gorse::scale::forced_netlist [::gorse::char::read_text [dict get $fa netlist]] \
    sky130_fd_sc_hd__fa_1 {a_995_47_h {fa_1} a_76_199_h {fa_1}}]
  set text [join [list "whole forced copy of fa_1" [dict get $fa models] ".include \"$path\"" ".temp 25" \
    ".option [::gorse::char::spice_options [::gorse::scale::stage_config stage_options]]" \
    "vforced_vpwr forced_vpwr 0 1.8" "vforced_vpb forced_vpb 0 1.8" "vforced_vgnd forced_vgnd 0 0" "vforced_vnb forced_vnb 0 0" \
    "va a 0 dc 1.8" "vb b 0 dc 0" "vcin cin 0 dc 1.8" "vsum a_995_47_h 0 dc 0.9" "vforce a_76_199_h 0 dc 0.45" \
    "xforced a b cin forced_vgnd forced_vnb forced_vpb forced_vpwr cout sum a_995_47_h a_76_199_h sky130_fd_sc_hd__fa_1_forced" \
    ".control" "op" "let current = i(vsum)" {echo point 1 current=$&current} "quit" ".endc" ".end"] \n]
  set folder [::gorse::char::run_deck "$text\n" -root [dict get $fa runs]]
  set whole [dict get [lindex [::gorse::char::read_points [file join $folder ngspice.log] 1 current] 0] current]
  set modelled [::gorse::scale::surface_current $surface 0.45 0.9]
  puts "chain-2.5: [dict get $stage id] at 0.45 V in, 0.9 V out: [format %.6g $modelled] A, whole copy [format %.6g $whole] A"
  list [dict get $stage held] [expr {abs($modelled / $whole - 1) < 1e-4}] \
    [::gorse::scale::check_stage_sign $fa $surface $stage {fa_1 A rise to SUM fall}]
} -result {{B 0 CIN 1 A 1} 1 {}}

# recorded crossings and the target's chain

test chain-3.1 {an inner node missing from the reference's crossings fails, naming the cell, arc and node} -body {
  set entry [entry_of 4.3e-11 {a_27_47_h {2.3e-11 1.8 0.0}}]
  failure {::gorse::scale::check_recorded $buf $buf_rise $buf_chain [list $entry [dict remove $entry a_27_47_h_slew]]}
} -result {1 {GORSE STAGE} {sky130_fd_sc_hd__buf_8 A rise to X rise: the inner node a_27_47_h of its chain a_27_47_h to X is missing from the reference's recorded crossings (no a_27_47_h_slew at slew 1e-10, load 5e-15)}}

test chain-3.2 {every recorded crossing present passes} -body {
  set entry [entry_of 4.3e-11 {a_27_47_h {2.3e-11 1.8 0.0}}]
  ::gorse::scale::check_recorded $buf $buf_rise $buf_chain [list $entry $entry]
} -result {}

# a chain of X alone, as a target whose a_27_47_h crossed after X would give
set single [list [dict create input A in_edge rise output X out_edge rise held {} id X.A]]

test chain-3.3 {a target chain of fewer stages than the reference's fails, naming the cell, arc and node} -body {
  failure {::gorse::scale::check_target_chain [dict replace $buf corner tt_100C_1v80] $buf_rise $buf_chain $single}
} -result {1 {GORSE STAGE} {sky130_fd_sc_hd__buf_8 A rise to X rise: its chain has 2 stages at the reference (a_27_47_h to X) and 1 at tt_100C_1v80 (X); stage 1 ends at a_27_47_h at the reference and at X at the target}}

test chain-3.4 {a target chain of more stages fails the other way round} -body {
  failure {::gorse::scale::check_target_chain [dict replace $buf corner tt_100C_1v80] $buf_rise $single $buf_chain}
} -result {1 {GORSE STAGE} {sky130_fd_sc_hd__buf_8 A rise to X rise: its chain has 1 stages at the reference (X) and 2 at tt_100C_1v80 (a_27_47_h to X); stage 1 ends at X at the reference and at a_27_47_h at the target}}

test chain-3.5 {equal chains pass} -body {
  ::gorse::scale::check_target_chain $buf $buf_rise $buf_chain $buf_chain
} -result {}

# the chained model of buf_8 A rise, both stages fitted on direct runs at three anchors on each of the
# committed axes, against a direct run off the anchors with its inner crossing
test chain-4.1 {buf_8 A rise at 0.1 ns and 20 fF: the chained model within 2 bounds of a direct run, a_27_47_h included} -body {
  set table [dict get [::gorse::char::read_axes [file join $root config axes tt_025C_1v80.tcl]] cells buf_8 tables \
    [::gorse::char::job_key $buf_rise]]
  set slews [dict get $table slews]
  set loads [dict get $table loads]
  set points {}
  foreach i [::gorse::proof::anchor_indices [llength $slews] three] {
    foreach j [::gorse::proof::anchor_indices [llength $loads] three] {
      lappend points [list [lindex $slews $i] [lindex $loads $j]]
    }
  }
  lappend points {1e-10 2e-14}
  set runs [::gorse::char::run_settled $buf [lmap pair $points {
    lassign $pair slew load
    set point [::gorse::char::timed_point $buf $buf_rise $slew $load 2e-9]
    dict merge $point {stages a_27_47_h switching a_27_47_h step 1e-12}
  }]]
  set job [dict replace $buf_rise chain $buf_chain]
  set surfaces [::gorse::scale::sweep_stages $buf $buf_chain [file join $scratch surfaces]]
  set fits [lindex [::gorse::scale::fit_chains $buf $surfaces [list $job] [list [lrange $runs 0 end-1]]] 0]
  set check [lindex $runs end]
  set model [lindex [::gorse::scale::run_stage $buf $surfaces [list $job] [list [dict create job 0 slew 1e-10 load 2e-14 \
    caps [lmap fit $fits {list [dict get $fit c] [dict get $fit cc]}] settle 2e-9 step 1e-12]]] 0]
  set worst 0.0
  foreach {name direct_name} {inner_0_delay a_27_47_h_delay inner_0_slew a_27_47_h_slew delay delay slew slew} {
    set units [::gorse::scale::bound_units [dict get $model $name] [dict get $check $direct_name]]
    puts "chain-4.1: $direct_name model [format %.3f [expr {[dict get $model $name] * 1e12}]] ps, direct\
      [format %.3f [expr {[dict get $check $direct_name] * 1e12}]] ps, misfit [format %+.3f $units] bound"
    set worst [expr {max($worst, abs($units))}]
  }
  foreach fit $fits {
    puts "chain-4.1: [dict get $fit node] C [format %.4g [dict get $fit c]] F, Cc [format %.4g [dict get $fit cc]] F"
  }
  list [llength $fits] [expr {$worst <= 2}]
} -result {2 1}

# the node of a series stack that a stage's output carries

proc kit_devices {cell} {
  ::gorse::char::subckt_devices [::gorse::char::netlist_copy sky130A sky130_fd_sc_hd sky130_fd_sc_hd__$cell]
}

proc kit_ports {cell} {
  ::gorse::char::subckt_ports [::gorse::char::netlist_copy sky130A sky130_fd_sc_hd sky130_fd_sc_hd__$cell]
}

proc series_of {cell output levels} {
  ::gorse::scale::series_node [kit_devices $cell] [kit_ports $cell] $output $levels
}

test chain-5.1 {nand2_1: Y carries a_113_47_h before B rises with A high, and nothing before A rises with B high} -body {
  list [series_of nand2_1 Y {A 1 B 0}] [series_of nand2_1 Y {A 0 B 1}]
} -result {a_113_47_h {}}

test chain-5.2 {nor3_1: Y carries the node between the B and C pull-ups before A or B falls, and nothing before C falls} -body {
  list [series_of nor3_1 Y {A 1 B 0 C 0}] [series_of nor3_1 Y {A 0 B 1 C 0}] [series_of nor3_1 Y {A 0 B 0 C 1}]
} -result {a_109_297_h a_109_297_h {}}

test chain-5.3 {mux2i_2 A0 with S low: the unselected A1 branch's pull-down node with A1 high, its pull-up node with A1 low} -body {
  list [series_of mux2i_2 Y {A0 0 A1 1 S 0}] [series_of mux2i_2 Y {A0 0 A1 0 S 0}] \
    [series_of mux2i_2 Y {A0 1 A1 1 S 0}] [series_of mux2i_2 Y {A0 1 A1 0 S 0}]
} -result {a_193_47_h a_361_297_h a_193_47_h a_361_297_h}

test chain-5.4 {ebufn_4 with A high: Z carries a_320_309_h once TE_B is high, and nothing while it is low} -body {
  list [series_of ebufn_4 Z {A 1 TE_B 1}] [series_of ebufn_4 Z {A 1 TE_B 0}]
} -result {a_320_309_h {}}

test chain-5.5 {the chain records the node its disable's output stage carries after the edge} -body {
  set job [job_of $ebufn TE_B rise {A 1}]
  lmap stage [::gorse::scale::model_chain $ebufn [devices_of $ebufn] $job [entry_of 9e-10 {a_214_47_h {3e-11 1.8 0.0}}]] {
    list [dict get $stage output] [dict get $stage series]
  }
} -result {{Z a_320_309_h}}

test chain-5.6 {two nodes at the same depth from the output fail, naming both} -body {
  set devices {{X0 Y G n1 VNB sky130_fd_pr__nfet_01v8 {}} {X1 n1 H VGND VNB sky130_fd_pr__nfet_01v8 {}}
    {X2 Y G n2 VNB sky130_fd_pr__nfet_01v8 {}} {X3 n2 H VGND VNB sky130_fd_pr__nfet_01v8 {}}}
  list [catch {::gorse::scale::series_node $devices {G H Y VGND VNB VPWR VPB} Y {G 1 H 0}} message] $message
} -result {1 {Y carries n1 and n2, both 1 devices from it and cut from both rails}}

test chain-5.7 {an output that no device's channel reaches fails, naming it} -body {
  list [catch {series_of nand2_1 nokit_node {A 1 B 0}} message] $message
} -result {1 {no device of the netlist has its channel at nokit_node}}

test chain-5.8 {inner levels follow the pins: mux2i_2's a_27_47_h is S inverted, and a stack node cut off stays unknown} -body {
  set low [::gorse::scale::switch_levels [kit_devices mux2i_2] {A0 0 A1 1 S 0}]
  set high [::gorse::scale::switch_levels [kit_devices mux2i_2] {A0 0 A1 1 S 1}]
  list [dict get $low a_27_47_h] [dict get $high a_27_47_h] [dict get $low Y] [dict get $low a_361_297_h]
} -result {1 0 1 {}}

cleanupTests
