package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

package require gorse::liberty
package require gorse::char

set cases [file join $root tests cases char]
source [file join $cases small_build.tcl]
source [file join $cases more_build.tcl]
source [file join $cases hand_run.tcl]

set scratch [file join $root build tests power]
file delete -force -- $scratch
file mkdir $scratch

set header [::gorse::liberty::remove_children [::gorse::liberty::parse_file [file join $cases small_kit.lib]] cell]
set inv [::gorse::char::context inv_1 tt_025C_1v80 -build [small_build [file join $scratch small]]]
set nand [::gorse::char::context nand2_1 tt_025C_1v80 -build [more_build [file join $scratch more]]]

proc numbers {values} {
  lmap value $values {format %.5g $value}
}

# energy unit

test unit-1.1 {internal power of a pF and V header is in pJ} -body {
  numbers [dict get [::gorse::char::units $header] energy]
} -result 1e-12

test unit-1.2 {the voltage unit enters squared} -body {
  numbers [dict get [::gorse::char::units [::gorse::liberty::set_attr $header voltage_unit {"1mV"}]] energy]
} -result 1e-18

test unit-1.3 {a scaled capacitance unit} -body {
  numbers [dict get [::gorse::char::units [::gorse::liberty::set_complex $header capacitive_load_unit {1 {"ff"}}]] energy]
} -result 1e-15

test unit-1.4 {a header without voltage_unit} -body {
  ::gorse::char::units [::gorse::liberty::remove_attrs $header voltage_unit]
} -returnCodes error -result {the header has no voltage_unit}

# coarse axes

test axes-2.1 {every other point of the 7 by 7 grid} -body {
  lassign [::gorse::char::grid_axes $inv] slews loads
  lassign [::gorse::char::power_axes $inv] power_slews power_loads
  list [expr {$power_slews eq [lmap k {0 2 4 6} {lindex $slews $k}]}] \
    [expr {$power_loads eq [lmap k {0 2 4 6} {lindex $loads $k}]}]
} -result {1 1}

test axes-2.2 {an even count keeps its last point} -body {
  set even [dict replace $inv grid {slew {0.01 1.5} load {0.0005 0.18} points {6 6}}]
  lassign [::gorse::char::grid_axes $even] slews loads
  lassign [::gorse::char::power_axes $even] power_slews power_loads
  list [expr {$power_slews eq [lmap k {0 2 4 5} {lindex $slews $k}]}] \
    [expr {$power_loads eq [lmap k {0 2 4 5} {lindex $loads $k}]}]
} -result {1 1}

# internal energy of one run

proc run {energy args} {
  dict create input_slew 1e-11 load 1e-15 energy $energy {*}$args
}

set rising {out_y_start 0 out_y_end 1.8}
set falling {out_y_start 1.8 out_y_end 0}

test energy-3.1 {a rising output gives up its load's C V^2} -body {
  numbers [::gorse::char::internal_energy [run 5e-15 {*}$rising] Y 1.8]
} -result 1.76e-15

test energy-3.2 {a falling output keeps the whole supply energy} -body {
  numbers [::gorse::char::internal_energy [run 5e-15 {*}$falling] Y 1.8]
} -result 5e-15

test energy-3.3 {two switching outputs share what is left} -body {
  numbers [::gorse::char::internal_energy [run 5e-15 out_x_start 0 out_x_end 1.8 {*}$falling] {X Y} 1.8]
} -result 8.8e-16

test energy-3.4 {two rising outputs each give up their C V^2} -body {
  numbers [::gorse::char::internal_energy [run 5e-15 out_x_start 0 out_x_end 1.8 {*}$rising] {X Y} 1.8]
} -result -7.4e-16

test energy-3.5 {an output that stays put is not counted} -body {
  numbers [::gorse::char::internal_energy [run 5e-15 out_x_start 1.8 out_x_end 1.8 {*}$rising] {X Y} 1.8]
} -result 1.76e-15

test energy-3.6 {a swing just past half the supply is a rise} -body {
  numbers [::gorse::char::internal_energy [run 5e-15 out_y_start 0 out_y_end [expr {0.501 * 1.8}]] Y 1.8]
} -result 1.76e-15

