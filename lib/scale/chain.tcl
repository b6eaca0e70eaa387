namespace eval ::gorse::scale {}

# the stages of a job for the current-source model, from its switching input to its output, each
# {id input in_edge output out_edge held}: held gives the pins that its surface keeps at their levels,
# and a later stage keeps the switching pin at its final level while its own input is forced. A
# disable's output is moved by the test's pull, so its stage is the network that the edge turns off
proc ::gorse::scale::model_chain {context devices job entry} {
  set off [expr {[dict get $job type] eq "three_state_disable"}]
  try {
    lassign [::gorse::model::stage_chain $devices [dict get $job pin] [dict get $job edge] [dict get $job output] \
      [dict get $job out_edge] [dict get $entry delay] [crossings $entry] $off] nodes edges
  } on error {message} {
    stage_error "[arc_name $context $job]: $message"
  }
  lappend nodes [dict get $job output]
  lappend edges [dict get $job out_edge]
  set final [dict create [dict get $job pin] [lindex [dict get $job levels [dict get $job pin]] 1]]
  set chain {}
  set input [dict get $job pin]
  set in_edge [dict get $job edge]
  set held [dict get $job state]
  set ports [dict get $context ports]
  set last [lindex $nodes end]
  foreach node $nodes edge $edges {
    set stage [dict create input $input in_edge $in_edge output $node out_edge $edge \
      held [held_pins $devices $node $input $held]]
    dict set stage id [stage_surface_id $stage]
    dict set stage arc [arc_name $context $job]
    # a disable's output stage turns off, so the node it carries is the one cut off after the edge
    set moment [expr {$off && $node eq $last ? 1 : 0}]
    set levels [dict merge [dict get $job state] [dict map {pin pair} [dict get $job levels] {lindex $pair $moment}]]
    try {
      dict set stage series [series_node $devices $ports $node $levels]
    } on error {message} {
      stage_error "[arc_name $context $job]: $message"
    }
    lappend chain $stage
    set input $node
    set in_edge $edge
    set held [dict merge $held $final]
  }
  return $chain
}

# the held pins that gate a stage's own networks; where an inner node other than the stage's input gates
# them, its DC level follows every pin, so all stay held. Pins that no device of the stage sees would only
# repeat its surface (fa_1's SUM inverter under each of its twelve states)
proc ::gorse::scale::held_pins {devices node input held} {
  set gates {}
  foreach polarity {n p} {
    foreach device [dict get [::gorse::model::pull_network $devices $node $polarity] devices] {
      lappend gates [lindex $device 2]
    }
  }
  foreach gate $gates {
    if {$gate ne $input && ![dict exists $held $gate]} {
      return $held
    }
  }
  return [dict filter $held script {pin level} {expr {$pin in $gates}}]
}

# the single stage of a job whose input drives its output, as the tests and the first stage model gave it
proc ::gorse::scale::output_stage {job} {
  set stage [dict create input [dict get $job pin] in_edge [dict get $job edge] output [dict get $job output] \
    out_edge [dict get $job out_edge] held [dict get $job state]]
  dict set stage id [stage_surface_id $stage]
  return $stage
}

proc ::gorse::scale::job_chain {job} {
  if {[dict exists $job chain]} {
    return [dict get $job chain]
  }
  return [list [output_stage $job]]
}

# one surface serves both edges of a stage's input with the same pins held and the same second node
proc ::gorse::scale::stage_surface_id {stage} {
  set words [list [dict get $stage output] [dict get $stage input]]
  dict for {pin level} [dict get $stage held] {
    lappend words $pin-$level
  }
  if {[second_of $stage] ne ""} {
    lappend words node-[second_of $stage]
  }
  return [join $words .]
}

# the stage's series node taken as its second node, with the surface id that goes with it
proc ::gorse::scale::with_second_node {stage} {
  if {[dict get $stage series] eq ""} {
    return $stage
  }
  dict set stage second [dict get $stage series]
  dict set stage id [stage_surface_id $stage]
  return $stage
}

