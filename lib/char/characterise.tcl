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
  if {![dict exists $::gorse::config::corners $corner]} {
    error "corner $corner is not in config/corners.tcl"
  }
  return [dict get $::gorse::config::corners $corner]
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

proc ::gorse::char::arc_maker {context} {
  return [list ::gorse::char::arc_lines [dict get $context thresholds] [dict get $context vdd] [dict get $context outputs]]
}

proc ::gorse::char::arc_lines {thresholds vdd outputs number point} {
  return [arc_point_lines $number $point $thresholds $vdd $outputs]
}

proc ::gorse::char::capacitance_lines {vdd outputs number point} {
  return [capacitance_point_lines $number $point $vdd $outputs]
}

proc ::gorse::char::transient_fields {context} {
  set inputs [dict get $context inputs]
  return [list inputs [ramp_sources $inputs] loads [load_lines [dict get $context outputs] [dict get $context pulled]]]
}

# the table that a job's results go to
proc ::gorse::char::job_key {job} {
  return [list [dict get $job output] [dict get $job group] [dict get $job out_edge]]
}

proc ::gorse::char::arc_jobs {context} {
  set inputs [dict get $context inputs]
  set jobs {}
  foreach output [dict get $context outputs] {
    set groups [output_groups $context $output]
    set index 0
    foreach group $groups {
      set pin [dict get $group related_pin]
      set type [dict get $group timing_type]
      foreach state [dict get $group states] {
        set common [dict create output $output group $index pin $pin type $type]
        switch -- $type {
          combinational {
            foreach edge {rise fall} {
              set positive [expr {[dict get $group timing_sense] eq "positive_unate"}]
              set out_edge [expr {$positive ? $edge : ($edge eq "rise" ? "fall" : "rise")}]
              set levels {}
              foreach input $inputs {
                if {$input eq $pin} {
                  dict set levels $input [expr {$edge eq "rise" ? {0 1} : {1 0}}]
                } else {
                  set level [dict get $state $input]
                  dict set levels $input [list $level $level]
                }
              }
              lappend jobs [dict merge $common [dict create edge $edge out_edge $out_edge levels $levels state $state]]
            }
          }
          three_state_enable - three_state_disable {
            # an enable is held at the other rail while off, let go, then turned on; a disable is
            # driven to the data's rail, turned off, and pulled toward the other rail
            set data [dict get $state data]
            set enable [expr {$type eq "three_state_enable"}]
            set from [expr {$enable ? 1 - [dict get $group on_level] : [dict get $group on_level]}]
            set levels [dict create $pin [list $from [expr {1 - $from}]]]
            foreach input $inputs {
              if {$input ne $pin} {
                set level [dict get $state $input]
                dict set levels $input [list $level $level]
              }
            }
            lappend jobs [dict merge $common [dict create edge [expr {$from ? "fall" : "rise"}] \
              out_edge [expr {$data == $enable ? "rise" : "fall"}] levels $levels \
              state [dict remove $state data] data $data]]
          }
        }
      }
      incr index
    }
  }
  return $jobs
}

# the timing groups of an output, in the order that arc_jobs numbers them
proc ::gorse::char::output_groups {context output} {
  set function [dict get $context functions $output]
  set off [dict get $context disabled $output]
  try {
    set groups [arcs_of $function [dict get $context inputs] $off]
    if {$off ne ""} {
      lappend groups {*}[three_state_arcs $function $off [dict get $context inputs]]
    }
  } on error {message} {
    error "[dict get $context name] pin $output: $message"
  }
  return $groups
}

# whole swing of an input ramp whose time between the slew thresholds of its own edge is the derated slew
proc ::gorse::char::ramp_of {context slew {edge rise}} {
  set thresholds [dict get $context thresholds]
  set share [expr {[dict get $thresholds upper_$edge] - [dict get $thresholds lower_$edge]}]
  return [expr {$slew * [dict get $thresholds derate] / $share}]
}

proc ::gorse::char::grid_axes {context} {
  set grid [dict get $context grid]
  set units [dict get $context units]
  lassign [dict get $grid points] slew_count load_count
  lassign [dict get $grid slew] slew_low slew_high
  lassign [dict get $grid load] load_low load_high
  set slews [lmap value [geometric $slew_low $slew_high $slew_count] {expr {$value * [dict get $units time]}}]
  set loads [lmap value [geometric $load_low $load_high $load_count] {expr {$value * [dict get $units capacitance]}}]
  return [list $slews $loads]
}

