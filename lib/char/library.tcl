namespace eval ::gorse::char {
  # significant digits of every computed number; four only where five do not fit the size limit
  variable digits 5
}

proc ::gorse::char::format_value {value} {
  variable digits
  set text [format %.${digits}g $value]
  if {$text eq "-0"} {
    set text 0
  }
  return $text
}

proc ::gorse::char::quoted_row {values} {
  return "\"[join [lmap value $values {format_value $value}] {, }]\""
}

proc ::gorse::char::table_group {type template rows} {
  set arguments [lmap row $rows {quoted_row $row}]
  return [list $type [list $template] [list [list values complex $arguments]] {}]
}

proc ::gorse::char::attribute {name value} {
  return [list $name simple $value]
}

proc ::gorse::char::quote {text} {
  return "\"$text\""
}

proc ::gorse::char::state_when {state} {
  set terms {}
  dict for {pin level} $state {
    lappend terms [expr {$level ? $pin : "!$pin"}]
  }
  return [join $terms &]
}

proc ::gorse::char::copied_attributes {group names} {
  set found {}
  foreach name $names {
    set value [::gorse::liberty::attr $group $name]
    if {$value ne ""} {
      lappend found [attribute $name $value]
    }
  }
  return $found
}

proc ::gorse::char::area_of {context} {
  set lef [read_text [kit_file [dict get $context kit] [dict get $context library] lef]]
  set name [dict get $context name]
  if {![regexp "MACRO $name\\s.*?SIZE\\s+(\[0-9.\]+)\\s+BY\\s+(\[0-9.\]+)" $lef -> width height]} {
    error "$name has no SIZE in the kit's LEF"
  }
  return [expr {$width * $height}]
}

# templates

# a template is named after its grid: the cell, the grid's size and a digest of its printed indices, so
# that tables on one grid share one template and the files of one corner merge without a clash
proc ::gorse::char::template_name {context key axes} {
  variable template_names
  lassign $axes slews loads
  set units [dict get $context units]
  set text "[index_row $slews [dict get $units time]] [index_row $loads [dict get $units capacitance]]"
  if {![info exists template_names($text)]} {
    set template_names($text) [string range [digest_text $text] 0 7]
  }
  return "[dict get $context cell]_[llength $slews]x[llength $loads]_$template_names($text)"
}

proc ::gorse::char::index_row {values unit} {
  return [list [quoted_row [lmap value $values {expr {$value / $unit}}]]]
}

proc ::gorse::char::template_group {context key axes} {
  lassign $axes slews loads
  set units [dict get $context units]
  set attributes [list \
    [attribute variable_1 input_net_transition] \
    [attribute variable_2 total_output_net_capacitance] \
    [list index_1 complex [index_row $slews [dict get $units time]]] \
    [list index_2 complex [index_row $loads [dict get $units capacitance]]]]
  return [list lu_table_template [list [template_name $context $key $axes]] $attributes {}]
}

# an output energy template over input transition and load
proc ::gorse::char::output_power_template {context name slews loads} {
  set units [dict get $context units]
  return [list power_lut_template [list $name] [list \
    [attribute variable_1 input_transition_time] \
    [attribute variable_2 total_output_net_capacitance] \
    [list index_1 complex [index_row $slews [dict get $units time]]] \
    [list index_2 complex [index_row $loads [dict get $units capacitance]]]] {}]
}

proc ::gorse::char::power_templates {context power_axes} {
  lassign $power_axes slews loads
  set units [dict get $context units]
  set cell [dict get $context cell]
  set output [output_power_template $context ${cell}_power_[llength $slews]x[llength $loads] $slews $loads]
  set input [list power_lut_template [list ${cell}_power_[llength $slews]] [list \
    [attribute variable_1 input_transition_time] \
    [list index_1 complex [index_row $slews [dict get $units time]]]] {}]
  return [list $output $input]
}

# tables

# one part of one table at each point, in the library's units
proc ::gorse::char::key_table {context index key axes kind {part 0}} {
  lassign $key output group edge
  lassign $axes slews loads
  set time [dict get $context units time]
  return [lmap slew $slews {
    lmap load $loads {expr {[worst_in $index $output $group $edge $kind $slew $load $part] / $time}}
  }]
}

# the when of a set of side states of a group, which must name exactly those states: a state that
# differs from one of them only in a pin that the function does not use would be allowed too
proc ::gorse::char::states_when {context output group states} {
  set where "[dict get $context name] pin $output, [dict get $group related_pin] to $output"
  set side_used [dict get $group side_used]
  set plain [lmap state [dict get $group states] {dict remove $state data}]
  try {
    set when [when_of $states $side_used]
  } on error {message} {
    error "$where: no when can be written for the side states {$states}: $message"
  }
  foreach state $plain {
    set allowed 0
    foreach other $states {
      set same 1
      foreach pin $side_used {
        if {[dict get $state $pin] ne [dict get $other $pin]} {
          set same 0
        }
      }
      incr allowed $same
    }
    if {$allowed && $state ni $states} {
      error "$where: no when can be written for the side states {$states}, since it would allow {$state} too"
    }
  }
  return $when
}

