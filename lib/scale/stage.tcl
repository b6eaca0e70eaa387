namespace eval ::gorse::scale {}

# a failure of the stage model itself, which leaves its cell out rather than stopping the flow
proc ::gorse::scale::stage_error {message} {
  return -code error -errorcode {GORSE STAGE} $message
}

proc ::gorse::scale::stage_config {name} {
  ::gorse::char::source_config stage
  if {![info exists ::gorse::config::$name]} {
    error "config/stage.tcl has no $name"
  }
  return [set ::gorse::config::$name]
}

# a job whose switching input drives its output stage, with no inner node on the way
proc ::gorse::scale::single_stage {job} {
  return [expr {[dict get $job type] eq "combinational" && [llength [dict get $job switching]] == 0}]
}

proc ::gorse::scale::arc_name {context job} {
  set state [dict get $job state]
  set text "[dict get $context name] [dict get $job pin] [dict get $job edge] to [dict get $job output]\
    [dict get $job out_edge]"
  if {[dict size $state]} {
    append text " with [join [lmap {pin level} $state {string cat $pin=$level}] {, }]"
  }
  return $text
}

# one surface serves both edges of a pin in one side state
proc ::gorse::scale::surface_id {job} {
  set words [list [dict get $job output] [dict get $job pin]]
  dict for {pin level} [dict get $job state] {
    lappend words $pin-$level
  }
  return [join $words .]
}

# input and output voltages of a corner's surfaces
proc ::gorse::scale::surface_axes {vdd {fineness 1}} {
  set settings [stage_config stage_surface]
  foreach name {input_step output_step reach at_supply} {
    if {![dict exists $settings $name] || ![string is double -strict [dict get $settings $name]]
        || [dict get $settings $name] <= 0} {
      error "stage_surface in config/stage.tcl needs a positive $name"
    }
  }
  set scale [expr {$vdd / [dict get $settings at_supply]}]
  set input_count [expr {max(2, round($fineness * $vdd / ([dict get $settings input_step] * $scale)))}]
  set low [expr {-[dict get $settings reach] * $vdd}]
  set span [expr {(1 + 2 * [dict get $settings reach]) * $vdd}]
  set output_count [expr {max(2, round($fineness * $span / ([dict get $settings output_step] * $scale)))}]
  set inputs {}
  for {set k 0} {$k <= $input_count} {incr k} {
    lappend inputs [expr {$vdd * $k / double($input_count)}]
  }
  set outputs {}
  for {set k 0} {$k <= $output_count} {incr k} {
    lappend outputs [expr {$low + $span * $k / double($output_count)}]
  }
  return [list $inputs $outputs]
}

proc ::gorse::scale::stage_options {} {
  return [::gorse::char::spice_options [stage_config stage_options]]
}