test energy-3.7 {a swing just short of half the supply switches nothing} -body {
  ::gorse::char::internal_energy [run 5e-15 out_y_start 0 out_y_end [expr {0.499 * 1.8}]] Y 1.8
} -returnCodes error -result {an arc run at slew 1e-11 and load 1e-15 switched no output}

test energy-3.8 {a run in which no output switches fails} -body {
  ::gorse::char::internal_energy [run 5e-15 out_y_start 1.8 out_y_end 1.8] Y 1.8
} -returnCodes error -result {an arc run at slew 1e-11 and load 1e-15 switched no output}

test energy-3.9 {a run without the output's end level fails} -body {
  ::gorse::char::internal_energy [run 5e-15 out_y_start 0] Y 1.8
} -returnCodes error -match glob -result {*out_y_end*}

# tables over side states

set table_context [dict create outputs Y vdd 1.8 units {energy 1e-12}]

proc arc {group edge slew load energy state} {
  set levels [expr {$edge eq "rise" ? $::rising : $::falling}]
  dict create output Y group $group out_edge $edge input_slew $slew load $load energy $energy state $state {*}$levels
}

test table-4.1 {mean of two side states in pJ} -body {
  set results [list [arc 0 rise 1e-11 1e-15 5e-15 {B 0}] [arc 0 rise 1e-11 1e-15 7e-15 {B 1}]]
  numbers [join [::gorse::char::energy_table $table_context $results Y 0 rise {1e-11 1e-15}]]
} -result 0.00276

test table-4.2 {another group and the other edge at the same point do not count} -body {
  set results [list [arc 0 rise 1e-11 1e-15 5e-15 {B 0}] [arc 1 rise 1e-11 1e-15 9e-14 {B 0}] \
    [arc 0 fall 1e-11 1e-15 9e-14 {B 0}] [arc 0 rise 1e-11 1e-15 7e-15 {B 1}]]
  list [numbers [join [::gorse::char::energy_table $table_context $results Y 0 rise {1e-11 1e-15}]]] \
    [numbers [join [::gorse::char::energy_table $table_context $results Y 0 fall {1e-11 1e-15}]]]
} -result {0.00276 0.09}

test table-4.3 {rows run over slew and columns over load} -body {
  set results {}
  foreach slew {1e-11 2e-11} energy_row {{4e-15 5e-15} {6e-15 7e-15}} {
    foreach load {1e-15 2e-15} energy $energy_row {
      lappend results [arc 0 fall $slew $load $energy {}]
    }
  }
  lmap row [::gorse::char::energy_table $table_context $results Y 0 fall {{1e-11 2e-11} {1e-15 2e-15}}] {numbers $row}
} -result {{0.004 0.005} {0.006 0.007}}

test table-4.4 {a coarse point with no run fails} -body {
  set results [list [arc 0 rise 1e-11 1e-15 5e-15 {}]]
  ::gorse::char::energy_table $table_context $results Y 0 rise {{1e-11 2e-11} 1e-15}
} -returnCodes error -result {no Y group 0 rise energy at slew 2e-11, load 1e-15}

# pins with a quiet edge

test quiet-5.1 {nand2_1 A moves no output with B low and moves Y with B high} -body {
  list [::gorse::char::outputs_switch $nand A {B 0}] [::gorse::char::outputs_switch $nand A {B 1}]
} -result {0 1}

test quiet-5.2 {inv_1 A always moves Y} -body {
  ::gorse::char::outputs_switch $inv A {}
} -result 1

# run_points is replaced by a stand-in whose energy is set by the edge, the coarse slew and
# the levels of the other pins, weighted A 1, B 2, C 4
proc with_energies {body} {
  rename ::gorse::char::run_points ::gorse::char::run_points_ngspice
  proc ::gorse::char::run_points {context template fields points maker names {split 1}} {
    set power_slews [lindex [::gorse::char::power_axes $context] 0]
    lmap point $points {
      set weight 0
      dict for {pin levels} [dict get $point levels] {
        if {$pin ne [dict get $point pin]} {
          incr weight [expr {[lindex $levels 0] * [dict get {A 1 B 2 C 4} $pin]}]
        }
      }
      set sign [expr {[dict get $point edge] eq "rise" ? 1 : -1}]
      set step [lsearch -exact $power_slews [dict get $point input_slew]]
      dict create charge 1e-15 energy [expr {$sign * 1e-15 * (1 + $weight) + 1e-16 * max($step, 0)}]
    }
  }
  try {
    uplevel 1 $body
  } finally {
    rename ::gorse::char::run_points {}
    rename ::gorse::char::run_points_ngspice ::gorse::char::run_points
  }
}