# the side states of a group that drive one output edge: all of them, except for a three-state
# group, where the data decides which edge each state drives
proc ::gorse::char::edge_states {group edge} {
  set type [dict get $group timing_type]
  set found {}
  foreach state [dict get $group states] {
    if {$type ne "combinational"} {
      set enable [expr {$type eq "three_state_enable"}]
      if {([dict get $state data] == $enable) != ($edge eq "rise")} {
        continue
      }
    }
    lappend found [dict remove $state data]
  }
  return [lsort $found]
}

# the timing groups written for one group of the function: each {edges when parts}. The parent
# allows every state of the group but the split ones, under one when for both edges where both split
# the same states, else one group for each edge; each split state follows with its one edge
proc ::gorse::char::written_groups {context index axes output group_index group} {
  set where "[dict get $context name] pin $output, [dict get $group related_pin] to $output"
  set plain [lsort [lmap state [dict get $group states] {dict remove $state data}]]
  set allowed {}
  set splits {}
  foreach edge {rise fall} {
    set key [list $output $group_index $edge]
    if {![dict exists $axes $key]} {
      continue
    }
    if {[catch {index_parts $index $key} parts]} {
      error "$where: the sweep ran no side state of its $edge edge"
    }
    set ran [lsort [concat {*}$parts]]
    set expected [edge_states $group $edge]
    foreach state $expected {
      if {$state ni $ran} {
        error "$where: the sweep never ran its $edge edge in the side state {$state}"
      }
    }
    foreach state $ran {
      if {$state ni $expected} {
        error "$where: the sweep ran its $edge edge in the side state {$state}, which the group does not hold"
      }
    }
    set split [lmap part [lrange $parts 1 end] {lindex $part 0}]
    dict set allowed $edge [lmap state $plain {expr {$state in $split ? [continue] : $state}}]
    set part 0
    foreach state $split {
      lappend splits [list $edge [incr part] $state]
    }
  }
  set found {}
  set edges [dict keys $allowed]
  if {[llength $edges] == 2 && [dict get $allowed rise] eq [dict get $allowed fall]} {
    lappend found [list $edges [states_when $context $output $group [dict get $allowed rise]] {0 0}]
  } else {
    foreach edge $edges {
      lappend found [list [list $edge] [states_when $context $output $group [dict get $allowed $edge]] {0}]
    }
  }
  foreach split $splits {
    lassign $split edge part state
    lappend found [list [list $edge] [states_when $context $output $group [list $state]] [list $part]]
  }
  return $found
}

# internal energy of one arc run: the supply energy less leakage, less the load's C V^2 for
# every output that rises, shared among the outputs that switch so that a tool adding the
# groups of every switching output counts it once
proc ::gorse::char::internal_energy {result outputs vdd} {
  set rising 0
  set switching 0
  foreach pin $outputs {
    set node [node $pin]
    set swing [expr {[dict get $result out_${node}_end] - [dict get $result out_${node}_start]}]
    if {$swing > 0.5 * $vdd} {
      incr rising
    }
    if {abs($swing) > 0.5 * $vdd} {
      incr switching
    }
  }
  if {$switching == 0} {
    error "an arc run at slew [dict get $result input_slew] and load [dict get $result load] switched no output"
  }
  set energy [expr {[dict get $result energy] - $rising * [dict get $result load] * $vdd * $vdd}]
  return [expr {$energy / $switching}]
}

# mean internal energy over the side states of one edge of a group, or of one state, in the
# library's units
proc ::gorse::char::energy_table {context results output group edge power_axes {state ""}} {
  lassign $power_axes slews loads
  set unit [dict get $context units energy]
  set sums {}
  foreach result $results {
    if {[dict get $result output] ne $output || [dict get $result group] != $group
        || [dict get $result out_edge] ne $edge || ($state ne "" && [dict get $result state] ne $state)} {
      continue
    }
    set point [list [dict get $result input_slew] [dict get $result load]]
    dict lappend sums $point [internal_energy $result [dict get $context outputs] [dict get $context vdd]]
  }
  return [lmap slew $slews {
    lmap load $loads {
      if {![dict exists $sums [list $slew $load]]} {
        error "no $output group $group $edge energy at slew $slew, load $load"
      }
      set values [dict get $sums [list $slew $load]]
      expr {[::tcl::mathop::+ {*}$values] / [llength $values] / $unit}
    }
  }]
}

