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

proc ::gorse::scale::arc_name {context job} {
  set state [dict get $job state]
  set text "[dict get $context name] [dict get $job pin] [dict get $job edge] to [dict get $job output]\
    [dict get $job out_edge]"
  if {[dict size $state]} {
    append text " with [join [lmap {pin level} $state {string cat $pin=$level}] {, }]"
  }
  return $text
}

# input and output voltages of a corner's surfaces
proc ::gorse::scale::surface_axes {vdd {fineness 1}} {
  return [swept_axes $vdd $fineness input_step output_step]
}

# input, output and node voltages of a two-node stage's surfaces, each axis at the node step, the output
# and node axes reaching past the rails as the output axis of one node does
proc ::gorse::scale::volume_axes {vdd {fineness 1}} {
  lassign [swept_axes $vdd $fineness node_step node_step] inputs outputs
  return [list $inputs $outputs $outputs]
}

# the input axis from 0 to the supply and the output axis past each rail by the reach, at the steps of
# stage_surface that the names give, scaled with the supply
proc ::gorse::scale::swept_axes {vdd fineness input_name output_name} {
  set settings [stage_config stage_surface]
  foreach name [list $input_name $output_name reach at_supply] {
    if {![dict exists $settings $name] || ![string is double -strict [dict get $settings $name]]
        || [dict get $settings $name] <= 0} {
      error "stage_surface in config/stage.tcl needs a positive $name"
    }
  }
  set scale [expr {$vdd / [dict get $settings at_supply]}]
  set input_count [expr {max(2, round($fineness * $vdd / ([dict get $settings $input_name] * $scale)))}]
  set low [expr {-[dict get $settings reach] * $vdd}]
  set span [expr {(1 + 2 * [dict get $settings reach]) * $vdd}]
  set output_count [expr {max(2, round($fineness * $span / ([dict get $settings $output_name] * $scale)))}]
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

# the output's current of every stage given against its input and output voltage, swept in DC with the
# held pins at their levels; returns id -> {path digest inputs outputs currents deck}. A fineness of 2
# halves both steps. A forced inner node is a port of a copy of the netlist. A stage with a second node
# (a series node that the model carries) is swept against its input, output and node voltages on the
# forced copy with the node forced, and its surface adds nodes, node_path and node_currents, the
# current into the node
proc ::gorse::scale::sweep_stages {context stages folder {fineness 1}} {
  set vdd [dict get $context vdd]
  lassign [surface_axes $vdd $fineness] inputs outputs
  lassign [volume_axes $vdd $fineness] volume_inputs volume_outputs nodes
  set wanted {}
  foreach stage $stages {
    dict set wanted [dict get $stage id] $stage
  }

  # one deck for each output, since a swept output is held by a source that the others must not have,
  # and one for each forced input
  set decks {}
  set ports [dict get $context ports]
  set exposed {}
  dict for {id stage} $wanted {
    set second [second_of $stage]
    foreach node [list [dict get $stage input] [dict get $stage output] {*}$second] {
      if {$node ni $ports && ![dict exists $exposed $node]} {
        dict set exposed $node [expr {[dict exists $stage arc] ? [dict get $stage arc] : [dict get $context name]}]
      }
    }
    # each two-node surface runs in a deck of its own, since one takes tens of seconds
    set input [dict get $stage input]
    dict lappend decks [list [dict get $stage output] [expr {$input in $ports ? "" : $input}] $second \
      [expr {$second eq "" ? "" : $id}]] $id
  }
  set texts {}
  set order {}
  dict for {deck ids} $decks {
    lassign $deck output forced_input second
    set node [::gorse::char::node $output]
    set lines {}
    set number 0
    foreach id $ids {
      set stage [dict get $wanted $id]
      incr number
      dict for {pin level} [dict get $stage held] {
        lappend lines "alter v[::gorse::char::node $pin] dc = [::gorse::char::spice_number [expr {$level * $vdd}]]"
      }
      set source [expr {$forced_input eq "" ? "v[::gorse::char::node [dict get $stage input]]"
        : "vforce_[::gorse::char::node $forced_input]"}]
      if {$second ne ""} {
        lappend lines {*}[volume_lines $node $source $second $number $vdd $volume_inputs $volume_outputs $nodes]
      } else {
        lappend lines [sweep_line $node $source $vdd $inputs $outputs] \
          "wrdata surface_$number.txt i(vsurface_$node)" \
          "let rows = length(i(vsurface_$node))" \
          "echo point $number rows=\$&rows" \
          "destroy all"
      }
      lappend order [list $id $number [llength $texts] $deck]
    }
    if {$forced_input eq "" && $second eq "" && $output in $ports} {
      set fields [list inputs [::gorse::char::dc_sources [dict get $context inputs]] \
        outputs "vsurface_$node $node 0 dc 0" points [join $lines \n]]
      lappend texts [::gorse::char::deck [dict merge $context [dict create replaced [stage_config stage_options]]] \
        surface.sp $fields]
      continue
    }
    # the copy keeps the devices that set the stage's current, since a DC point of fa_1 whole costs
    # several times one of its SUM inverter
    set nodes_forced [lmap forced [list $output $forced_input $second] {
      expr {$forced ni [list {*}$ports ""] ? $forced : [continue]}
    }]
    set text [::gorse::char::read_text [dict get $context netlist]]
    set kept [stage_devices [::gorse::char::subckt_devices $text] $ports $output $forced_input $second]
    set name [join [list $output {*}$forced_input] .]
    if {$second ne ""} {
      append name .node.$second
    }
    set path [file join $folder forced.$name.spice]
    set chosen {}
    foreach forced $nodes_forced {
      dict set chosen $forced [dict get $exposed $forced]
    }
    write_shared $path [forced_netlist $text [dict get $context name] $chosen $kept]
    set sources [list "vsurface_$node $node 0 dc 0"]
    foreach forced [list $forced_input $second] {
      if {$forced ne ""} {
        lappend sources "vforce_[::gorse::char::node $forced] [::gorse::char::node $forced] 0 dc 0"
      }
    }
    lappend texts [forced_deck $context $path [dict keys $chosen] [join $sources \n] [join $lines \n]]
  }
  set folders [::gorse::char::run_decks $texts -root [dict get $context runs]]

  set found {}
  foreach entry $order {
    lassign $entry id number deck key
    set run [lindex $folders $deck]
    set deck_path [file join $run deck.sp]
    set printed [::gorse::char::read_points [file join $run ngspice.log] [llength [dict get $decks $key]] rows]
    set rows [dict get [lindex $printed $number-1] rows]
    set second [lindex $key 2]
    set title "$id of [dict get $context name] at [dict get $context corner]"
    if {$second eq ""} {
      set expected [expr {[llength $inputs] * [llength $outputs]}]
    } else {
      set expected [expr {[llength $volume_inputs] * [llength $volume_outputs]}]
    }
    if {$rows != $expected} {
      stage_error "the current surface $id of $deck_path has $rows points, not $expected: the DC sweep did not finish"
    }
    if {$second eq ""} {
      set currents [read_surface [file join $run surface_$number.txt] $expected $deck_path]
      set path [file join $folder $id.table]
      write_shared $path [surface_text $inputs $outputs $currents $title]
      dict set found $id [dict create path $path digest [::gorse::char::digest_text [::gorse::char::read_text $path]] \
        inputs $inputs outputs $outputs currents $currents deck $deck_path]
      continue
    }
    lassign [read_volume [file join $run volume_$number.txt] [expr {$expected * [llength $nodes]}] $deck_path] \
      currents node_currents
    set path [file join $folder $id.table]
    set node_path [file join $folder $id.node.table]
    write_shared $path [volume_text $volume_inputs $volume_outputs $nodes $currents "the output, $title"]
    write_shared $node_path [volume_text $volume_inputs $volume_outputs $nodes $node_currents "$second, $title"]
    set digest [::gorse::char::digest_text "[::gorse::char::read_text $path][::gorse::char::read_text $node_path]"]
    dict set found $id [dict create path $path node_path $node_path digest $digest second $second \
      inputs $volume_inputs outputs $volume_outputs nodes $nodes currents $currents node_currents $node_currents \
      deck $deck_path]
  }
  return $found
}

# the DC sweep of a surface, the output fastest
proc ::gorse::scale::sweep_line {node source vdd inputs outputs} {
  set output_step [expr {[lindex $outputs 1] - [lindex $outputs 0]}]
  set input_step [expr {[lindex $inputs 1] - [lindex $inputs 0]}]
  return "dc vsurface_$node [::gorse::char::spice_number [lindex $outputs 0]]\
    [::gorse::char::spice_number [lindex $outputs end]] [::gorse::char::spice_number $output_step]\
    $source 0 [::gorse::char::spice_number $vdd] [::gorse::char::spice_number $input_step]"
}

# the second node a stage's model carries, or none
proc ::gorse::scale::second_of {stage} {
  if {[dict exists $stage second] && [dict get $stage second] ne ""} {
    return [dict get $stage second]
  }
  return ""
}

# control lines of a two-node surface: the DC sweep of output and input at each node voltage, every
# sweep appended to one file of the output's and the node's currents, node slowest and output fastest
proc ::gorse::scale::volume_lines {node source second number vdd inputs outputs nodes} {
  set forced vforce_[::gorse::char::node $second]
  set lines [list "unset appendwrite"]
  set count 0
  foreach value $nodes {
    incr count
    lappend lines "alter $forced dc = [::gorse::char::spice_number $value]" \
      [sweep_line $node $source $vdd $inputs $outputs] \
      "wrdata volume_$number.txt i(vsurface_$node) i($forced)"
    if {$count == 1} {
      lappend lines "set appendwrite"
    }
    if {$count == [llength $nodes]} {
      lappend lines "let rows = length(i(vsurface_$node))" "echo point $number rows=\$&rows"
    }
    lappend lines "destroy all"
  }
  lappend lines "unset appendwrite"
  return $lines
}

# a surface deck on the forced copy: its supplies are sources of its own, its pins are DC sources and
# every exposed node is a net of the deck, forced where sources names it
proc ::gorse::scale::forced_deck {context netlist nodes sources points} {
  variable root
  set ports {}
  foreach port [dict get $context ports] {
    lappend ports [expr {$port in {VPWR VGND VPB VNB} ? "forced_[string tolower $port]" : [::gorse::char::node $port]}]
  }
  foreach node $nodes {
    lappend ports [::gorse::char::node $node]
  }
  set options [::gorse::char::spice_options [stage_config stage_options]]
  return [::gorse::char::fill_template [file join $root decks forced_surface.sp] [list cell [dict get $context name] \
    corner [dict get $context corner] models [dict get $context models] netlist [file normalize $netlist] \
    temperature [dict get $context temperature] options $options supply [dict get $context vdd] \
    inputs [::gorse::char::dc_sources [dict get $context inputs]] forced $sources ports [join $ports " "] points $points]]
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

# wrdata's rows of a two-node surface, the output voltage, the output's current and the node's current;
# returns both current lists, node voltage slowest and output voltage fastest
proc ::gorse::scale::read_volume {path count deck} {
  if {![file readable $path]} {
    stage_error "the two-node surface of $deck was never written ($path is missing)"
  }
  set currents {}
  set node_currents {}
  set number 0
  foreach line [split [::gorse::char::read_text $path] \n] {
    incr number
    if {[string trim $line] eq ""} {
      continue
    }
    if {[scan $line " %g %g %g %s" voltage current node_current extra] != 3
        || ![string is double -strict $current] || ![string is double -strict $node_current]
        || [string match -nocase *inf* $line] || [string match -nocase *nan* $line]} {
      stage_error "the two-node surface of $deck: $path line $number holds '$line', not a voltage and two finite currents"
    }
    lappend currents $current
    lappend node_currents $node_current
  }
  if {[llength $currents] != $count} {
    stage_error "the two-node surface of $deck: $path holds [llength $currents] points, not $count"
  }
  return [list $currents $node_currents]
}

# table3D's file: the input voltage is x, the output voltage y and the node voltage z, one table for each
# z of one row for each y
proc ::gorse::scale::volume_text {inputs outputs nodes currents title} {
  set lines [list "* current into $title" "*x" [llength $inputs] "*y" [llength $outputs] "*z" [llength $nodes] \
    "*x row" [join [lmap value $inputs {format %.6g $value}] " "] \
    "*y column" [join [lmap value $outputs {format %.6g $value}] " "] \
    "*z tables" [join [lmap value $nodes {format %.6g $value}] " "]]
  set output_count [llength $outputs]
  set input_count [llength $inputs]
  for {set layer 0} {$layer < [llength $nodes]} {incr layer} {
    lappend lines "*table [format %.6g [lindex $nodes $layer]]"
    set base [expr {$layer * $input_count * $output_count}]
    for {set row 0} {$row < $output_count} {incr row} {
      set values {}
      for {set column 0} {$column < $input_count} {incr column} {
        lappend values [format %.8e [lindex $currents [expr {$base + $column * $output_count + $row}]]]
      }
      lappend lines [join $values " "]
    }
  }
  return "[join $lines \n]\n"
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

# current of a two-node surface into its output, or with which node into its node, trilinear as table3D
# takes it
proc ::gorse::scale::volume_current {surface vin vout vnode {which output}} {
  set inputs [dict get $surface inputs]
  set outputs [dict get $surface outputs]
  set nodes [dict get $surface nodes]
  set currents [dict get $surface [expr {$which eq "node" ? "node_currents" : "currents"}]]
  set output_count [llength $outputs]
  set layer_size [expr {[llength $inputs] * $output_count}]
  set column [interval_of $inputs $vin]
  set row [interval_of $outputs $vout]
  set layer [interval_of $nodes $vnode]
  set x [expr {($vin - [lindex $inputs $column]) / ([lindex $inputs $column+1] - [lindex $inputs $column])}]
  set y [expr {($vout - [lindex $outputs $row]) / ([lindex $outputs $row+1] - [lindex $outputs $row])}]
  set z [expr {($vnode - [lindex $nodes $layer]) / ([lindex $nodes $layer+1] - [lindex $nodes $layer])}]
  set value 0.0
  foreach dx {0 1} wx [list [expr {1 - $x}] $x] {
    foreach dy {0 1} wy [list [expr {1 - $y}] $y] {
      foreach dz {0 1} wz [list [expr {1 - $z}] $z] {
        set at [expr {($layer + $dz) * $layer_size + ($column + $dx) * $output_count + $row + $dy}]
        set value [expr {$value + $wx * $wy * $wz * [lindex $currents $at]}]
      }
    }
  }
  return $value
}

# current into a stage's output, a two-node stage's with its node ahead of the output by the voltage given,
# since the node's current reaches the output through its own device
proc ::gorse::scale::stage_current {surface vin vout {ahead 0.0}} {
  if {[dict exists $surface nodes]} {
    return [volume_current $surface $vin $vout [expr {$vout + $ahead}]]
  }
  return [surface_current $surface $vin $vout]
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

# the two-node surfaces of a stage at the reference and at the target must lie on the same axes, scaled
# with the supply, since the fit at one is played at the other
proc ::gorse::scale::check_volume_axes {reference target reference_surface target_surface arc} {
  set ratio [expr {[dict get $target vdd] / double([dict get $reference vdd])}]
  foreach axis {inputs outputs nodes} {
    set before [dict get $reference_surface $axis]
    set after [dict get $target_surface $axis]
    set same [expr {[llength $before] == [llength $after]}]
    foreach value $before other $after {
      if {$same && abs($other - $ratio * $value) > 1e-6 * [dict get $target vdd]} {
        set same 0
      }
    }
    if {!$same} {
      stage_error "$arc: the $axis of the two-node surfaces of its second node [dict get $reference_surface second]\
        differ between [dict get $reference corner] ([llength $before] from [format %.4g [lindex $before 0]] to\
        [format %.4g [lindex $before end]] V) and [dict get $target corner] ([llength $after] from\
        [format %.4g [lindex $after 0]] to [format %.4g [lindex $after end]] V)"
    }
  }
}

# after the input's edge, half way up the output, the stage must drive toward the output's edge, with a
# second node a quarter of the supply ahead of the output; that node a quarter of the supply behind the
# output must be driven the same way
proc ::gorse::scale::check_stage_sign {context surface stage arc} {
  set vdd [dict get $context vdd]
  set level [expr {[dict get $stage in_edge] eq "rise" ? 1.0 : 0.0}]
  set out_edge [dict get $stage out_edge]
  set wanted [expr {$out_edge eq "rise" ? 1 : -1}]
  set current [stage_current $surface [expr {$level * $vdd}] [expr {0.5 * $vdd}] [expr {0.25 * $wanted * $vdd}]]
  set output [dict get $stage output]
  set where [expr {$output in [dict get $context ports] ? "the output" : "the inner node $output"}]
  if {!($wanted * $current > 0)} {
    stage_error "$arc: the current surface of [dict get $surface deck] gives [format %.4g $current] A into\
      $where at half the supply after the input's edge, the wrong sign for a $out_edge output"
  }
  if {![dict exists $surface nodes]} {
    return
  }
  set behind [expr {(0.5 - 0.25 * $wanted) * $vdd}]
  set current [volume_current $surface [expr {$level * $vdd}] [expr {0.5 * $vdd}] $behind node]
  if {!($wanted * $current > 0)} {
    stage_error "$arc: the node surface of [dict get $surface deck] gives [format %.4g $current] A into the second\
      node [dict get $surface second] at [format %.4g $behind] V with $where at half the supply after the input's edge,\
      the wrong sign for a node that follows a $out_edge output"
  }
}

# the stage deck: each numbered job's chain of surfaces in table2D sources, each into a node of its own,
# and a stage with a second node in two table3D sources, one into its output and one into the node.
# C is the node's whole capacitance with the stage's input held, and the input injects Cc dVin/dt through
# a sensed capacitor; a grounded and a coupling capacitor would need a negative grounded part wherever the
# coupling exceeds the node's whole capacitance, as on inv_1. A later stage senses its input through a
# buffer, since its C and Cc were fitted on a node that the next stage's coupling did not load. The last
# stage carries the table's load when it drives the job's output, and a disable's output its pull
proc ::gorse::scale::stage_deck {context surfaces numbered points} {
  variable root
  set lines {}
  set digests {}
  set vdd [dict get $context vdd]
  foreach {number job} $numbered {
    set chain [job_chain $job]
    set last [expr {[llength $chain] - 1}]
    lappend lines "vin_$number in_$number 0 pwl(0 0 1 0)"
    set position -1
    foreach stage $chain {
      incr position
      set surface [dict get $surfaces [dict get $stage id]]
      lappend digests [dict get $surface digest]
      lassign [stage_names $number $position $last] suffix node input
      if {[dict exists $surface nodes]} {
        lappend lines "astage_$suffix $input $node series_$suffix %id(0 $node) surface_$suffix" \
          ".model surface_$suffix table3d (offset=0 gain=1 order=2 file=\"[file normalize [dict get $surface path]]\")" \
          "aseries_$suffix $input $node series_$suffix %id(0 series_$suffix) series_surface_$suffix" \
          ".model series_surface_$suffix table3d (offset=0 gain=1 order=2\
            file=\"[file normalize [dict get $surface node_path]]\")" \
          "cseries_$suffix series_$suffix 0 1e-15" \
          ".nodeset v(series_$suffix)=[::gorse::char::spice_number [series_start $surface $stage $vdd]]"
      } else {
        lappend lines "astage_$suffix $input $node %id(0 $node) surface_$suffix" \
          ".model surface_$suffix table2d (offset=0 gain=1 order=2 file=\"[file normalize [dict get $surface path]]\")"
      }
      lappend lines "cnode_$suffix $node 0 1e-15"
      if {$position == $last && [loaded $job]} {
        lappend lines "cload_$number $node 0 1e-15"
      }
      if {$position > 0} {
        lappend lines "ebuffer_$suffix buffer_$suffix 0 $input 0 1"
        set input buffer_$suffix
      }
      lappend lines "ccouple_$suffix $input sense_$suffix 1e-16" "vsense_$suffix sense_$suffix 0 0" \
        "fcouple_$suffix 0 $node vsense_$suffix 1"
    }
    if {[loaded $job] && [dict get $job type] in {three_state_enable three_state_disable}} {
      set far [::gorse::char::spice_number [expr {(1 - [dict get $job data]) * $vdd}]]
      if {[dict get $job type] eq "three_state_disable"} {
        lappend lines "rpull_$number out_$number pull_$number [::gorse::char::spice_number [dict get $context pull]]" \
          "vpull_$number pull_$number 0 dc $far"
      } else {
        # the output is held at the other rail until the enable, as the arc deck holds it
        lappend lines ".ic v(out_$number)=$far"
      }
    }
  }
  return [::gorse::char::fill_template [file join $root decks stage_model.sp] [list cell [dict get $context name] \
    corner [dict get $context corner] digest [::gorse::char::digest_text [join $digests]] \
    temperature [dict get $context temperature] options [stage_options] stages [join $lines \n] points $points]]
}

# DC level of a second node before the edge, where its current crosses zero with the input and output at
# their levels, or the output's level where it does not. A node that only leakage holds leaves the
# operating point a nearly singular matrix without this guess
proc ::gorse::scale::series_start {surface stage vdd} {
  set vin [expr {[dict get $stage in_edge] eq "rise" ? 0.0 : $vdd}]
  set vout [expr {[dict get $stage out_edge] eq "rise" ? 0.0 : $vdd}]
  set nodes [dict get $surface nodes]
  set previous ""
  foreach vnode $nodes {
    set current [volume_current $surface $vin $vout $vnode node]
    if {$previous ne "" && ($current <= 0) != ($previous <= 0)} {
      return [expr {$last + ($vnode - $last) * $previous / ($previous - $current)}]
    }
    set previous $current
    set last $vnode
  }
  return $vout
}

# element suffix, node and input of a chain's stage; the last stage keeps the job's own names
proc ::gorse::scale::stage_names {number position last} {
  set suffix [expr {$position == $last ? $number : "${number}_$position"}]
  set node [expr {$position == $last ? "out_$number" : "node_${number}_$position"}]
  set input [expr {$position == 0 ? "in_$number" : "node_${number}_[expr {$position - 1}]"}]
  return [list $suffix $node $input]
}

# a chain that ends at the job's output, rather than at an inner node whose stage is being fitted
proc ::gorse::scale::loaded {job} {
  return [expr {[dict get [lindex [job_chain $job] end] output] eq [dict get $job output]}]
}

# one point of the stage deck: job number, slew, load, the capacitances of every stage (caps, each
# {C Cc}, {C Cc Cn} with a second node, or c and cc for a single stage) and window. The last node is timed
# with the library's thresholds when it is the job's output, a disable's from its start to a tenth of the
# supply toward the pull, and an inner node as the arc deck times it, at half the supply and between 20 and
# 80 per cent. A last stage with a second node also prints the node's level at the output's crossing
proc ::gorse::scale::stage_point_lines {context job number point index} {
  set vdd [dict get $context vdd]
  set thresholds [dict get $context thresholds]
  set chain [job_chain $job]
  set last [expr {[llength $chain] - 1}]
  set in_edge [dict get $job edge]
  set out_edge [dict get [lindex $chain end] out_edge]
  set loaded [loaded $job]
  set disable [expr {$loaded && [dict get $job type] eq "three_state_disable"}]
  lassign [dict get $job levels [dict get $job pin]] before after
  set ramp [::gorse::char::ramp_of $context [dict get $point slew] $in_edge]
  set t0 [expr {0.05 * $ramp + 1e-12}]
  set stop [expr {$t0 + $ramp + [dict get $point settle]}]
  set low [::gorse::char::spice_number [expr {$before * $vdd}]]
  set high [::gorse::char::spice_number [expr {$after * $vdd}]]
  set out "v(out_$index)"
  set in_mid [expr {$vdd * [dict get $thresholds input_$in_edge]}]
  if {$loaded} {
    set out_mid [expr {$vdd * [dict get $thresholds output_$out_edge]}]
    set lower [expr {$vdd * [dict get $thresholds lower_$out_edge]}]
    set upper [expr {$vdd * [dict get $thresholds upper_$out_edge]}]
    set derate [dict get $thresholds derate]
  } else {
    lassign [list [expr {0.5 * $vdd}] [expr {0.2 * $vdd}] [expr {0.8 * $vdd}] [dict get $thresholds derate]] \
      out_mid lower upper derate
  }
  set caps [expr {[dict exists $point caps] ? [dict get $point caps] : [list [list [dict get $point c] [dict get $point cc]]]}]
  if {[llength $caps] != [llength $chain]} {
    error "a stage-deck point gives [llength $caps] capacitance pairs for a chain of [llength $chain] stages"
  }
  foreach pair $caps stage $chain {
    set wanted [expr {[second_of $stage] eq "" ? 2 : 3}]
    if {[llength $pair] != $wanted} {
      error "a stage-deck point gives [llength $pair] capacitances for the stage to [dict get $stage output], which\
        takes $wanted"
    }
  }
  set step [expr {min($stop / 400.0, [dict get $point step])}]
  set lines {}
  set position -1
  foreach pair $caps {
    incr position
    lassign $pair c cc cn
    set suffix [lindex [stage_names $index $position $last] 0]
    lappend lines "alter cnode_$suffix = [::gorse::char::spice_number $c]" \
      "alter ccouple_$suffix = [::gorse::char::spice_number $cc]"
    if {$cn ne ""} {
      lappend lines "alter cseries_$suffix = [::gorse::char::spice_number $cn]"
    }
  }
  if {$loaded} {
    lappend lines "alter cload_$index = [::gorse::char::spice_number [dict get $point load]]"
  }
  lappend lines \
    "alter @vin_$index\[pwl\] = \[ 0 $low [::gorse::char::spice_number $t0] $low [::gorse::char::spice_number [expr {$t0 + $ramp}]] $high \]" \
    "tran [::gorse::char::spice_number [expr {$stop / 4000.0}]] [::gorse::char::spice_number $stop] 0 [::gorse::char::spice_number $step]" \
    "let vend = ${out}\[length(time)-1\]"

  # settled once the last node is past 98 per cent of its swing, a disable past its far slew threshold,
  # and every inner node past its own far slew level
  if {$disable} {
    lappend lines "meas tran vstart find $out at=[::gorse::char::spice_number $t0]"
    set unsettled [expr {$out_edge eq "rise" ? "vend < [::gorse::char::spice_number $upper]" : "vend > [::gorse::char::spice_number $lower]"}]
  } elseif {$out_edge eq "rise"} {
    set unsettled "vend < [::gorse::char::spice_number [expr {0.98 * $vdd}]]"
  } else {
    set unsettled "vend > [::gorse::char::spice_number [expr {0.02 * $vdd}]]"
  }
  set inner {}
  for {set position 0} {$position < $last} {incr position} {
    set node v([lindex [stage_names $index $position $last] 1])
    set edge [dict get [lindex $chain $position] out_edge]
    lappend lines "let vinner_$position = ${node}\[length(time)-1\]"
    append unsettled [expr {$edge eq "rise" ? " | vinner_$position < [::gorse::char::spice_number [expr {0.8 * $vdd}]]"
      : " | vinner_$position > [::gorse::char::spice_number [expr {0.2 * $vdd}]]"}]
    lappend inner "  meas tran inner_${position}_t when $node=[::gorse::char::spice_number [expr {0.5 * $vdd}]] cross=1" \
      "  meas tran inner_${position}_lower when $node=[::gorse::char::spice_number [expr {0.2 * $vdd}]] cross=1" \
      "  meas tran inner_${position}_upper when $node=[::gorse::char::spice_number [expr {0.8 * $vdd}]] cross=1" \
      "  let inner_${position}_delay = inner_${position}_t - tin" \
      "  let inner_${position}_slew = abs(inner_${position}_upper - inner_${position}_lower) / [::gorse::char::spice_number $derate]"
  }
  set words [list "delay=\$&delay" "slew=\$&slew"]
  if {[second_of [lindex $chain end]] ne ""} {
    lappend inner "  meas tran series_level find v(series_[lindex [stage_names $index $last $last] 0]) at=\$&tout"
    lappend words "series=\$&series_level"
  }
  for {set position 0} {$position < $last} {incr position} {
    lappend words "inner_${position}_delay=\$&inner_${position}_delay" "inner_${position}_slew=\$&inner_${position}_slew"
  }

  lappend lines "if $unsettled" "  echo point $number settled=0" else \
    "  meas tran tin when v(in_$index)=[::gorse::char::spice_number $in_mid] $in_edge=1"
  if {$disable} {
    set move [expr {($out_edge eq "rise" ? 0.1 : -0.1) * $vdd}]
    lappend lines "  let vmark = vstart + [::gorse::char::spice_number $move]" "  meas tran tout when $out=\$&vmark cross=1"
  } elseif {$loaded} {
    lappend lines "  meas tran tout when $out=[::gorse::char::spice_number $out_mid] $out_edge=1"
  } else {
    lappend lines "  meas tran tout when $out=[::gorse::char::spice_number $out_mid] cross=1"
  }
  set edge_word [expr {$loaded ? "$out_edge=1" : "cross=1"}]
  lappend lines \
    "  meas tran tlower when $out=[::gorse::char::spice_number $lower] $edge_word" \
    "  meas tran tupper when $out=[::gorse::char::spice_number $upper] $edge_word" \
    {*}$inner \
    "  let delay = tout - tin" \
    "  let slew = abs(tupper - tlower) / [::gorse::char::spice_number $derate]" \
    "  echo point $number settled=1 [join $words { }]" end "destroy all"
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
