namespace eval ::gorse::char {
  variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# thresholds as shares of the swing, read from the kit's header
proc ::gorse::char::thresholds {header} {
  set found {}
  foreach {key attribute} {
    input_rise input_threshold_pct_rise   input_fall input_threshold_pct_fall
    output_rise output_threshold_pct_rise output_fall output_threshold_pct_fall
    lower_rise slew_lower_threshold_pct_rise lower_fall slew_lower_threshold_pct_fall
    upper_rise slew_upper_threshold_pct_rise upper_fall slew_upper_threshold_pct_fall
  } {
    set value [::gorse::liberty::attr_value $header $attribute]
    if {![string is double -strict $value]} {
      error "the header has no number for $attribute"
    }
    dict set found $key [expr {$value / 100.0}]
  }
  foreach edge {rise fall} {
    if {[dict get $found lower_$edge] >= [dict get $found upper_$edge]} {
      error "the header's slew_lower_threshold_pct_$edge is not below its slew_upper_threshold_pct_$edge"
    }
  }
  set derate [::gorse::liberty::attr_value $header slew_derate_from_library]
  if {![string is double -strict $derate] || $derate <= 0} {
    error "the header has no usable slew_derate_from_library"
  }
  dict set found derate $derate
  return $found
}

# SI value of a Liberty unit such as 1ns, 1nW or 1pf
proc ::gorse::char::unit_value {text} {
  set prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0}
  if {![regexp -nocase {^\s*"?([0-9.eE+-]*)\s*([fpnum]?)(s|w|f|v|a|ohm)"?\s*$} $text -> number prefix base]} {
    error "unit '$text' is not understood"
  }
  if {$number eq ""} {
    set number 1
  }
  if {![string is double -strict $number]} {
    error "unit '$text' has no number that can be read"
  }
  return [expr {$number * [dict get $prefixes [string tolower $prefix]]}]
}

proc ::gorse::char::units {header} {
  foreach name {time_unit leakage_power_unit} {
    if {[::gorse::liberty::attr_value $header $name] eq ""} {
      error "the header has no $name"
    }
  }
  set time [unit_value [::gorse::liberty::attr_value $header time_unit]]
  set power [unit_value [::gorse::liberty::attr_value $header leakage_power_unit]]
  set arguments [::gorse::liberty::complex $header capacitive_load_unit]
  lassign $arguments scale name
  set capacitance [expr {$scale * [unit_value [::gorse::liberty::unquote $name]]}]
  if {[::gorse::liberty::attr_value $header voltage_unit] eq ""} {
    error "the header has no voltage_unit"
  }
  set voltage [unit_value [::gorse::liberty::attr_value $header voltage_unit]]
  # internal power tables hold energy in the capacitance unit times the voltage unit squared
  return [dict create time $time capacitance $capacitance power $power energy [expr {$capacitance * $voltage * $voltage}]]
}

proc ::gorse::char::geometric {low high count} {
  if {![string is integer -strict $count] || ![string is double -strict $low] || ![string is double -strict $high]
      || $count < 2 || $low <= 0 || $high <= $low} {
    error "a geometric axis needs two or more points from a positive low to a higher high ($low, $high, $count)"
  }
  set values {}
  set ratio [expr {pow(double($high) / $low, 1.0 / ($count - 1))}]
  for {set k 0} {$k < $count} {incr k} {
    lappend values [expr {$k == $count - 1 ? double($high) : $low * pow($ratio, $k)}]
  }
  return $values
}

proc ::gorse::char::source_config {name} {
  variable root
  set path [file join $root config $name.tcl]
  if {![file readable $path]} {
    error "config file $path is missing"
  }
  # read in an interpreter of its own, since a global of the same name would otherwise take the value
  set reader [interp create]
  try {
    set before [$reader eval {info globals}]
    if {[catch {$reader eval [list source $path]} message]} {
      error "config file $path cannot be read: $message"
    }
    namespace eval ::gorse::config {}
    foreach name [$reader eval {info globals}] {
      if {$name ni $before} {
        set ::gorse::config::$name [$reader eval [list set $name]]
      }
    }
  } finally {
    interp delete $reader
  }
}

proc ::gorse::char::corner_of {corner} {
  source_config corners
  if {[dict exists $::gorse::config::corners $corner]} {
    return [dict get $::gorse::config::corners $corner]
  }
  if {[info exists ::gorse::config::selection_corners] && [dict exists $::gorse::config::selection_corners $corner]} {
    return [dict get $::gorse::config::selection_corners $corner]
  }
  error "corner $corner is not in config/corners.tcl"
}

# a scaled corner starts from its reference's grid, which sets its coarse power slews and the
# fastest ramp; its tables take the reference axes with the slews scaled
proc ::gorse::char::grid_corner {corner} {
  set settings [corner_of $corner]
  return [expr {[dict get $settings source] eq "reference" ? $corner : [dict get $settings source]}]
}

# the grid a cell starts from: its committed one, or at a scaled corner its reference's
proc ::gorse::char::grid_of {corner short} {
  set path [axes_path [grid_corner $corner]]
  set axes [read_axes $path]
  if {![dict exists $axes cells $short grid]} {
    error "the committed axes $path have no grid for $short; run make axes"
  }
  return [dict get $axes cells $short grid]
}