proc ::gorse::scale::chain_text {chain} {
  return [join [lmap stage $chain {dict get $stage output}] " to "]
}

# every inner node of a chain must have its crossing and slew in the reference's runs, since its stage
# is fitted on them
proc ::gorse::scale::check_recorded {context job chain entries} {
  foreach stage [lrange $chain 0 end-1] {
    set node [dict get $stage output]
    foreach entry $entries {
      foreach key [list ${node}_delay ${node}_slew] {
        if {![dict exists $entry $key]} {
          stage_error "[arc_name $context $job]: the inner node $node of its chain [chain_text $chain] is missing from\
            the reference's recorded crossings (no $key at slew [dict get $entry input_slew], load [dict get $entry load])"
        }
      }
    }
  }
}

# the chain found at the target's anchors must pass the same nodes as the reference's
proc ::gorse::scale::check_target_chain {context job reference target} {
  set before [lmap stage $reference {dict get $stage output}]
  set after [lmap stage $target {dict get $stage output}]
  if {$before eq $after} {
    return
  }
  set count [expr {max([llength $before], [llength $after])}]
  for {set index 0} {$index < $count} {incr index} {
    if {[lindex $before $index] ne [lindex $after $index]} {
      break
    }
  }
  set node [expr {[lindex $before $index] ne "" ? [lindex $before $index] : "no node"}]
  set other [expr {[lindex $after $index] ne "" ? [lindex $after $index] : "no node"}]
  stage_error "[arc_name $context $job]: its chain has [llength $before] stages at the reference\
    ([chain_text $reference]) and [llength $after] at [dict get $context corner] ([chain_text $target]);\
    stage [expr {$index + 1}] ends at $node at the reference and at $other at the target"
}

# the devices that set the current into a stage's output while its input is forced: the networks of the
# output, and of every inner node other than the input that gates them, each to its rails. A second node
# keeps every device whose channel ends at it
proc ::gorse::scale::stage_devices {devices ports node input {second ""}} {
  set kept {}
  set seen {}
  set pending [list $node]
  if {$second ne ""} {
    foreach device $devices {
      lassign $device name drain gate source
      if {$second in [list $drain $source]} {
        lappend kept $device
        if {$gate ni $ports && $gate ne $input} {
          lappend pending $gate
        }
      }
    }
  }
  while {[llength $pending]} {
    set pending [lassign $pending current]
    if {$current in $seen} {
      continue
    }
    lappend seen $current
    foreach polarity {n p} {
      foreach device [dict get [::gorse::model::pull_network $devices $current $polarity] devices] {
        if {$device ni $kept} {
          lappend kept $device
        }
        set gate [lindex $device 2]
        if {$gate ni $ports && $gate ne $input && $gate ni $seen} {
          lappend pending $gate
        }
      }
    }
  }
  return [lmap device $kept {lindex $device 0}]
}

# the cell's netlist with the given inner nodes as ports of its subcircuit, renamed NAME_forced, so that
# a source can force them; exposed maps each node to the arc that needs it, for the message. With kept,
# only the devices it names stay
proc ::gorse::scale::forced_netlist {text name exposed {kept ""}} {
  set ports [::gorse::char::subckt_ports $text]
  set connected {}
  foreach device [::gorse::char::subckt_devices $text] {
    lappend connected {*}[lrange $device 1 4]
  }
  dict for {node arc} $exposed {
    if {$node in $ports} {
      error "$arc: $node is already a port of $name, not an inner node to force"
    }
    if {$node ni $connected} {
      stage_error "$arc: the forced copy of $name cannot expose the inner node $node, which no device of its\
        subcircuit connects"
    }
  }
  set lines {}
  set found 0
  foreach line [split $text \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> subckt rest]} {
      set line ".subckt ${name}_forced $rest [join [dict keys $exposed] { }]"
      set found 1
    } elseif {$kept ne "" && [regexp -nocase {^\s*(x\S*)\s} $line -> device] && $device ni $kept} {
      continue
    }
    lappend lines $line
  }
  if {!$found} {
    error "the netlist of $name has no .subckt line"
  }
  set kept_text [expr {$kept eq "" ? "" : " and only the devices [join $kept {, }]"}]
  return "* forced copy of $name with its inner nodes [join [dict keys $exposed] {, }] as ports$kept_text,\
    written by gorse scale\n[join $lines \n]"
}