# the pull of every three-state output: open, except toward the other rail on a disable
proc ::gorse::char::pulls {context job} {
  set pulled {}
  foreach pin [dict get $context pulled] {
    dict set pulled $pin {1e15 0}
    if {[dict get $job type] eq "three_state_disable" && [dict get $job output] eq $pin} {
      dict set pulled $pin [list [dict get $context pull] [expr {1 - [dict get $job data]}]]
    }
  }
  return $pulled
}

# a point's timing: t0 is where the measured edge starts; an enable's output is held at the other rail
# for sixteen settling times and let go one before t0
proc ::gorse::char::timed_point {context job slew load settle} {
  set ramp [ramp_of $context $slew [dict get $job edge]]
  set fast [ramp_of $context [lindex [grid_axes $context] 0 0]]
  set point [dict merge $job [dict create input_slew $slew load $load ramp $ramp fast $fast pulled [pulls $context $job]]]
  if {[dict get $job type] eq "three_state_enable"} {
    # the output is free at the DC point, held from one settling time to seventeen, then let go one
    # before the edge
    set lead [expr {max($settle, $fast)}]
    set t0 [expr {18 * $lead}]
    dict set point held [dict get $job output] [list [expr {1 - [dict get $job data]}] $lead [expr {17 * $lead}]]
  } else {
    set t0 [expr {0.5 * $settle}]
  }
  dict set point t0 $t0
  dict set point window [expr {$t0 + $ramp + 4 * $settle}]
  return $point
}

# an enable's output must still sit at the rail it was held at when the enable starts, and
# before a disable the driver must hold its output near the rail against the pull
proc ::gorse::char::check_driven {context point values} {
  set type [dict get $point type]
  if {$type ni {three_state_enable three_state_disable}} {
    return
  }
  set vdd [dict get $context vdd]
  set output [dict get $point output]
  set start [expr {[dict get $values out_[node $output]_start] / $vdd}]
  if {[dict exists $values released] && [dict get $values released] == 0} {
    error "[dict get $context name] at [dict get $context corner]: [dict get $point pin] never turns $output off;\
      let go of its held rail while [dict get $point pin] was still off, $output moved to\
      [format %.3f $start] of the supply before the enable"
  }
  if {$type ne "three_state_disable"} {
    return
  }
  if {abs($start - [dict get $point data]) > 0.05} {
    error "[dict get $context name] at [dict get $context corner]: before the disable [dict get $point pin]\
      $output sits at [format %.3f $start] of the supply against a pull of [dict get $context pull] ohm,\
      more than 0.05 from its driven rail"
  }
}

proc ::gorse::char::same_job {first second} {
  foreach key {output group pin edge state} {
    if {[dict get $first $key] ne [dict get $second $key]} {
      return 0
    }
  }
  return 1
}

# expected settling time (or output transition) of a job at a load, from the pilot's two loads
proc ::gorse::char::expected {pilot job load {what settle}} {
  set ends {}
  foreach result $pilot {
    if {[same_job $result $job]} {
      set value [expr {$what eq "settle" ? abs([dict get $result delay]) + [dict get $result slew] : [dict get $result slew]}]
      lappend ends [list [dict get $result load] $value]
    }
  }
  if {[llength $ends] != 2} {
    error "the pilot has no two loads for [dict get $job pin] [dict get $job edge]"
  }
  lassign [lsort -real -index 0 $ends] low high
  lassign $low load_low time_low
  lassign $high load_high time_high
  set share [expr {($load - $load_low) / ($load_high - $load_low)}]
  return [expr {max($time_low, $time_low + $share * ($time_high - $time_low))}]
}

proc ::gorse::char::switching_stages {pilot job} {
  set found {}
  foreach result $pilot {
    if {[same_job $result $job]} {
      foreach stage [dict get $result moved] {
        if {$stage ni $found} {
          lappend found $stage
        }
      }
    }
  }
  return $found
}