# the largest slew of any cell at a corner, so that every file of the corner has one header
proc ::gorse::char::corner_slew {corner} {
  set axes [read_axes [axes_path [grid_corner $corner]]]
  return [largest_slew [dict map {cell entry} [dict get $axes cells] {dict get $entry grid}]]
}

# grids: cell -> {slew {low high} ...}
proc ::gorse::char::largest_slew {grids} {
  set largest 0.0
  dict for {cell grid} $grids {
    set largest [expr {max($largest, [lindex [dict get $grid slew] 1])}]
  }
  return $largest
}

proc ::gorse::char::pull_of {corner} {
  source_config grids
  if {![dict exists $::gorse::config::disable_pull $corner]} {
    error "no disable pull for $corner in config/grids.tcl"
  }
  return [dict get $::gorse::config::disable_pull $corner]
}

# the decks' solver settings, with any of them replaced
proc ::gorse::char::spice_options {{replaced {}}} {
  source_config grids
  set words {}
  dict for {name value} [dict merge $::gorse::config::spice_options $replaced] {
    lappend words $name=$value
  }
  return [join $words " "]
}

proc ::gorse::char::load_tcl_value {path what} {
  if {![file readable $path]} {
    error "$what $path is missing; run make header"
  }
  return [read_text $path]
}

# everything the decks of one cell at one corner share; a search gives the grid it starts from and
# the corner's largest slew, otherwise both come from the committed axes
proc ::gorse::char::context {cell corner args} {
  variable root
  set options [dict merge [dict create -kit sky130A -library sky130_fd_sc_hd -build [file join $root build] \
    -grid "" -corner_slew ""] $args]
  set kit [dict get $options -kit]
  set library [dict get $options -library]
  set build [dict get $options -build]
  set grid [dict get $options -grid]
  if {$grid eq ""} {
    set grid [grid_of $corner $cell]
  }
  set largest [dict get $options -corner_slew]
  if {$largest eq ""} {
    set largest [corner_slew $corner]
  }

  set name ${library}__$cell
  set settings [corner_of $corner]
  set header [load_tcl_value [file join $build header.tcl] "kit header"]
  set kit_cell [load_tcl_value [file join $build kit $name.tcl] "kit cell"]
  set netlist [file join $build netlists $name.spice]
  if {![file readable $netlist]} {
    error "netlist $netlist is missing; run make netlists"
  }
  set text [read_text $netlist]

  set inputs {}
  set outputs {}
  set functions {}
  set disabled {}
  foreach pin [::gorse::liberty::children_of $kit_cell pin] {
    set direction [::gorse::liberty::attr_value $pin direction]
    switch -- $direction {
      input {lappend inputs [::gorse::liberty::name $pin]}
      output {
        lappend outputs [::gorse::liberty::name $pin]
        dict set functions [::gorse::liberty::name $pin] [::gorse::liberty::attr_value $pin function]
        dict set disabled [::gorse::liberty::name $pin] [::gorse::liberty::attr_value $pin three_state]
      }
      default {error "$name: pin [::gorse::liberty::name $pin] has direction '$direction', which is not handled"}
    }
  }

  set ports [subckt_ports $text]
  foreach port $ports {
    if {$port ni [list {*}$inputs {*}$outputs VPWR VGND VPB VNB]} {
      error "$name: the netlist port $port is not a pin of its Liberty"
    }
  }
  foreach pin [list {*}$inputs {*}$outputs] {
    if {$pin ni $ports} {
      error "$name: the Liberty pin $pin is not a port of its netlist"
    }
  }

  set pulled {}
  dict for {pin off} $disabled {
    if {$off ne ""} {
      lappend pulled $pin
    }
  }
  set units [units $header]

  return [dict create cell $cell name $name corner $corner kit $kit library $library build $build \
    vdd [dict get $settings vdd] temperature [dict get $settings temperature] process [dict get $settings process] \
    header $header kit_cell $kit_cell netlist $netlist ports $ports stages [stage_nodes $text] \
    inputs $inputs outputs $outputs functions $functions disabled $disabled \
    thresholds [thresholds $header] units $units grid $grid corner_slew [expr {$largest * [dict get $units time]}] \
    pulled $pulled pull [expr {$pulled eq "" ? 0 : [pull_of $corner]}] \
    models [checked_load $kit $library [dict get $settings process] $text $name] runs [file join $build runs]]
}

proc ::gorse::char::checked_load {kit library process netlist_text name} {
  set load [kit_model_load $kit $library $process]
  check_load $netlist_text $load $name
  return $load
}

proc ::gorse::char::deck {context template fields} {
  variable root
  set common [list cell [dict get $context name] corner [dict get $context corner] \
    models [dict get $context models] \
    netlist [dict get $context netlist] temperature [dict get $context temperature] \
    options [spice_options [expr {[dict exists $context replaced] ? [dict get $context replaced] : {}}]] \
    supply [dict get $context vdd] ports [join [lmap port [dict get $context ports] {node $port}] " "]]
  return [fill_template [file join $root decks $template] [list {*}$common {*}$fields]]
}