# the output's current against input and output voltage, swept in DC with the side inputs held, one
# surface for each output, pin and side state of the jobs given; returns id -> {path digest inputs outputs
# currents deck}. A fineness of 2 halves both steps
proc ::gorse::scale::sweep_surfaces {context jobs folder {fineness 1}} {
  set vdd [dict get $context vdd]
  lassign [surface_axes $vdd $fineness] inputs outputs
  set input_step [expr {[lindex $inputs 1] - [lindex $inputs 0]}]
  set output_step [expr {[lindex $outputs 1] - [lindex $outputs 0]}]
  set wanted {}
  foreach job $jobs {
    dict set wanted [surface_id $job] $job
  }

  # one deck for each output, since a swept output is held by a source that the others must not have
  set decks {}
  dict for {id job} $wanted {
    dict lappend decks [dict get $job output] $id
  }
  set texts {}
  set order {}
  dict for {output ids} $decks {
    set node [::gorse::char::node $output]
    set lines {}
    set number 0
    foreach id $ids {
      set job [dict get $wanted $id]
      incr number
      dict for {pin level} [dict get $job state] {
        lappend lines "alter v[::gorse::char::node $pin] dc = [::gorse::char::spice_number [expr {$level * $vdd}]]"
      }
      set source v[::gorse::char::node [dict get $job pin]]
      lappend lines "dc vsurface_$node [::gorse::char::spice_number [lindex $outputs 0]]\
        [::gorse::char::spice_number [lindex $outputs end]] [::gorse::char::spice_number $output_step]\
        $source 0 [::gorse::char::spice_number $vdd] [::gorse::char::spice_number $input_step]" \
        "wrdata surface_$number.txt i(vsurface_$node)" \
        "let rows = length(i(vsurface_$node))" \
        "echo point $number rows=\$&rows" \
        "destroy all"
      lappend order [list $id $number [llength $texts]]
    }
    set fields [list inputs [::gorse::char::dc_sources [dict get $context inputs]] \
      outputs "vsurface_$node $node 0 dc 0" points [join $lines \n]]
    lappend texts [::gorse::char::deck [dict merge $context [dict create replaced [stage_config stage_options]]] \
      surface.sp $fields]
  }
  set folders [::gorse::char::run_decks $texts -root [dict get $context runs]]

  set found {}
  foreach entry $order {
    lassign $entry id number deck
    set run [lindex $folders $deck]
    set deck_path [file join $run deck.sp]
    set printed [::gorse::char::read_points [file join $run ngspice.log] \
      [llength [dict get $decks [dict get $wanted $id output]]] rows]
    set rows [dict get [lindex $printed $number-1] rows]
    set expected [expr {[llength $inputs] * [llength $outputs]}]
    if {$rows != $expected} {
      stage_error "the current surface $id of $deck_path has $rows points, not $expected: the DC sweep did not finish"
    }
    set currents [read_surface [file join $run surface_$number.txt] $expected $deck_path]
    set path [file join $folder $id.table]
    write_shared $path [surface_text $inputs $outputs $currents "$id of [dict get $context name] at\
      [dict get $context corner]"]
    dict set found $id [dict create path $path digest [::gorse::char::digest_text [::gorse::char::read_text $path]] \
      inputs $inputs outputs $outputs currents $currents deck $deck_path]
  }
  return $found
}

# two targets of one reference write its surfaces at once, so each renames a file of its own into place
proc ::gorse::scale::write_shared {path text} {
  file mkdir [file dirname $path]
  set work $path.[pid].tmp
  set channel [open $work w]
  puts -nonewline $channel $text
  close $channel
  file rename -force $work $path
}

# wrdata's rows, the output voltage and the current, output voltage fastest
proc ::gorse::scale::read_surface {path count deck} {
  if {![file readable $path]} {
    stage_error "the current surface of $deck was never written ($path is missing)"
  }
  set currents {}
  set number 0
  foreach line [split [::gorse::char::read_text $path] \n] {
    incr number
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] == 0} {
      continue
    }
    if {[llength $words] != 2} {
      stage_error "the current surface of $deck: $path line $number holds '$line', not a voltage and a current"
    }
    foreach word $words {
      if {![::gorse::char::is_number $word] || [string match -nocase *inf* [scan $word %g]]} {
        stage_error "the current surface of $deck: $path line $number holds '$word', which is not a finite number"
      }
    }
    lappend currents [scan [lindex $words 1] %g]
  }
  if {[llength $currents] != $count} {
    stage_error "the current surface of $deck: $path holds [llength $currents] points, not $count"
  }
  return $currents
}

# table2D's file: the input voltage is x, the output voltage y, one row of currents for each y
proc ::gorse::scale::surface_text {inputs outputs currents title} {
  set lines [list "* current into the output of $title" "*x" [llength $inputs] "*y" [llength $outputs] \
    "*x row" [join [lmap value $inputs {format %.6g $value}] " "] \
    "*y column" [join [lmap value $outputs {format %.6g $value}] " "] "*table"]
  set count [llength $outputs]
  for {set row 0} {$row < $count} {incr row} {
    set values {}
    for {set column 0} {$column < [llength $inputs]} {incr column} {
      lappend values [format %.8e [lindex $currents [expr {$column * $count + $row}]]]
    }
    lappend lines [join $values " "]
  }
  return "[join $lines \n]\n"
}

