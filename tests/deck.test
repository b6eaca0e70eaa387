package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

package require gorse::liberty
package require gorse::char

set cases [file join $root tests cases char]
source [file join $cases small_build.tcl]

set scratch [file join $root build tests deck]
file delete -force -- $scratch
file mkdir $scratch

set template [file join $cases template.sp]

proc matching {lines pattern} {
  lsearch -all -inline -regexp $lines $pattern
}

# templates

test fill-1.1 {fields are replaced and declared parameters stay} -body {
  ::gorse::char::fill_template $template {cell nokit_inv points {tran 1p 1n}}
} -result {gorse-scale template case for nokit_inv
.param vdd=1.8 load=1e-15

vvpwr vpwr 0 {vdd}
cload y 0 {load}

.control
tran 1p 1n
quit
.endc
.end
}

test fill-1.2 {a field the template does not hold} -body {
  ::gorse::char::fill_template $template {cell nokit_inv corner tt points {}}
} -returnCodes error -match glob -result {deck template */template.sp has no field {corner}}

test fill-1.3 {a field left unfilled} -body {
  ::gorse::char::fill_template $template {cell nokit_inv}
} -returnCodes error -match glob -result {deck template */template.sp leaves the field {points} unfilled}

test fill-1.4 {a missing template} -body {
  ::gorse::char::fill_template [file join $cases absent.sp] {cell nokit_inv}
} -returnCodes error -match glob -result {deck template */absent.sp is missing}

# arc measurements

set point [dict create pin A output Y edge rise out_edge fall levels {A {0 1}} load 1e-15 \
  ramp 1.6667e-11 t0 1e-11 window 1e-9 stages {} switching {} type combinational]
set half {input_rise 0.5 input_fall 0.5 output_rise 0.5 output_fall 0.5
  lower_rise 0.2 lower_fall 0.2 upper_rise 0.8 upper_fall 0.8 derate 0.5}
set uneven {input_rise 0.4 input_fall 0.6 output_rise 0.45 output_fall 0.55
  lower_rise 0.1 lower_fall 0.3 upper_rise 0.9 upper_fall 0.7 derate 1}

test arc-2.1 {falling output at 1.8 V} -body {
  matching [::gorse::char::arc_point_lines 1 $point $half 1.8 Y] {meas tran t[a-z]+ when|let slew}
} -result {{  meas tran tin when v(a)=0.9 rise=1 td=1e-11} {  meas tran tout when v(y)=0.9 fall=1 td=1e-11} {  meas tran tlower when v(y)=0.36 fall=1 td=1e-11} {  meas tran tupper when v(y)=1.44 fall=1 td=1e-11} {  let slew = (tlower - tupper) / 0.5}}

test arc-2.2 {rising output at 0.9 V} -body {
  set rising [dict merge $point {edge fall out_edge rise levels {A {1 0}}}]
  matching [::gorse::char::arc_point_lines 1 $rising $half 0.9 Y] {meas tran t[a-z]+ when|let slew}
} -result {{  meas tran tin when v(a)=0.45 fall=1 td=1e-11} {  meas tran tout when v(y)=0.45 rise=1 td=1e-11} {  meas tran tlower when v(y)=0.18 rise=1 td=1e-11} {  meas tran tupper when v(y)=0.72 rise=1 td=1e-11} {  let slew = (tupper - tlower) / 0.5}}

test arc-2.3 {each edge takes its own thresholds} -body {
  set rising [dict merge $point {edge fall out_edge rise levels {A {1 0}}}]
  list [matching [::gorse::char::arc_point_lines 1 $point $uneven 1.8 Y] {meas tran t[a-z]+ when}] \
    [matching [::gorse::char::arc_point_lines 1 $rising $uneven 1.8 Y] {meas tran t[a-z]+ when}]
} -result {{{  meas tran tin when v(a)=0.72 rise=1 td=1e-11} {  meas tran tout when v(y)=0.99 fall=1 td=1e-11} {  meas tran tlower when v(y)=0.54 fall=1 td=1e-11} {  meas tran tupper when v(y)=1.26 fall=1 td=1e-11}} {{  meas tran tin when v(a)=1.08 fall=1 td=1e-11} {  meas tran tout when v(y)=0.81 rise=1 td=1e-11} {  meas tran tlower when v(y)=0.18 rise=1 td=1e-11} {  meas tran tupper when v(y)=1.62 rise=1 td=1e-11}}}

test arc-2.4 {settling is judged at 98 per cent of the swing} -body {
  set rising [dict merge $point {edge fall out_edge rise levels {A {1 0}}}]
  list [matching [::gorse::char::arc_point_lines 1 $point $half 1.8 Y] {^if }] \
    [matching [::gorse::char::arc_point_lines 1 $rising $half 1.8 Y] {^if }]
} -result {{{if vend > 0.036}} {{if vend < 1.764}}}