# points of a sweep: each {job slew load}, with windows and time steps from the pilot
proc ::gorse::char::sweep_points {context pilot entries} {
  set points {}
  set stages {}
  foreach entry $entries {
    lassign $entry job slew load
    set id [job_id $job]
    if {![dict exists $stages $id]} {
      dict set stages $id [switching_stages $pilot $job]
    }
    set switching [dict get $stages $id]
    # the time step must resolve the output edge, which can come late in a long window
    set point [timed_point $context $job $slew $load [expected $pilot $job $load]]
    set step [expr {[expected $pilot $job $load slew] / 16.0}]
    lappend points [dict merge $point [dict create stages $switching switching $switching step $step]]
  }
  return $points
}

proc ::gorse::char::sweep {context pilot entries} {
  set points [sweep_points $context $pilot $entries]
  if {[llength $points] == 0} {
    return {}
  }
  return [run_settled $context $points]
}

proc ::gorse::char::run_settled {context points} {
  set results [lrepeat [llength $points] {}]
  set pending {}
  for {set index 0} {$index < [llength $points]} {incr index} {
    lappend pending $index
  }
  for {set attempt 0} {[llength $pending] > 0} {incr attempt} {
    if {$attempt > 4} {
      error "[dict get $context name] at [dict get $context corner]: [llength $pending] points never settled after four doublings of their window"
    }
    set timed {}
    foreach index $pending {
      set point [lindex $points $index]
      dict set point window [expr {[dict get $point window] * pow(2, $attempt)}]
      lappend timed $point
    }
    set found [run_points $context arc.sp [transient_fields $context] $timed [arc_maker $context] settled]
    set still {}
    foreach index $pending values $found {
      if {[dict get $values settled] == 1} {
        set point [lindex $points $index]
        check_driven $context $point $values
        foreach name [list delay slew energy {*}[lmap stage [dict get $point switching] {string cat ${stage}_delay}]] {
          if {![dict exists $values $name]} {
            error "[dict get $context name]: point $index printed no $name"
          }
        }
        lset results $index [dict merge $point $values]
      } else {
        lappend still $index
      }
    }
    set pending $still
  }
  return $results
}

# whether any output moves when pin goes from 0 to 1 in a state of the other inputs
proc ::gorse::char::outputs_switch {context pin state} {
  foreach output [dict get $context outputs] {
    set values {}
    foreach level {0 1} {
      set levels [dict replace $state $pin $level]
      set off [dict get $context disabled $output]
      if {$off ne "" && [function_eval [function_parse $off] $levels]} {
        lappend values z
      } else {
        lappend values [function_eval [function_parse [dict get $context functions $output]] $levels]
      }
    }
    if {[lindex $values 0] ne [lindex $values 1]} {
      return 1
    }
  }
  return 0
}

# every other value, and the last
proc ::gorse::char::every_other {values} {
  set picked {}
  for {set k 0} {$k < [llength $values]} {incr k 2} {
    lappend picked [lindex $values $k]
  }
  if {[llength $values] % 2 == 0} {
    lappend picked [lindex $values end]
  }
  return $picked
}

# the coarse axes of the internal power tables: every other point of the starting grid
proc ::gorse::char::power_axes {context} {
  lassign [grid_axes $context] slews loads
  return [list [every_other $slews] [every_other $loads]]
}

# input pins: charge over swing in every state of the other inputs at the fastest slew,
# and the supply energy of the edges that move no output at the power table's slews
proc ::gorse::char::capacitances {context pilot} {
  set points [capacitance_points $context $pilot]
  set found [run_points $context arc.sp [transient_fields $context] $points \
    [list ::gorse::char::capacitance_lines [dict get $context vdd] [dict get $context outputs]] {charge energy}]
  return [capacitance_results $context $pilot $points $found]
}

# the settling time of the lightest load's pilot runs, which sizes the capacitance windows
proc ::gorse::char::quiet_settle {context pilot} {
  lassign [grid_axes $context] slews loads
  set settle 0
  foreach result $pilot {
    if {[dict get $result load] == [lindex $loads 0]} {
      set settle [expr {max($settle, abs([dict get $result delay]) + [dict get $result slew])}]
    }
  }
  return $settle
}