# current of a surface, bilinear as table2D takes it, on axes of any steps
proc ::gorse::scale::surface_current {surface vin vout} {
  set inputs [dict get $surface inputs]
  set outputs [dict get $surface outputs]
  set currents [dict get $surface currents]
  set count [llength $outputs]
  set column [interval_of $inputs $vin]
  set row [interval_of $outputs $vout]
  set x [expr {($vin - [lindex $inputs $column]) / ([lindex $inputs $column+1] - [lindex $inputs $column])}]
  set y [expr {($vout - [lindex $outputs $row]) / ([lindex $outputs $row+1] - [lindex $outputs $row])}]
  set value 0.0
  foreach dx {0 1} wx [list [expr {1 - $x}] $x] {
    foreach dy {0 1} wy [list [expr {1 - $y}] $y] {
      set value [expr {$value + $wx * $wy * [lindex $currents [expr {($column + $dx) * $count + $row + $dy}]]}]
    }
  }
  return $value
}

# the interval of an increasing axis that holds a value, the first or last one beyond its ends
proc ::gorse::scale::interval_of {axis value} {
  set last [expr {[llength $axis] - 2}]
  for {set index 0} {$index < $last} {incr index} {
    if {$value < [lindex $axis $index+1]} {
      return $index
    }
  }
  return $last
}

# after the input's edge, half way up the output, the stage must drive toward the output's edge
proc ::gorse::scale::check_sign {context surface job} {
  set vdd [dict get $context vdd]
  set level [lindex [dict get $job levels [dict get $job pin]] 1]
  set current [surface_current $surface [expr {$level * $vdd}] [expr {0.5 * $vdd}]]
  set wanted [expr {[dict get $job out_edge] eq "rise" ? 1 : -1}]
  if {!($wanted * $current > 0)} {
    stage_error "[arc_name $context $job]: the current surface of [dict get $surface deck] gives [format %.4g $current] A into\
      the output at half the supply after the input's edge, the wrong sign for a [dict get $job out_edge] output"
  }
}

# the stage deck: each numbered job's surface in a table2D source into a node of its own. C is the node's
# whole capacitance with the input held, and the ramp injects Cc dVin/dt through a sensed capacitor; a
# grounded and a coupling capacitor would need a negative grounded part wherever the coupling exceeds
# the node's whole capacitance, as on inv_1
proc ::gorse::scale::stage_deck {context surfaces numbered points} {
  variable root
  set lines {}
  set digests {}
  foreach {number job} $numbered {
    set surface [dict get $surfaces [surface_id $job]]
    lappend digests [dict get $surface digest]
    lappend lines "vin_$number in_$number 0 pwl(0 0 1 0)" \
      "astage_$number in_$number out_$number %id(0 out_$number) surface_$number" \
      ".model surface_$number table2d (offset=0 gain=1 order=2 file=\"[file normalize [dict get $surface path]]\")" \
      "cnode_$number out_$number 0 1e-15" "cload_$number out_$number 0 1e-15" \
      "ccouple_$number in_$number sense_$number 1e-16" "vsense_$number sense_$number 0 0" \
      "fcouple_$number 0 out_$number vsense_$number 1"
  }
  return [::gorse::char::fill_template [file join $root decks stage_model.sp] [list cell [dict get $context name] \
    corner [dict get $context corner] digest [::gorse::char::digest_text [join $digests]] \
    temperature [dict get $context temperature] options [stage_options] stages [join $lines \n] points $points]]
}