# a three-state output's energy from its enable pin, for each state of the other inputs: the
# enable's run for the edge that it drives, and the unpulled disable for the other edge, named
# as the disable's tables are (0 to Z rises, 1 to Z falls)
proc ::gorse::char::enable_power {context results output enable disable group power_axes disable_energy template} {
  set unit [dict get $context units energy]
  lassign $power_axes slews loads
  set found {}
  foreach state [dict get $group states] {
    set data [dict get $state data]
    set side [dict remove $state data]
    set key [list $output $disable $side]
    if {![dict exists $disable_energy $key]} {
      error "no unpulled disable energy for $output in state $side"
    }
    set off [lmap slew $slews {
      lmap load $loads {expr {[dict get $disable_energy $key [list $slew $load]] / $unit}}
    }]
    set on_edge [expr {$data ? "rise" : "fall"}]
    lassign [output_power_grid $context [list $output $enable $on_edge] $power_axes $template] on_template on_axes
    set on [energy_table $context $results $output $enable $on_edge $on_axes $side]
    if {$data} {
      set tables [list [table_group rise_power $on_template $on] [table_group fall_power $template $off]]
    } else {
      set tables [list [table_group rise_power $template $off] [table_group fall_power $on_template $on]]
    }
    lappend found [list internal_power {} [list \
      [attribute related_pin [quote [dict get $group related_pin]]] \
      [attribute when [quote [expr {[dict size $side] ? [state_when $side] : 1}]]]] $tables]
  }
  return $found
}

proc ::gorse::char::cell_group {context axes index results capacitance leakage input_power power_axes disable_energy} {
  set units [dict get $context units]
  set kit_cell [dict get $context kit_cell]
  set cell [dict get $context cell]
  lassign $power_axes power_slews power_loads
  set output_power ${cell}_power_[llength $power_slews]x[llength $power_loads]
  set input_template ${cell}_power_[llength $power_slews]

  set attributes [list [attribute area [format_value [area_of $context]]]]
  lappend attributes {*}[copied_attributes $kit_cell {cell_footprint}]
  set total 0.0
  foreach entry $leakage {
    set total [expr {$total + [lindex $entry 1]}]
  }
  lappend attributes [attribute cell_leakage_power [format_value [expr {$total / [llength $leakage] / [dict get $units power]}]]]

  set children {}
  foreach entry $leakage {
    lassign $entry state watts
    lappend children [list leakage_power {} [list \
      [attribute value [format_value [expr {$watts / [dict get $units power]}]]] \
      [attribute when [quote [state_when $state]]]] {}]
  }
  foreach pg [::gorse::liberty::children_of $kit_cell pg_pin] {
    lappend children [list pg_pin [::gorse::liberty::names $pg] \
      [copied_attributes $pg {pg_type physical_connection related_bias_pin voltage_name}] {}]
  }

  set largest_slew 0.0
  set largest_load 0.0
  dict for {key grid} $axes {
    set largest_slew [expr {max($largest_slew, [lindex $grid 0 end])}]
    set largest_load [expr {max($largest_load, [lindex $grid 1 end])}]
  }

  foreach pin [::gorse::liberty::children_of $kit_cell pin] {
    set name [::gorse::liberty::name $pin]
    set pin_attributes [copied_attributes $pin {direction function three_state}]
    set pin_children {}
    if {[dict exists $capacitance $name]} {
      set rise [expr {[dict get $capacitance $name rise] / [dict get $units capacitance]}]
      set fall [expr {[dict get $capacitance $name fall] / [dict get $units capacitance]}]
      lappend pin_attributes [attribute capacitance [format_value [expr {($rise + $fall) / 2}]]] \
        [attribute rise_capacitance [format_value $rise]] [attribute fall_capacitance [format_value $fall]]
    }
    if {$name in [dict get $context inputs]} {
      lappend pin_attributes [attribute max_transition [format_value [expr {$largest_slew / [dict get $units time]}]]]
      if {[dict exists $input_power $name]} {
        set unit [dict get $units energy]
        lappend pin_children [list internal_power {} {} [list \
          [table_group rise_power $input_template [list [lmap value [dict get $input_power $name rise] {expr {$value / $unit}}]]] \
          [table_group fall_power $input_template [list [lmap value [dict get $input_power $name fall] {expr {$value / $unit}}]]]]]
      }
    } else {
      lappend pin_attributes [attribute max_capacitance [format_value [expr {$largest_load / [dict get $units capacitance]}]]]
      set group_index 0
      foreach group [output_groups $context $name] {
        set type [dict get $group timing_type]
        set written [written_groups $context $index $axes $name $group_index $group]
        foreach entry $written {
          lassign $entry edges when parts
          set timing [list \
            [attribute related_pin [quote [dict get $group related_pin]]] \
            [attribute timing_sense [dict get $group timing_sense]] \
            [attribute timing_type $type] \
            [attribute when [quote $when]]]
          set kinds {}
          foreach edge $edges part $parts {
            set key [list $name $group_index $edge]
            set grid [dict get $axes $key]
            set template [template_name $context $key $grid]
            lappend kinds [table_group cell_$edge $template [key_table $context $index $key $grid delay $part]]
            lappend kinds [table_group ${edge}_transition $template [key_table $context $index $key $grid slew $part]]
          }
          lappend pin_children [list timing {} $timing $kinds]
        }
        # internal energy stays with the whole group, the mean of all its side states
        set energies {}
        if {$type eq "combinational"} {
          foreach edge {rise fall} {
            set key [list $name $group_index $edge]
            if {[dict exists $axes $key]} {
              lassign [output_power_grid $context $key $power_axes $output_power] energy_template energy_axes
              lappend energies [table_group ${edge}_power $energy_template \
                [energy_table $context $results $name $group_index $edge $energy_axes]]
            }
          }
        }
        if {[llength $energies] > 0} {
          lappend pin_children [list internal_power {} [list \
            [attribute related_pin [quote [dict get $group related_pin]]] \
            [attribute when [quote [dict get $group when]]]] $energies]
        }
        if {$type eq "three_state_enable"} {
          set enables($group_index) $group
        }
        if {$type eq "three_state_disable"} {
          foreach {enable enable_group} [array get enables] {
            if {[dict get $enable_group related_pin] eq [dict get $group related_pin]} {
              lappend pin_children {*}[enable_power $context $results $name $enable $group_index $enable_group \
                $power_axes $disable_energy $output_power]
            }
          }
        }
        incr group_index
      }
      array unset enables
    }
    lappend pin_attributes {*}[copied_attributes $pin {related_power_pin related_ground_pin}]
    lappend children [list pin [list $name] $pin_attributes $pin_children]
  }
  return [list cell [list [dict get $context name]] $attributes $children]
}