proc ::gorse::char::capacitance_points {context pilot} {
  lassign [grid_axes $context] slews loads
  set slew [lindex $slews 0]
  set load [lindex $loads 0]
  lassign [power_axes $context] power_slews
  set settle [quiet_settle $context $pilot]
  set inputs [dict get $context inputs]
  set vdd [dict get $context vdd]
  set off_pulls [dict create]
  foreach pin [dict get $context pulled] {
    dict set off_pulls $pin {1e15 0}
  }

  set points {}
  foreach pin $inputs {
    set others [lsearch -all -inline -exact -not $inputs $pin]
    foreach state [states_of $others] {
      set quiet [expr {![outputs_switch $context $pin $state]}]
      foreach edge {rise fall} {
        set levels {}
        foreach input $inputs {
          if {$input eq $pin} {
            dict set levels $input [expr {$edge eq "rise" ? {0 1} : {1 0}}]
          } else {
            dict set levels $input [list [dict get $state $input] [dict get $state $input]]
          }
        }
        foreach point_slew [expr {$quiet ? $power_slews : [list $slew]}] {
          set ramp [ramp_of $context $point_slew $edge]
          lappend points [dict create pin $pin edge $edge levels $levels load $load ramp $ramp input_slew $point_slew \
            quiet $quiet pulled $off_pulls t0 [expr {0.5 * $settle}] window [expr {0.5 * $settle + $ramp + 10 * $settle}] step [expr {$ramp / 8.0}]]
        }
      }
    }
  }

  # a disable's energy with no pull, so that the output keeps its level and nothing but the
  # cell draws on the supply; the load matters little, but every power point is run
  lassign [power_axes $context] power_slews power_loads
  foreach job [arc_jobs $context] {
    if {[dict get $job type] ne "three_state_disable"} {
      continue
    }
    foreach point_slew $power_slews {
      foreach point_load $power_loads {
        set ramp [ramp_of $context $point_slew [dict get $job edge]]
        lappend points [dict create pin [dict get $job pin] edge [dict get $job edge] levels [dict get $job levels] \
          load $point_load ramp $ramp input_slew $point_slew quiet 0 pulled $off_pulls \
          disable [list [dict get $job output] [dict get $job group] [dict get $job state]] \
          t0 [expr {0.5 * $settle}] window [expr {0.5 * $settle + $ramp + 10 * $settle}] step [expr {$ramp / 8.0}]]
      }
    }
  }

  return $points
}

proc ::gorse::char::capacitance_results {context pilot points found} {
  lassign [grid_axes $context] slews loads
  set slew [lindex $slews 0]
  lassign [power_axes $context] power_slews
  set settle [quiet_settle $context $pilot]
  set inputs [dict get $context inputs]
  set vdd [dict get $context vdd]
  foreach values $found {
    foreach name {charge energy} {
      if {![dict exists $values $name]} {
        error "[dict get $context name]: a capacitance point printed no $name"
      }
    }
  }

  set sums {}
  set energies {}
  set disable_energy {}
  foreach point $points values $found {
    set pin [dict get $point pin]
    set edge [dict get $point edge]
    if {[dict get $point input_slew] == $slew && ![dict exists $point disable]} {
      dict lappend sums [list $pin $edge] [expr {abs([dict get $values charge]) / $vdd}]
    }
    if {[dict get $point quiet]} {
      dict lappend energies $pin $edge [dict get $point input_slew] [dict get $values energy]
    }
    if {[dict exists $point disable]} {
      dict set disable_energy [dict get $point disable] [list [dict get $point input_slew] [dict get $point load]] \
        [dict get $values energy]
    }
  }
  set capacitance {}
  foreach pin $inputs {
    foreach edge {rise fall} {
      set values [dict get $sums [list $pin $edge]]
      dict set capacitance $pin $edge [expr {[::tcl::mathop::+ {*}$values] / [llength $values]}]
    }
  }

  # mean energy over the quiet states at each slew
  set input_power {}
  dict for {pin entries} $energies {
    foreach edge {rise fall} {
      set row {}
      foreach power_slew $power_slews {
        set values {}
        foreach {entry_edge entry_slew energy} $entries {
          if {$entry_edge eq $edge && $entry_slew == $power_slew} {
            lappend values $energy
          }
        }
        if {[llength $values] == 0} {
          error "[dict get $context name]: no quiet $edge edge of $pin at slew $power_slew"
        }
        lappend row [expr {[::tcl::mathop::+ {*}$values] / [llength $values]}]
      }
      dict set input_power $pin $edge $row
    }
  }

  foreach pin [dict get $context pulled] {
    dict set capacitance $pin [output_capacitance $context $pin $slew $settle]
  }
  return [dict create capacitance $capacitance input_power $input_power power_slews $power_slews \
    disable_energy $disable_energy]
}