# one point of the stage deck: job number, slew, load, C, Cc and window
proc ::gorse::scale::stage_point_lines {context job number point index} {
  set vdd [dict get $context vdd]
  set thresholds [dict get $context thresholds]
  set in_edge [dict get $job edge]
  set out_edge [dict get $job out_edge]
  lassign [dict get $job levels [dict get $job pin]] before after
  set ramp [::gorse::char::ramp_of $context [dict get $point slew] $in_edge]
  set t0 [expr {0.05 * $ramp + 1e-12}]
  set stop [expr {$t0 + $ramp + [dict get $point settle]}]
  set low [::gorse::char::spice_number [expr {$before * $vdd}]]
  set high [::gorse::char::spice_number [expr {$after * $vdd}]]
  set out "v(out_$index)"
  set in_mid [expr {$vdd * [dict get $thresholds input_$in_edge]}]
  set out_mid [expr {$vdd * [dict get $thresholds output_$out_edge]}]
  set lower [expr {$vdd * [dict get $thresholds lower_$out_edge]}]
  set upper [expr {$vdd * [dict get $thresholds upper_$out_edge]}]
  set step [expr {min($stop / 400.0, [dict get $point step])}]
  set lines [list "alter cnode_$index = [::gorse::char::spice_number [dict get $point c]]" \
    "alter ccouple_$index = [::gorse::char::spice_number [dict get $point cc]]" \
    "alter cload_$index = [::gorse::char::spice_number [dict get $point load]]" \
    "alter @vin_$index\[pwl\] = \[ 0 $low [::gorse::char::spice_number $t0] $low [::gorse::char::spice_number [expr {$t0 + $ramp}]] $high \]" \
    "tran [::gorse::char::spice_number [expr {$stop / 4000.0}]] [::gorse::char::spice_number $stop] 0 [::gorse::char::spice_number $step]" \
    "let vend = ${out}\[length(time)-1\]"]
  if {$out_edge eq "rise"} {
    lappend lines "if vend < [::gorse::char::spice_number [expr {0.98 * $vdd}]]"
  } else {
    lappend lines "if vend > [::gorse::char::spice_number [expr {0.02 * $vdd}]]"
  }
  lappend lines "  echo point $number settled=0" else \
    "  meas tran tin when v(in_$index)=[::gorse::char::spice_number $in_mid] $in_edge=1" \
    "  meas tran tout when $out=[::gorse::char::spice_number $out_mid] $out_edge=1" \
    "  meas tran tlower when $out=[::gorse::char::spice_number $lower] $out_edge=1" \
    "  meas tran tupper when $out=[::gorse::char::spice_number $upper] $out_edge=1" \
    "  let delay = tout - tin" \
    "  let slew = abs(tupper - tlower) / [::gorse::char::spice_number [dict get $thresholds derate]]" \
    "  echo point $number settled=1 delay=\$&delay slew=\$&slew" end "destroy all"
  return $lines
}

# the stage model at every point given, each {job slew load c cc settle step}, with job an index into
# jobs; each job runs in a deck of its own, since an idle table2D source still costs its lookups at every
# time step. A point that has not settled runs again with a longer window, four times at most
proc ::gorse::scale::run_stage {context surfaces jobs points} {
  set results [lrepeat [llength $points] {}]
  set pending {}
  for {set index 0} {$index < [llength $points]} {incr index} {
    lappend pending $index
  }
  for {set attempt 0} {[llength $pending] > 0} {incr attempt} {
    if {$attempt > 4} {
      error "[dict get $context name] at [dict get $context corner]: [llength $pending] stage-model points never settled\
        after four doublings of their window"
    }
    set by_job {}
    foreach index $pending {
      dict lappend by_job [dict get [lindex $points $index] job] $index
    }
    set texts {}
    set order {}
    dict for {job_index indices} $by_job {
      set lines {}
      set number 0
      foreach index $indices {
        set point [lindex $points $index]
        dict set point settle [expr {[dict get $point settle] * pow(4, $attempt)}]
        lappend lines {*}[stage_point_lines $context [lindex $jobs $job_index] [incr number] $point $job_index]
      }
      lappend texts [stage_deck $context $surfaces [list $job_index [lindex $jobs $job_index]] [join $lines \n]]
      lappend order $indices
    }
    set folders [::gorse::char::run_decks $texts -root [dict get $context runs]]
    set still {}
    foreach folder $folders indices $order {
      set found [::gorse::char::read_points [file join $folder ngspice.log] [llength $indices] settled]
      set number 0
      foreach index $indices values $found {
        incr number
        if {[dict get $values settled] != 1} {
          lappend still $index
          continue
        }
        foreach name {delay slew} {
          if {![dict exists $values $name]} {
            error "the stage deck [file join $folder deck.sp] printed no $name for its point $number"
          }
        }
        lset results $index [dict merge [lindex $points $index] $values]
      }
    }
    set pending [lsort -integer $still]
  }
  return $results
}