# the template and axes of an output energy table: the cell's coarse grid at a reference corner, and at
# a scaled corner the anchor sub-grid of the table's own key, where its energy is measured
proc ::gorse::char::output_power_grid {context key power_axes template} {
  if {[dict exists $context power_grids $key]} {
    set grid [dict get $context power_grids $key]
    return [list [template_name $context $key $grid]_power $grid]
  }
  return [list $template $power_axes]
}

proc ::gorse::char::key_power_templates {context} {
  if {![dict exists $context power_grids]} {
    return {}
  }
  set found {}
  set written {}
  dict for {key grid} [dict get $context power_grids] {
    set name [template_name $context $key $grid]_power
    if {$name ni $written} {
      lappend written $name
      lappend found [output_power_template $context $name {*}$grid]
    }
  }
  return $found
}

# the whole per-cell library: the corner's header, every template, the cell
proc ::gorse::char::library_text {context axes index results capacitance leakage input_power power_axes disable_energy} {
  set corner [dict get $context corner]
  set header [::gorse::liberty::corner_header [dict get $context header] gorse_$corner $corner \
    [dict get $context vdd] [dict get $context temperature]]
  set header [::gorse::liberty::set_attr $header default_max_transition \
    [format_value [expr {[dict get $context corner_slew] / [dict get $context units time]}]]]
  lassign $header type names attributes children
  set written {}
  dict for {key grid} $axes {
    set template [template_group $context $key $grid]
    if {[lindex $template 1] ni $written} {
      lappend written [lindex $template 1]
      lappend children $template
    }
  }
  lappend children {*}[power_templates $context $power_axes]
  lappend children {*}[key_power_templates $context]
  lappend children [cell_group $context $axes $index $results $capacitance $leakage $input_power $power_axes $disable_energy]
  if {[dict exists $context note]} {
    set note "/* [dict get $context note] */\n"
  } else {
    set note "/* generated by gorse characterise -cell [dict get $context cell] -corner $corner from its own ngspice runs */\n"
  }
  return $note[::gorse::liberty::write [list $type $names $attributes $children]]
}

# the library at five significant digits, or at four where five reach the 50 KB limit
proc ::gorse::char::fitted_text {args} {
  variable size_limit
  variable digits
  set text [library_text {*}$args]
  if {[string length $text] < $size_limit} {
    return $text
  }
  set digits 4
  try {
    return [library_text {*}$args]
  } finally {
    set digits 5
  }
}