set made_up_pilot {{load 5e-16 delay 2e-11 slew 1e-11}}

test quiet-5.3 {a nor3 pin's energy is the mean over its three quiet states at each coarse slew} -body {
  set nor3 [dict replace $nand inputs {A B C} functions {Y (!A&!B&!C)}]
  with_energies {
    set input_power [dict get [::gorse::char::capacitances $nor3 $made_up_pilot] input_power]
  }
  list [lsort [dict keys $input_power]] [numbers [dict get $input_power A rise]] [numbers [dict get $input_power A fall]]
} -result {{A B C} {5e-15 5.1e-15 5.2e-15 5.3e-15} {-5e-15 -4.9e-15 -4.8e-15 -4.7e-15}}

test quiet-5.4 {inv_1 A has no quiet edge and gets no input energy} -body {
  with_energies {
    set input_power [dict get [::gorse::char::capacitances $inv $made_up_pilot] input_power]
  }
  dict size $input_power
} -result 0

# library groups

proc pin_of {cell name} {
  ::gorse::liberty::child $cell pin $name
}

proc power_values {group edge} {
  set table [lindex [::gorse::liberty::children_of $group ${edge}_power] 0]
  ::gorse::liberty::complex $table values
}

test library-6.1 {input internal_power in pJ, rise_power from the rising edges, none for a pin without a quiet state} -body {
  set input_power {A {rise {1e-15 2e-15 3e-15 4e-15} fall {-1e-15 -2e-15 -3e-15 -4e-15}}}
  set cell [::gorse::char::cell_group $nand {} {} {} {} {{{A 0 B 0} 1e-12}} $input_power [::gorse::char::power_axes $nand] {}]
  set power [::gorse::liberty::children_of [pin_of $cell A] internal_power]
  list [power_values [lindex $power 0] rise] [power_values [lindex $power 0] fall] \
    [llength [::gorse::liberty::children_of [pin_of $cell B] internal_power]]
} -result {{{"0.001, 0.002, 0.003, 0.004"}} {{"-0.001, -0.002, -0.003, -0.004"}} 0}

test library-6.2 {output internal_power: rise_power is the output rising, less its C V^2} -body {
  set axes {{1e-11} {5e-16}}
  set results [list \
    [dict create output Y group 0 out_edge rise input_slew 1e-11 load 5e-16 delay 2e-11 slew 3e-11 energy 5e-15 state {} {*}$rising] \
    [dict create output Y group 0 out_edge fall input_slew 1e-11 load 5e-16 delay 2e-11 slew 3e-11 energy -2e-15 state {} {*}$falling]]
  set cell [::gorse::char::cell_group $inv [dict create {Y 0 rise} $axes {Y 0 fall} $axes] [::gorse::char::worst_index $results] $results {} {{{A 0} 1e-12}} {} $axes {}]
  set power [lindex [::gorse::liberty::children_of [pin_of $cell Y] internal_power] 0]
  list [::gorse::liberty::attr $power related_pin] [::gorse::liberty::attr $power when] \
    [power_values $power rise] [power_values $power fall]
} -result {{"A"} {"1"} {{"0.00338"}} {{"-0.002"}}}

# a file over the size limit at five significant digits is printed at four

proc inv_text {limit} {
  set axes {{1.23456789e-11 2.3456789e-11} {5.4321e-16 6.54321e-16}}
  set results {}
  foreach slew [lindex $axes 0] {
    foreach load [lindex $axes 1] {
      foreach edge {rise fall} values [list $::rising $::falling] {
        lappend results [dict create output Y group 0 out_edge $edge input_slew $slew load $load \
          delay [expr {1.23456789e-11 + $slew}] slew [expr {3.3333333e-11 + 1e4 * $load}] energy 5.4321e-15 state {} {*}$values]
      }
    }
  }
  set saved $::gorse::char::size_limit
  set ::gorse::char::size_limit $limit
  try {
    return [::gorse::char::fitted_text $::inv [dict create {Y 0 rise} $axes {Y 0 fall} $axes] \
      [::gorse::char::worst_index $results] $results {} {{{A 0} 1.23456e-12} {{A 1} 2.34567e-12}} {} $axes {}]
  } finally {
    set ::gorse::char::size_limit $saved
  }
}