# a three-state output's pin capacitance, measured with its driver off: a source ramps
# the pin in every state of the inputs that turns it off
proc ::gorse::char::output_capacitance {context pin slew settle} {
  set inputs [dict get $context inputs]
  set vdd [dict get $context vdd]
  set off [function_parse [dict get $context disabled $pin]]
  set others [lsearch -all -inline -exact -not [dict get $context outputs] $pin]
  set points {}
  foreach state [states_of $inputs] {
    if {![function_eval $off $state]} {
      continue
    }
    foreach edge {rise fall} {
      set levels {}
      foreach input $inputs {
        dict set levels $input [list [dict get $state $input] [dict get $state $input]]
      }
      dict set levels $pin [expr {$edge eq "rise" ? {0 1} : {1 0}}]
      set ramp [ramp_of $context $slew $edge]
      lappend points [dict create pin $pin edge $edge levels $levels load 0 ramp $ramp \
        t0 [expr {0.5 * $settle}] window [expr {0.5 * $settle + $ramp + 10 * $settle}] step [expr {$ramp / 8.0}]]
    }
  }
  if {[llength $points] == 0} {
    error "[dict get $context name]: no input state turns $pin off"
  }
  set fields [list inputs [ramp_sources [list {*}$inputs $pin]] loads [load_lines $others]]
  set found [run_points $context capacitance.sp $fields $points [list ::gorse::char::capacitance_lines $vdd $others] charge]
  set result {}
  foreach edge {rise fall} {
    set values {}
    foreach point $points value $found {
      if {[dict get $point edge] eq $edge} {
        lappend values [expr {abs([dict get $value charge]) / $vdd}]
      }
    }
    dict set result $edge [expr {[::tcl::mathop::+ {*}$values] / [llength $values]}]
  }
  return $result
}

# leakage in every input state, with each output held within a tenth of the swing of its rail
proc ::gorse::char::leakages {context} {
  set states [states_of [dict get $context inputs]]
  set points [lmap state $states {dict create session leakage state $state}]
  set found [run_points $context arc.sp [transient_fields $context] $points [list ::gorse::char::session_lines $context] {}]
  return [leakage_results $context $states $found]
}

proc ::gorse::char::leakage_results {context states found} {
  set outputs [dict get $context outputs]
  set vdd [dict get $context vdd]
  set names [list power {*}[lmap pin $outputs {string cat level_[node $pin]}]]
  foreach values $found {
    foreach name $names {
      if {![dict exists $values $name]} {
        error "[dict get $context name]: a leakage point printed no $name"
      }
    }
  }
  set result {}
  foreach state $states values $found {
    foreach pin $outputs {
      # a three-state output that its enable turns off floats, and has no rail to hold
      set off [dict get $context disabled $pin]
      if {$off ne "" && [function_eval [function_parse $off] $state]} {
        continue
      }
      set wanted [function_eval [function_parse [dict get $context functions $pin]] $state]
      set level [expr {[dict get $values level_[node $pin]] / $vdd}]
      if {abs($level - $wanted) > 0.1} {
        error "[dict get $context name] at [dict get $context corner]: $pin sits at [format %.3f $level] of the supply in state $state, where the function gives $wanted"
      }
    }
    lappend result [list $state [dict get $values power]]
  }
  return $result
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
    return [format "%s group %d %s %s: table %.5g, direct run %.5g (%+.1f%%) at slew %.5g, load %.5g" \
      $output $group $edge $kind [expr {$table / $time}] [expr {$direct / $time}] $share [expr {$slew / $time}] \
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

proc ::gorse::char::projected_size {context measured axes results} {
  dict with measured {
    return [string length [library_text $context $axes [worst_index $results] $results $capacitance $leakage \
      $input_power $power_axes $disable_energy]]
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
    set text [library_text $context $axes [worst_index $results] $results $capacitance $leakage $input_power \
      $power_axes $disable_energy]
  }
  if {[string length $text] >= $size_limit} {
    error "[dict get $context name] at $corner: the Liberty file would be [string length $text] bytes, over the 50 KB limit"
  }
  write_text $path $text
  write_tcl [file join $build char $corner [dict get $context name].tcl] \
    [dict create results $results measured $measured axes $axes misses $failing]
  return $path
}