# a device conducts where its gate's level is known and turns it on
proc ::gorse::scale::conducting {device known} {
  set gate [lindex $device 2]
  if {![dict exists $known $gate] || [dict get $known $gate] eq ""} {
    return 0
  }
  return [expr {[string match *nfet* [lindex $device 5]] ? [dict get $known $gate] == 1 : [dict get $known $gate] == 0}]
}

# the nets that conducting devices join to a node, the rails and the stops where reached but never passed
# through, each with the fewest devices in series from the node
proc ::gorse::scale::joined {devices known node {stops {}}} {
  set rails [list VPWR VGND {*}$stops]
  set depth [dict create $node 0]
  set frontier [list $node]
  while {[llength $frontier]} {
    set next {}
    foreach device $devices {
      if {![conducting $device $known]} {
        continue
      }
      lassign $device name drain gate source
      foreach {here there} [list $drain $source $source $drain] {
        if {$here in $frontier && ![dict exists $depth $there]} {
          dict set depth $there [expr {[dict get $depth $here] + 1}]
          if {$there ni $rails} {
            lappend next $there
          }
        }
      }
    }
    set frontier $next
  }
  return $depth
}

# DC levels of the inner nodes with the pins at the levels given: a node that conducting devices join to
# one rail alone takes its level, and one joined to neither or to both stays unknown
proc ::gorse::scale::switch_levels {devices levels} {
  set known [dict merge {VPWR 1 VGND 0} $levels]
  set nodes {}
  foreach device $devices {
    foreach net [list [lindex $device 1] [lindex $device 3]] {
      if {$net ni {VPWR VGND VPB VNB} && ![dict exists $levels $net] && $net ni $nodes} {
        lappend nodes $net
      }
    }
  }
  set changed 1
  while {$changed} {
    set changed 0
    foreach node $nodes {
      set reached [joined $devices $known $node]
      set high [dict exists $reached VPWR]
      set low [dict exists $reached VGND]
      set level [expr {$high && !$low ? 1 : (!$high && $low ? 0 : "")}]
      if {![dict exists $known $node] || [dict get $known $node] ne $level} {
        dict set known $node $level
        set changed 1
      }
    }
  }
  return [dict filter $known key {*}$nodes]
}

# the node of a series stack that an output carries with the pins at the levels given: an inner node that
# conducting devices join to the output and, but through the output, to neither rail, so that it sits at
# the output's level and moves with it; the one fewest devices from the output, or none. Two such nodes at
# the same depth fail, naming both
proc ::gorse::scale::series_node {devices ports output levels} {
  set channels {}
  foreach device $devices {
    lappend channels [lindex $device 1] [lindex $device 3]
  }
  if {$output ni $channels} {
    error "no device of the netlist has its channel at $output"
  }
  set known [dict merge {VPWR 1 VGND 0} $levels [switch_levels $devices $levels]]
  set reached [joined $devices $known $output]
  set found {}
  dict for {node depth} $reached {
    if {$node eq $output || $node in $ports || $node in {VPWR VGND}} {
      continue
    }
    set from [joined $devices $known $node [list $output]]
    if {![dict exists $from VPWR] && ![dict exists $from VGND]} {
      lappend found [list $node $depth]
    }
  }
  if {![llength $found]} {
    return ""
  }
  set found [lsort -integer -index 1 $found]
  set nearest [lindex $found 0 1]
  set nodes [lmap entry $found {expr {[lindex $entry 1] == $nearest ? [lindex $entry 0] : [continue]}}]
  if {[llength $nodes] > 1} {
    error "$output carries [join [lsort $nodes] { and }], both $nearest devices from it and cut from both rails"
  }
  return [lindex $nodes 0]
}