test digits-7.1 {a file under the limit keeps five digits; one just at it is printed at four, and shorter} -body {
  set five [inv_text 1000000]
  set four [inv_text [string length $five]]
  list [string match {*"0.024691, 0.024691"*} $five] [string match {*"0.02469, 0.02469"*} $four] \
    [expr {[string length $four] < [string length $five]}] \
    [string equal [inv_text [expr {[string length $five] + 1}]] $five]
} -result {1 1 1 1}

test digits-7.2 {a file over the limit even at four digits comes back at four for the caller to leave out} -body {
  set four [inv_text 100]
  list [expr {[string length $four] >= 100}] [string match {*"0.02469, 0.02469"*} $four] $::gorse::char::digits
} -result {1 1 5}

# simulation checks against decks written for the test

proc samples {path} {
  set rows {}
  foreach line [split [string trim [::gorse::char::read_text $path]] \n] {
    lappend rows [regexp -all -inline {\S+} $line]
  }
  if {[llength $rows] < 2000} {
    error "hand run wrote [llength $rows] samples"
  }
  return $rows
}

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

# energy from VPWR and VPB less the standing power before and after the input's middle
proc supply_energy {rows rail well vdd stop tin} {
  set until [expr {0.999 * $stop}]
  set charge [expr {[trapezoid $rows $rail $until] + [trapezoid $rows $well $until]}]
  set first [lindex $rows 0]
  set last [lindex $rows end]
  set before [expr {-$vdd * ([lindex $first $rail] + [lindex $first $well])}]
  set after [expr {-$vdd * ([lindex $last $rail] + [lindex $last $well])}]
  return [expr {-$vdd * $charge - $before * $tin - $after * ($until - $tin)}]
}

proc agreement {project hand share} {
  if {abs($project - $hand) <= $share * abs($hand)} {
    return agree
  }
  return "project [format %.5g $project], hand [format %.5g $hand]"
}

proc find_job {jobs pin edge} {
  foreach job $jobs {
    if {[dict get $job pin] eq $pin && [dict get $job edge] eq $edge} {
      return $job
    }
  }
  error "no job for $pin $edge"
}

# inv_1 at the second coarse slew and the smallest load, with a settling time set by hand
# instead of a pilot's
test simulation-7.1 {inv_1 rise_power entry against a trapezoid sum of the hand deck's supply currents} -body {
  lassign [::gorse::char::power_axes $inv] power_slews power_loads
  set slew [lindex $power_slews 1]
  set load [lindex $power_loads 0]
  set jobs [::gorse::char::arc_jobs $inv]
  set points {}
  foreach edge {rise fall} {
    set point [::gorse::char::timed_point $inv [find_job $jobs A $edge] $slew $load 2e-10]
    lappend points [dict merge $point {stages {} switching {}}]
  }
  set results [::gorse::char::run_settled $inv $points]
  set ::inv_project {}
  foreach edge {rise fall} {
    dict set ::inv_project $edge [join [::gorse::char::energy_table $inv $results Y 0 $edge [list $slew $load]]]
  }

  # the hand deck's first copy has A rising, so Y falling, and the second Y rising
  set vdd [dict get $inv vdd]
  set start [dict get [lindex $points 0] t0]
  set stop [dict get [lindex $points 0] window]
  set ramp [expr {$slew / 0.6}]
  set folder [hand_run inv_energy hand_energy.sp [list {*}[hand_fields $inv] \
    {{start}} $start {{end}} [expr {$start + $ramp}] {{load}} $load \
    {{step}} [expr {$stop / 4000}] {{stop}} $stop {{data}} supply.txt]]
  set rows [samples [file join $folder supply.txt]]
  set tin [expr {$start + 0.5 * $ramp}]
  set unit [dict get $inv units energy]
  set ::inv_hand [dict create \
    fall [expr {[supply_energy $rows 1 2 $vdd $stop $tin] / $unit}] \
    rise [expr {([supply_energy $rows 3 4 $vdd $stop $tin] - $load * $vdd * $vdd) / $unit}]]
  agreement [dict get $::inv_project rise] [dict get $::inv_hand rise] 0.02
} -result agree