# sessions that a large set of points is split into, run side by side
proc ::gorse::char::sessions_of {count} {
  source_config grids
  set sessions $::gorse::config::sweep_sessions
  if {![string is integer -strict $sessions] || $sessions < 1} {
    error "sweep_sessions in config/grids.tcl must be a positive whole number, not '$sessions'"
  }
  if {$count < $::gorse::config::split_points} {
    return 1
  }
  return [expr {min($sessions, $count)}]
}

# run points in one deck, or in several side by side when there are many, and return their
# results in order; maker is a command prefix that takes a point's number in its deck and the point
proc ::gorse::char::run_points {context template fields points maker names {split 1}} {
  set count [llength $points]
  set sessions [expr {$split ? [sessions_of $count] : 1}]
  set size [expr {($count + $sessions - 1) / $sessions}]
  set texts {}
  set counts {}
  for {set first 0} {$first < $count} {incr first $size} {
    set lines {}
    set number 0
    foreach point [lrange $points $first [expr {$first + $size - 1}]] {
      lappend lines {*}[{*}$maker [incr number] $point]
    }
    lappend texts [deck $context $template [list {*}$fields points [join $lines \n]]]
    lappend counts $number
  }
  variable last_folders
  set last_folders [run_decks $texts -root [dict get $context runs]]
  set results {}
  foreach folder $last_folders number $counts {
    lappend results {*}[read_points [file join $folder ngspice.log] $number $names]
  }
  return $results
}

# misses past a bound, the worst first
proc ::gorse::char::beyond_bound {misses share time} {
  set found {}
  foreach miss $misses {
    set direct [dict get $miss direct]
    set error [expr {abs([dict get $miss table] - $direct)}]
    if {$error > max($share * abs($direct), $time)} {
      lappend found [list $error $miss]
    }
  }
  return [lmap entry [lsort -real -decreasing -index 0 $found] {lindex $entry 1}]
}

proc ::gorse::char::miss_text {miss units} {
  set time [dict get $units time]
  dict with miss {
    set share [expr {100.0 * ($table - $direct) / abs($direct)}]
    set what [expr {[info exists part] && $part != 0 ? "$edge part $part" : $edge}]
    return [format "%s group %d %s %s: table %.5g, direct run %.5g (%+.1f%%) at slew %.5g, load %.5g" \
      $output $group $what $kind [expr {$table / $time}] [expr {$direct / $time}] $share [expr {$slew / $time}] \
      [expr {$load / [dict get $units capacitance]}]]
  }
}

proc ::gorse::char::write_text {path text} {
  file mkdir [file dirname $path]
  set channel [open $path.tmp w]
  puts -nonewline $channel $text
  close $channel
  file rename -force $path.tmp $path
}

proc ::gorse::char::write_tcl {path value} {
  write_text $path "$value\n"
}

# the file's size at five significant digits, with parts split at each table's grid points
proc ::gorse::char::projected_size {context measured axes results} {
  dict with measured {
    return [string length [library_text $context $axes [worst_index $results [split_states $results $axes]] $results \
      $capacitance $leakage $input_power $power_axes $disable_energy]]
  }
}

# one cell at one reference corner on its committed axes: every grid point of every table, the
# capacitance, energy and leakage points in one session, then its Liberty file
proc ::gorse::char::characterise {cell corner args} {
  variable size_limit
  set context [context $cell $corner {*}$args]
  set entry [committed_axes $context]
  set pilot [dict get $entry pilot]
  set axes {}
  set entries {}
  foreach job [arc_jobs $context] {
    set key [job_key $job]
    set slews [dict get $entry tables $key slews]
    set loads [dict get $entry tables $key loads]
    dict set axes $key [list $slews $loads]
    foreach slew $slews {
      foreach load $loads {
        lappend entries [list $job $slew $load]
      }
    }
  }
  set build [dict get $context build]
  set path [file join $build lib $corner [dict get $context name].lib]
  set left [file rootname $path].left
  file delete $left

  # a cell whose search left a table missing a direct run by the arc bound is left out unrun
  set failing [dict get $entry misses]
  if {[llength $failing] > 0} {
    file delete $path
    write_text $left "[miss_text [lindex $failing 0] [dict get $context units]]\n"
    return $left
  }

  set session [cell_session $context arc.sp [sweep_points $context $pilot $entries] $pilot]
  set results [dict get $session arcs]
  set measured [session_measured $context $session]
  dict with measured {
    set text [fitted_text $context $axes [worst_index $results [split_states $results $axes]] $results \
      $capacitance $leakage $input_power $power_axes $disable_energy]
  }
  if {[string length $text] >= $size_limit} {
    file delete $path
    write_text $left "the Liberty file would be [string length $text] bytes at four significant digits,\
      over the 50 KB limit\n"
    return $left
  }
  write_text $path $text
  write_tcl [file join $build char $corner [dict get $context name].tcl] \
    [dict create results $results measured $measured axes $axes misses $failing]
  return $path
}