test arc-2.6 {a measured inner node must also be past its far slew level} -body {
  set staged [dict merge $point {stages n1 switching n1}]
  matching [::gorse::char::arc_point_lines 1 $staged $half 0.9 Y] {^if }
} -result {{if vend > 0.018 | (n1_start < 0.45 & n1_end < 0.72) | (n1_start > 0.45 & n1_end > 0.18)}}

test arc-2.7 {every other output that the edge switches must also be past 98 per cent of its swing} -body {
  set two [dict merge $point {output COUT others {SUM rise}}]
  set three [dict merge $point {output COUT others {SUM fall CO rise}}]
  list [matching [::gorse::char::arc_point_lines 1 $two $half 1.8 {COUT SUM}] {^if }] \
    [matching [::gorse::char::arc_point_lines 1 $three $half 0.9 {COUT SUM CO}] {^if }]
} -result {{{if vend > 0.036 | out_sum_end < 1.764}} {{if vend > 0.018 | out_sum_end > 0.018 | out_co_end < 0.882}}}

test arc-2.5 {the ramp and load of a point} -body {
  matching [::gorse::char::arc_point_lines 7 $point $half 1.8 Y] {^alter|^tran|echo point}
} -result {{alter @va[pwl] = [ 0 0 1e-11 0 2.6667e-11 1.8 ]} {alter cload_y = 1e-15} {tran 2.5e-13 1e-09 0 2.5e-12} {  echo point 7 settled=0 out_y_start=$&out_y_start out_y_end=$&out_y_end} {  echo point 7 settled=1 delay=$&delay slew=$&slew energy=$&energy out_y_start=$&out_y_start out_y_end=$&out_y_end}}

# capacitance and leakage measurements

test capacitance-3.1 {charge of the switching input's source} -body {
  set charge [dict create pin A edge rise levels {A {0 1}} load 5e-16 ramp 1.6667e-11 t0 1.5e-11 window 3.3e-10]
  ::gorse::char::capacitance_point_lines 2 $charge 1.8 Y
} -result {{alter @va[pwl] = [ 0 0 1.5e-11 0 3.1667e-11 1.8 ]} {alter cload_y = 5e-16} {tran 8.25e-14 3.3e-10 0 8.25e-13} {meas tran drawn integ i(va) from=0 to=3.2967e-10} {let standing = i(va)[length(time)-1]} {let charge = -(drawn - standing * 3.2967e-10)} {meas tran tin when v(a)=0.9 rise=1} {meas tran q_vpwr integ i(vvpwr) from=0 to=3.2967e-10} {meas tran q_vpb integ i(vvpb) from=0 to=3.2967e-10} {let p_start = -v(vpwr)[0] * (i(vvpwr)[0] + i(vvpb)[0])} {let p_end = -v(vpwr)[0] * (i(vvpwr)[length(time)-1] + i(vvpb)[length(time)-1])} {let energy = -v(vpwr)[0] * (q_vpwr + q_vpb) - p_start * tin - p_end * (3.2967e-10 - tin)} {echo point 2 charge=$&charge energy=$&energy} {destroy all}}