test simulation-7.2 {inv_1 fall_power entry against the same hand deck} -body {
  agreement [dict get $::inv_project fall] [dict get $::inv_hand fall] 0.02
} -result agree

# about 4.5 fJ against -2.2 fJ, so a swapped edge misses 7.1 and 7.2 by far
test simulation-7.3 {the hand rise and fall energies of inv_1 differ by more than ten tolerances} -body {
  set rise [dict get $::inv_hand rise]
  set fall [dict get $::inv_hand fall]
  expr {abs($rise - $fall) > 10 * 0.02 * max(abs($rise), abs($fall))}
} -result 1

# the pilot is made up, only its delay and slew at the smallest load set the window
test simulation-7.4 {nand2_1 A rise_power with B low against a trapezoid sum of the hand deck's supply currents} -body {
  lassign [::gorse::char::grid_axes $nand] slews loads
  set pilot [list [dict create load [lindex $loads 0] delay 2e-11 slew 1e-11]]
  set measured [::gorse::char::capacitances $nand $pilot]
  set power_slews [dict get $measured power_slews]
  set slew [lindex $power_slews 1]
  set unit [dict get $nand units energy]
  set ::nand_project {}
  foreach edge {rise fall} {
    dict set ::nand_project $edge [expr {[lindex [dict get $measured input_power A $edge] 1] / $unit}]
  }

  set vdd [dict get $nand vdd]
  set settle 3e-11
  set start [expr {0.5 * $settle}]
  set ramp [expr {$slew / 0.6}]
  set stop [expr {$start + $ramp + 10 * $settle}]
  set folder [hand_run nand_energy hand_input_energy.sp [list {*}[hand_fields $nand] \
    {{start}} $start {{end}} [expr {$start + $ramp}] {{load}} [lindex $loads 0] \
    {{step}} [expr {$stop / 4000}] {{stop}} $stop {{data}} supply.txt]]
  set rows [samples [file join $folder supply.txt]]
  set tin [expr {$start + 0.5 * $ramp}]
  set ::nand_hand [dict create \
    rise [expr {[supply_energy $rows 1 2 $vdd $stop $tin] / $unit}] \
    fall [expr {[supply_energy $rows 3 4 $vdd $stop $tin] / $unit}]]
  agreement [dict get $::nand_project rise] [dict get $::nand_hand rise] 0.02
} -result agree

test simulation-7.5 {nand2_1 A fall_power with B low against the same hand deck} -body {
  agreement [dict get $::nand_project fall] [dict get $::nand_hand fall] 0.02
} -result agree

# about -3.4 fJ against 3.8 fJ
test simulation-7.6 {the hand rise and fall energies of nand2_1 A differ by more than ten tolerances} -body {
  set rise [dict get $::nand_hand rise]
  set fall [dict get $::nand_hand fall]
  expr {abs($rise - $fall) > 10 * 0.02 * max(abs($rise), abs($fall))}
} -result 1

# fa_1's written A groups at tt_025C_1v80 against a hand deck whose window ends long after both outputs
# have settled. With B and CIN unequal, A's edge switches COUT and SUM, and each group holds half the energy.
# The point is the template's fastest slew and largest load, where SUM rises 1.5 ns after A falls.

# a table's entry at its fastest slew and largest load, with that slew and load in seconds and farads
proc written_power {corner output when edge} {
  set file [file join $::root liberty $corner sky130_fd_sc_hd__fa_1.lib]
  set library [::gorse::liberty::parse_file $file]
  set cell [lindex [::gorse::liberty::children_of $library cell] 0]
  set found {}
  foreach power [::gorse::liberty::children_of [pin_of $cell $output] internal_power] {
    if {[::gorse::liberty::attr $power related_pin] eq {"A"} && [::gorse::liberty::attr $power when] eq "\"$when\""} {
      lappend found $power
    }
  }
  if {[llength $found] != 1} {
    error "$file holds [llength $found] internal_power groups of $output from A when $when, not one"
  }
  set table [lindex [::gorse::liberty::children_of [lindex $found 0] ${edge}_power] 0]
  set template [::gorse::liberty::child $library power_lut_template [::gorse::liberty::name $table]]
  set indices [lmap name {index_1 index_2} {
    split [string trim [join [::gorse::liberty::complex $template $name]] \"] ,
  }]
  set rows [lmap row [power_values [lindex $found 0] $edge] {split [string trim $row \"] ,}]
  dict create value [string trim [lindex $rows 0 end]] slew [expr {[lindex $indices 0 0] * 1e-9}] \
    load [expr {[lindex $indices 1 end] * 1e-12}]
}

proc two_output_energies {context slew load stop} {
  set vdd [dict get $context vdd]
  set start 1e-10
  set ramp [::gorse::char::ramp_of $context $slew fall]
  set folder [hand_run two_outputs_[dict get $context corner]_$stop hand_two_outputs.sp [list {*}[hand_fields $context] \
    {{start}} $start {{end}} [expr {$start + $ramp}] {{load}} $load \
    {{step}} [expr {$stop / 20000.0}] {{stop}} $stop {{data}} supply.txt]]
  set rows [samples [file join $folder supply.txt]]

  # columns 9 to 16 are COUT and SUM of each copy: both must have settled to their rails
  set last [lindex $rows end]
  foreach column {9 10 11 12 13 14 15 16} rising {0 1 0 1 1 0 1 0} {
    set level [lindex $last $column]
    if {$rising ? $level < 0.999 * $vdd : $level > 0.001 * $vdd} {
      error "hand run $folder: column $column ends at $level V"
    }
  }

  # one output rises on each edge, and the two groups share what is left
  set tin [expr {$start + 0.5 * $ramp}]
  set rising [expr {$load * $vdd * $vdd}]
  set unit [dict get $context units energy]
  set share {}
  foreach copy {1 2 3 4} {
    set energy [supply_energy $rows [expr {2 * $copy - 1}] [expr {2 * $copy}] $vdd $stop $tin]
    lappend share [expr {($energy - $rising) / 2 / $unit}]
  }
  lassign $share e1 e2 e3 e4
  return [dict create fall [expr {($e1 + $e2) / 2}] rise [expr {($e3 + $e4) / 2}]]
}

set fa [::gorse::char::context fa_1 tt_025C_1v80 -build [more_build [file join $scratch fa]]]
set two_when "(!B&CIN) | (B&!CIN)"

test simulation-8.1 {the hand energies of a 20 ns and a 40 ns window agree within a tenth of the tolerance} -body {
  set point [written_power tt_025C_1v80 COUT $two_when fall]
  set ::two_hand [two_output_energies $fa [dict get $point slew] [dict get $point load] 2e-8]
  set longer [two_output_energies $fa [dict get $point slew] [dict get $point load] 4e-8]
  lmap edge {rise fall} {
    expr {abs([dict get $longer $edge] - [dict get $::two_hand $edge]) <= 0.1 * 0.03 * abs([dict get $::two_hand $edge])}
  }
} -result {1 1}

# about 5.7 fJ against 12.1 fJ
test simulation-8.2 {the hand energies of A rising and A falling differ by more than ten tolerances} -body {
  set rise [dict get $::two_hand rise]
  set fall [dict get $::two_hand fall]
  expr {abs($rise - $fall) > 10 * 0.03 * max(abs($rise), abs($fall))}
} -result 1

test simulation-8.3 {written COUT fall_power of A (A falling, SUM rising later) against the hand deck} -body {
  agreement [dict get [written_power tt_025C_1v80 COUT $two_when fall] value] [dict get $::two_hand fall] 0.03
} -result agree

test simulation-8.4 {written COUT rise_power of A (A rising, SUM falling first) against the hand deck} -body {
  agreement [dict get [written_power tt_025C_1v80 COUT $two_when rise] value] [dict get $::two_hand rise] 0.03
} -result agree

test simulation-8.5 {written SUM rise_power of A (A falling, COUT falling first) against the hand deck} -body {
  agreement [dict get [written_power tt_025C_1v80 SUM $two_when rise] value] [dict get $::two_hand fall] 0.03
} -result agree

test simulation-8.6 {written SUM fall_power of A (A rising, COUT rising later) against the hand deck} -body {
  agreement [dict get [written_power tt_025C_1v80 SUM $two_when fall] value] [dict get $::two_hand rise] 0.03
} -result agree

# the scaled sample takes its energy from the anchor runs, each table on its own anchor slews
set cold [::gorse::char::context fa_1 tt_n40C_1v80 -build [more_build [file join $scratch cold]]]

test simulation-8.7 {written COUT fall_power of A at tt_n40C_1v80 against the hand deck} -body {
  set point [written_power tt_n40C_1v80 COUT $two_when fall]
  set hand [two_output_energies $cold [dict get $point slew] [dict get $point load] 4e-8]
  agreement [dict get $point value] [dict get $hand fall] 0.03
} -result agree

test simulation-8.8 {written SUM fall_power of A at tt_n40C_1v80 against the hand deck} -body {
  set point [written_power tt_n40C_1v80 SUM $two_when fall]
  set hand [two_output_energies $cold [dict get $point slew] [dict get $point load] 4e-8]
  agreement [dict get $point value] [dict get $hand rise] 0.03
} -result agree

# windows of an edge that switches two outputs

proc fa_job {output pin edge state} {
  foreach job [::gorse::char::arc_jobs $::fa] {
    if {[dict get $job output] eq $output && [dict get $job pin] eq $pin && [dict get $job edge] eq $edge &&
        [dict get $job state] eq $state} {
      return $job
    }
  }
  error "fa_1 has no job of $output from $pin $edge in state $state"
}

test window-9.1 {COUT's A fall with B low and CIN high switches SUM too, and SUM's switches COUT} -body {
  set jobs [::gorse::char::arc_jobs $fa]
  list [lmap job [::gorse::char::siblings $jobs [fa_job COUT A fall {B 0 CIN 1}]] {
      list [dict get $job output] [dict get $job out_edge] [dict get $job state]}] \
    [lmap job [::gorse::char::siblings $jobs [fa_job SUM A fall {B 0 CIN 1}]] {
      list [dict get $job output] [dict get $job out_edge] [dict get $job state]}]
} -result {{{SUM rise {B 0 CIN 1}}} {{COUT fall {B 0 CIN 1}}}}

test window-9.2 {SUM's A fall with B and CIN low switches no other output} -body {
  ::gorse::char::siblings [::gorse::char::arc_jobs $fa] [fa_job SUM A fall {B 0 CIN 0}]
} -result {}

set own_point {t0 1e-10 ramp 2e-10 window 1.5e-9 step 2e-11}

test window-9.3 {a slower other output widens the window; the step stays that of the own window} -body {
  set point [::gorse::char::cover_outputs $own_point [list [fa_job SUM A fall {B 0 CIN 1}]] 1e-9]
  list [dict get $point others] [format %.4g [dict get $point window]] [format %.4g [dict get $point step]]
} -result {{SUM rise} 4.3e-09 3.75e-12}

test window-9.4 {a faster other output leaves window and step alone, and is still waited for} -body {
  set point [::gorse::char::cover_outputs $own_point [list [fa_job SUM A fall {B 0 CIN 1}]] 2e-10]
  list [dict get $point others] [format %.4g [dict get $point window]] [format %.4g [dict get $point step]]
} -result {{SUM rise} 1.5e-09 2e-11}

test window-9.5 {a garbled settling time fails} -body {
  ::gorse::char::cover_outputs $own_point [list [fa_job SUM A fall {B 0 CIN 1}]] 1e-9x
} -returnCodes error -match glob -result {*non-numeric*}

# a made-up pilot at two loads: COUT settles in 1 ns, SUM in 3 ns at the lighter load, both twice that at the
# heavier; midway in load each point's window covers the slower of the two
test window-9.6 {sweep windows of both outputs of one edge follow the slower output at the point's load} -body {
  set cout [fa_job COUT A fall {B 0 CIN 1}]
  set sum [fa_job SUM A fall {B 0 CIN 1}]
  set pilot {}
  foreach job [list $cout $sum] settle {1e-9 3e-9} {
    foreach load {1e-15 3e-15} scale {1 2} {
      lappend pilot [dict merge $job [dict create load $load delay [expr {0.5 * $scale * $settle}] \
        slew [expr {0.5 * $scale * $settle}] moved {}]]
    }
  }
  set points [::gorse::char::sweep_points $fa $pilot [list [list $cout 1e-11 2e-15] [list $sum 1e-11 2e-15]]]
  lmap point $points {
    format %.4g [expr {([dict get $point window] - [dict get $point t0] - [dict get $point ramp]) / 4}]
  }
} -result {4.5e-09 4.5e-09}

file delete -force -- $scratch
cleanupTests