test capacitance-3.2 {the measured source follows the pin} -body {
  set charge [dict create pin B edge fall levels {A {1 1} B {1 0}} load 5e-16 ramp 1e-11 t0 1e-11 window 1e-10]
  matching [::gorse::char::capacitance_point_lines 1 $charge 1.8 Y] {i\(v[ab]}
} -result {{meas tran drawn integ i(vb) from=0 to=9.99e-11} {let standing = i(vb)[length(time)-1]}}

test leakage-4.1 {power of every source in one state} -body {
  ::gorse::char::leakage_point_lines 3 {A B} Y
} -result {op {let power = -(v(vpwr)*i(vvpwr) + v(vpb)*i(vvpb) + v(a)*i(va) + v(b)*i(vb))} {let level_y = v(y)} {echo point 3 power=$&power level_y=$&level_y} {destroy all}}

# simulation checks against decks written for the test

set build [small_build [file join $scratch build]]

proc hand_run {name template fields} {
  set folder [file join $::scratch $name]
  file mkdir $folder
  set text [::gorse::char::read_text [file join $::cases $template]]
  set channel [open [file join $folder deck.sp] w]
  puts -nonewline $channel [string map $fields $text]
  close $channel
  set channel [open [file join $folder .spiceinit] w]
  puts -nonewline $channel $::gorse::char::spice_init
  close $channel
  set caller [pwd]
  cd $folder
  try {
    exec ngspice -b deck.sp -o ngspice.log < /dev/null >& console.log
  } finally {
    cd $caller
  }
  return $folder
}

proc hand_fields {context} {
  list {{cell}} [dict get $context name] {{models}} [::gorse::char::kit_file sky130A sky130_fd_sc_hd models] \
    {{section}} [dict get $context process] {{netlist}} [dict get $context netlist] \
    {{temperature}} [dict get $context temperature] {{options}} [::gorse::char::spice_options] \
    {{supply}} [dict get $context vdd]
}

proc agreement {project hand share} {
  if {abs($hand / $project - 1) <= $share} {
    return agree
  }
  return "project [format %.5g $project], hand [format %.5g $hand]"
}

# the pilot is made up, only its delay and slew at the smallest load set the window
test simulation-5.1 {rising input capacitance of inv_1 against a trapezoid sum of i(va)} -body {
  set context [::gorse::char::context inv_1 tt_025C_1v80 -build $build]
  lassign [::gorse::char::grid_axes $context] slews loads
  set pilot [list [dict create load [lindex $loads 0] delay 2e-11 slew 1e-11]]
  set project [dict get [::gorse::char::capacitances $context $pilot] capacitance A rise]

  set vdd [dict get $context vdd]
  set ramp [::gorse::char::ramp_of $context [lindex $slews 0]]
  set start 1.5e-11
  set stop [expr {$start + $ramp + 10 * 3e-11}]
  set folder [hand_run charge hand_charge.sp [list {*}[hand_fields $context] \
    {{start}} $start {{end}} [expr {$start + $ramp}] {{load}} [lindex $loads 0] \
    {{step}} [expr {$stop / 4000}] {{stop}} $stop {{data}} current.txt]]

  set samples {}
  foreach line [split [string trim [::gorse::char::read_text [file join $folder current.txt]]] \n] {
    lassign $line time current
    lappend samples $time $current
  }
  if {[llength $samples] < 2000} {
    error "hand run wrote [expr {[llength $samples] / 2}] samples"
  }
  set sum 0.0
  foreach {time current} [lrange $samples 0 end-2] {next_time next_current} [lrange $samples 2 end] {
    set sum [expr {$sum + 0.5 * ($next_time - $time) * ($current + $next_current)}]
  }
  set standing [lindex $samples end]
  set charge [expr {-($sum - $standing * [lindex $samples end-1])}]
  agreement $project [expr {abs($charge) / $vdd}] 0.02
} -result agree

test simulation-5.2 {inv_1 leakage against rail currents from an op run} -body {
  set context [::gorse::char::context inv_1 tt_025C_1v80 -build $build]
  set project [::gorse::char::leakages $context]

  set vdd [dict get $context vdd]
  set folder [hand_run leakage hand_leakage.sp [hand_fields $context]]
  set found {}
  foreach line [split [::gorse::char::read_text [file join $folder ngspice.log]] \n] {
    if {[lindex $line 0] eq "hand"} {
      lassign $line -> number rail well input level
      lappend found [expr {-$vdd * ($rail + $well) - $level * $input}]
    }
  }
  if {[llength $found] != 2} {
    error "hand run printed [llength $found] states"
  }
  lmap entry $project hand $found {
    list [lindex $entry 0] [agreement [lindex $entry 1] $hand 0.02]
  }
} -result {{{A 0} agree} {{A 1} agree}}

# the pilot's first window: C V over the pull-down current of inv_1 with Y held at half the supply,
# against the drain current of its nfet_01v8 (W 0.65, L 0.15) at Vgs 1.8 V and Vds 0.9 V
test simulation-5.3 {inv_1's drive seed against the current of its pull-down device} -body {
  set context [::gorse::char::context inv_1 tt_025C_1v80 -build $build]
  set jobs [::gorse::char::arc_jobs $context]
  set currents [::gorse::char::drive_currents $context $jobs]
  set fall [lsearch -inline -index 3 -exact [dict keys $currents] rise]
  set project [::gorse::char::drive_settle 1e-13 1.8 [dict get $currents $fall]]

  set folder [hand_run drive hand_drive.sp [list {*}[hand_fields $context] {{half}} 0.9]]
  set hand ""
  foreach line [split [::gorse::char::read_text [file join $folder ngspice.log]] \n] {
    if {[lindex $line 0] eq "hand"} {
      set hand [expr {1e-13 * 1.8 / [lindex $line 2]}]
    }
  }
  if {$hand eq ""} {
    error "hand run printed no current"
  }
  agreement $project $hand 0.005
} -result agree

test simulation-5.4 {a seed needs a positive current} -body {
  ::gorse::char::drive_settle 1e-13 1.8 0.0
} -returnCodes error -result {drive_settle needs a positive load, supply and current (1e-13, 1.8, 0.0)}

file delete -force -- $scratch
cleanupTests
