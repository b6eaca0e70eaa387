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
  return [dict create time $time capacitance $capacitance power $power]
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
  namespace eval ::gorse::config [list source $path]
}

proc ::gorse::char::corner_of {corner} {
  source_config corners
  if {![dict exists $::gorse::config::corners $corner]} {
    error "corner $corner is not in config/corners.tcl"
  }
  return [dict get $::gorse::config::corners $corner]
}

proc ::gorse::char::grid_of {corner short} {
  source_config grids
  if {![dict exists $::gorse::config::grids $corner $short]} {
    error "no grid for $short at $corner in config/grids.tcl"
  }
  return [dict get $::gorse::config::grids $corner $short]
}

proc ::gorse::char::spice_options {} {
  source_config grids
  set words {}
  dict for {name value} $::gorse::config::spice_options {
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

# everything the decks of one cell at one corner share
proc ::gorse::char::context {cell corner args} {
  variable root
  set options [dict merge [dict create -kit sky130A -library sky130_fd_sc_hd -build [file join $root build]] $args]
  set kit [dict get $options -kit]
  set library [dict get $options -library]
  set build [dict get $options -build]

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

  return [dict create cell $cell name $name corner $corner kit $kit library $library build $build \
    vdd [dict get $settings vdd] temperature [dict get $settings temperature] process [dict get $settings process] \
    header $header kit_cell $kit_cell netlist $netlist ports $ports stages [stage_nodes $text] \
    inputs $inputs outputs $outputs functions $functions disabled $disabled \
    thresholds [thresholds $header] units [units $header] grid [grid_of $corner $cell] \
    models [kit_file $kit $library models] runs [file join $build runs]]
}

proc ::gorse::char::deck {context template fields} {
  variable root
  set common [list cell [dict get $context name] corner [dict get $context corner] \
    models [dict get $context models] section [dict get $context process] \
    netlist [dict get $context netlist] temperature [dict get $context temperature] \
    options [spice_options] supply [dict get $context vdd] \
    ports [join [lmap port [dict get $context ports] {node $port}] " "]]
  return [fill_template [file join $root decks $template] [list {*}$common {*}$fields]]
}

# run one deck of points and return their results, point by point
proc ::gorse::char::run_points {context template fields lines count names} {
  set text [deck $context $template [list {*}$fields points [join $lines \n]]]
  set folder [run_deck $text -root [dict get $context runs]]
  return [read_points [file join $folder ngspice.log] $count $names]
}

# the slowest table a group allows is the side state with the longest delay at each point
proc ::gorse::char::transient_fields {context} {
  set inputs [dict get $context inputs]
  return [list inputs [ramp_sources $inputs] loads [load_lines [dict get $context outputs]]]
}

proc ::gorse::char::arc_jobs {context} {
  set jobs {}
  foreach output [dict get $context outputs] {
    set groups [arcs_of [dict get $context functions $output] [dict get $context inputs]]
    set index 0
    foreach group $groups {
      set pin [dict get $group related_pin]
      foreach state [dict get $group states] {
        foreach edge {rise fall} {
          set positive [expr {[dict get $group timing_sense] eq "positive_unate"}]
          set out_edge [expr {$positive ? $edge : ($edge eq "rise" ? "fall" : "rise")}]
          set levels {}
          foreach input [dict get $context inputs] {
            if {$input eq $pin} {
              dict set levels $input [expr {$edge eq "rise" ? {0 1} : {1 0}}]
            } else {
              set level [dict get $state $input]
              dict set levels $input [list $level $level]
            }
          }
          lappend jobs [dict create output $output group $index pin $pin edge $edge out_edge $out_edge levels $levels state $state]
        }
      }
      incr index
    }
  }
  return $jobs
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

# pilot: fastest slew at the extreme loads, with a long window that grows until the output settles
proc ::gorse::char::pilot {context jobs} {
  lassign [grid_axes $context] slews loads
  set slew [lindex $slews 0]
  set extremes [list [lindex $loads 0] [lindex $loads end]]
  set stages [dict get $context stages]

  set pending {}
  foreach job $jobs {
    set ramp [ramp_of $context $slew [dict get $job edge]]
    foreach load $extremes {
      lappend pending [dict merge $job [dict create input_slew $slew load $load ramp $ramp t0 $ramp stages $stages switching {}]]
    }
  }

  set window 100e-9
  set results {}
  for {set attempt 1} {[llength $pending] > 0} {incr attempt} {
    if {$attempt > 6} {
      error "[dict get $context name] at [dict get $context corner]: the output never settled in the pilot, with a window of [format %.3g $window] s"
    }
    set lines {}
    set number 0
    foreach point $pending {
      lappend lines {*}[arc_point_lines [incr number] [dict set point window $window] [dict get $context thresholds] [dict get $context vdd] [dict get $context outputs]]
    }
    set found [run_points $context arc.sp [transient_fields $context] $lines [llength $pending] settled]
    set still {}
    foreach point $pending values $found {
      if {[dict get $values settled] == 1} {
        lappend results [dict merge $point $values]
      } else {
        lappend still $point
      }
    }
    set pending $still
    set window [expr {$window * 8}]
  }
  return $results
}

proc ::gorse::char::same_job {first second} {
  foreach key {output pin edge state} {
    if {[dict get $first $key] ne [dict get $second $key]} {
      return 0
    }
  }
  return 1
}

# expected settling time of a job at a load, from the pilot's two loads
proc ::gorse::char::expected {pilot job load} {
  set ends {}
  foreach result $pilot {
    if {[same_job $result $job]} {
      lappend ends [list [dict get $result load] [expr {abs([dict get $result delay]) + [dict get $result slew]}]]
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

proc ::gorse::char::switching_stages {pilot job vdd} {
  set found {}
  foreach result $pilot {
    if {![same_job $result $job]} {
      continue
    }
    foreach stage [dict get $result stages] {
      if {abs([dict get $result ${stage}_end] - [dict get $result ${stage}_start]) > 0.5 * $vdd && $stage ni $found} {
        lappend found $stage
      }
    }
  }
  return $found
}

# the sweep: every job at every listed slew and load, in one session, with windows from the pilot
proc ::gorse::char::sweep {context jobs pilot pairs} {
  set vdd [dict get $context vdd]
  set points {}
  foreach job $jobs {
    set switching [switching_stages $pilot $job $vdd]
    foreach pair $pairs {
      lassign $pair slew load
      set ramp [ramp_of $context $slew [dict get $job edge]]
      set settle [expected $pilot $job $load]
      set t0 [expr {0.5 * $settle}]
      lappend points [dict merge $job [dict create input_slew $slew load $load ramp $ramp t0 $t0 \
        window [expr {$t0 + $ramp + 10 * $settle}] stages $switching switching $switching]]
    }
  }
  return [run_settled $context $points]
}

proc ::gorse::char::middles {values} {
  set found {}
  foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
    lappend found [expr {($low + $high) / 2.0}]
  }
  return $found
}

# the slowest side state of every table at every point, in one pass over the results
proc ::gorse::char::worst_index {results} {
  set index {}
  foreach result $results {
    set key [list [dict get $result output] [dict get $result group] [dict get $result out_edge] \
      [dict get $result input_slew] [dict get $result load]]
    foreach kind {delay slew} {
      set value [dict get $result $kind]
      if {![dict exists $index $key $kind] || $value > [dict get $index $key $kind]} {
        dict set index $key $kind $value
      }
    }
  }
  return $index
}

proc ::gorse::char::worst_in {index output group edge kind slew load} {
  set key [list $output $group $edge $slew $load]
  if {![dict exists $index $key $kind]} {
    error "no result for $output group $group $edge $kind at slew $slew, load $load"
  }
  return [dict get $index $key $kind]
}

proc ::gorse::char::worst_at {results output group edge kind slew load} {
  return [worst_in [worst_index $results] $output $group $edge $kind $slew $load]
}

proc ::gorse::char::table_keys {results} {
  set keys {}
  foreach result $results {
    set key [list [dict get $result output] [dict get $result group] [dict get $result out_edge]]
    if {$key ni $keys} {
      lappend keys $key
    }
  }
  return $keys
}

# where a direct run between grid points misses the interpolated table by more than half the arc bound
proc ::gorse::char::interval_misses {results slews loads checks bound_share bound_time} {
  set index [worst_index $results]
  set misses {}
  foreach key [table_keys $results] {
    lassign $key output group edge
    foreach kind {delay slew} {
      set rows [lmap slew $slews {lmap load $loads {worst_in $index $output $group $edge $kind $slew $load}}]
      foreach check $checks {
        lassign $check slew load axes
        set direct [worst_in $index $output $group $edge $kind $slew $load]
        set table [::gorse::liberty::lookup $slews $loads $rows $slew $load]
        set error [expr {abs($table - $direct)}]
        if {$error > max($bound_share * abs($direct), $bound_time)} {
          lappend misses [dict create output $output group $group edge $edge kind $kind slew $slew load $load \
            axes $axes table $table direct $direct]
        }
      }
    }
  }
  return $misses
}

# grid, then midpoints of every interval; a missed interval gains its midpoint, up to three rounds
# each round runs only the points that no earlier round ran
proc ::gorse::char::refined_sweep {context jobs pilot} {
  lassign [grid_axes $context] slews loads
  set bound_share 0.025
  set bound_time 1e-12
  set rounds 3
  set done {}
  set results {}
  for {set round 1} {1} {incr round} {
    set pairs {}
    foreach slew $slews {
      foreach load $loads {
        lappend pairs [list $slew $load]
      }
    }
    set checks {}
    foreach slew [middles $slews] {
      foreach load $loads {
        lappend checks [list $slew $load slew]
      }
      foreach load [middles $loads] {
        lappend checks [list $slew $load both]
      }
    }
    foreach slew $slews {
      foreach load [middles $loads] {
        lappend checks [list $slew $load load]
      }
    }
    set fresh {}
    foreach pair [concat $pairs [lmap check $checks {lrange $check 0 1}]] {
      if {![dict exists $done $pair]} {
        dict set done $pair 1
        lappend fresh $pair
      }
    }
    lappend results {*}[sweep $context $jobs $pilot $fresh]
    set misses [interval_misses $results $slews $loads $checks $bound_share $bound_time]
    if {[llength $misses] == 0 || $round == $rounds} {
      break
    }

    set slew_more {}
    set load_more {}
    foreach miss $misses {
      set slew [dict get $miss slew]
      set load [dict get $miss load]
      if {[dict get $miss axes] in {slew both} && $slew ni $slews && $slew ni $slew_more} {
        lappend slew_more $slew
      }
      if {[dict get $miss axes] in {load both} && $load ni $loads && $load ni $load_more} {
        lappend load_more $load
      }
    }
    set slews [lsort -real [concat $slews $slew_more]]
    set loads [lsort -real [concat $loads $load_more]]
  }
  set grid_results [lmap result $results {
    if {[dict get $result input_slew] in $slews && [dict get $result load] in $loads} {set result} else continue
  }]
  return [dict create slews $slews loads $loads results $grid_results misses $misses rounds $round]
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
    set lines {}
    set number 0
    foreach index $pending {
      set point [lindex $points $index]
      dict set point window [expr {[dict get $point window] * pow(2, $attempt)}]
      lappend lines {*}[arc_point_lines [incr number] $point [dict get $context thresholds] [dict get $context vdd] [dict get $context outputs]]
    }
    set found [run_points $context arc.sp [transient_fields $context] $lines [llength $pending] settled]
    set still {}
    foreach index $pending values $found {
      if {[dict get $values settled] == 1} {
        set point [lindex $points $index]
        foreach name [list delay slew {*}[lmap stage [dict get $point switching] {string cat ${stage}_delay}]] {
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

# input pins: rising and falling charge over swing in every state of the other inputs
proc ::gorse::char::capacitances {context pilot} {
  lassign [grid_axes $context] slews loads
  set slew [lindex $slews 0]
  set load [lindex $loads 0]
  set settle 0
  foreach result $pilot {
    if {[dict get $result load] == [lindex $loads 0]} {
      set settle [expr {max($settle, abs([dict get $result delay]) + [dict get $result slew])}]
    }
  }
  set inputs [dict get $context inputs]
  set vdd [dict get $context vdd]

  set points {}
  foreach pin $inputs {
    set others [lsearch -all -inline -exact -not $inputs $pin]
    for {set code 0} {$code < (1 << [llength $others])} {incr code} {
      foreach edge {rise fall} {
        set levels {}
        foreach input $inputs {
          if {$input eq $pin} {
            dict set levels $input [expr {$edge eq "rise" ? {0 1} : {1 0}}]
          } else {
            set bit [expr {($code >> ([llength $others] - 1 - [lsearch $others $input])) & 1}]
            dict set levels $input [list $bit $bit]
          }
        }
        set ramp [ramp_of $context $slew $edge]
        lappend points [dict create pin $pin edge $edge levels $levels load $load ramp $ramp \
          t0 [expr {0.5 * $settle}] window [expr {0.5 * $settle + $ramp + 10 * $settle}]]
      }
    }
  }

  set lines {}
  set number 0
  foreach point $points {
    lappend lines {*}[capacitance_point_lines [incr number] $point $vdd [dict get $context outputs]]
  }
  set found [run_points $context capacitance.sp [transient_fields $context] $lines [llength $points] charge]

  set sums {}
  foreach point $points values $found {
    set farads [expr {abs([dict get $values charge]) / $vdd}]
    dict lappend sums [list [dict get $point pin] [dict get $point edge]] $farads
  }
  set capacitance {}
  foreach pin $inputs {
    foreach edge {rise fall} {
      set values [dict get $sums [list $pin $edge]]
      dict set capacitance $pin $edge [expr {[::tcl::mathop::+ {*}$values] / [llength $values]}]
    }
  }
  return $capacitance
}

# leakage in every input state, with each output held within a tenth of the swing of its rail
proc ::gorse::char::leakages {context} {
  set inputs [dict get $context inputs]
  set outputs [dict get $context outputs]
  set vdd [dict get $context vdd]
  set states {}
  set count [llength $inputs]
  for {set code 0} {$code < (1 << $count)} {incr code} {
    set state {}
    for {set k 0} {$k < $count} {incr k} {
      dict set state [lindex $inputs $k] [expr {($code >> ($count - 1 - $k)) & 1}]
    }
    lappend states $state
  }

  set lines {}
  set number 0
  foreach state $states {
    lappend lines {*}[leakage_point_lines [incr number] $state $inputs $outputs $vdd]
  }
  set names [list power {*}[lmap pin $outputs {string cat level_[node $pin]}]]
  set found [run_points $context leakage.sp [list inputs [dc_sources $inputs]] $lines [llength $states] $names]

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

# tables

proc ::gorse::char::format_value {value} {
  set text [format %.5g $value]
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

# the slowest side state at each point, in the library's units
proc ::gorse::char::group_tables {context results group_index output} {
  lassign [dict get $context axes] slews loads
  set time [dict get $context units time]
  set index [worst_index $results]
  set tables {}
  foreach edge {rise fall} {
    foreach kind {delay slew} {
      dict set tables $edge $kind [lmap slew $slews {
        lmap load $loads {expr {[worst_in $index $output $group_index $edge $kind $slew $load] / $time}}
      }]
    }
  }
  return $tables
}

proc ::gorse::char::template_name {context} {
  lassign [dict get $context axes] slews loads
  return "[dict get $context cell]_[llength $slews]x[llength $loads]"
}

proc ::gorse::char::template_group {context} {
  lassign [dict get $context axes] slews loads
  set units [dict get $context units]
  set attributes [list \
    [attribute variable_1 input_net_transition] \
    [attribute variable_2 total_output_net_capacitance] \
    [list index_1 complex [list [quoted_row [lmap value $slews {expr {$value / [dict get $units time]}}]]]] \
    [list index_2 complex [list [quoted_row [lmap value $loads {expr {$value / [dict get $units capacitance]}}]]]]]
  return [list lu_table_template [list [template_name $context]] $attributes {}]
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

proc ::gorse::char::cell_group {context results capacitance leakage} {
  set units [dict get $context units]
  set kit_cell [dict get $context kit_cell]
  lassign [dict get $context axes] slews loads
  set template [template_name $context]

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

  foreach pin [::gorse::liberty::children_of $kit_cell pin] {
    set name [::gorse::liberty::name $pin]
    set pin_attributes [copied_attributes $pin {direction function three_state}]
    set pin_children {}
    if {$name in [dict get $context inputs]} {
      set rise [expr {[dict get $capacitance $name rise] / [dict get $units capacitance]}]
      set fall [expr {[dict get $capacitance $name fall] / [dict get $units capacitance]}]
      lappend pin_attributes [attribute capacitance [format_value [expr {($rise + $fall) / 2}]]] \
        [attribute rise_capacitance [format_value $rise]] [attribute fall_capacitance [format_value $fall]] \
        [attribute max_transition [format_value [expr {[lindex $slews end] / [dict get $units time]}]]]
    } else {
      lappend pin_attributes [attribute max_capacitance [format_value [expr {[lindex $loads end] / [dict get $units capacitance]}]]]
      set groups [arcs_of [dict get $context functions $name] [dict get $context inputs]]
      set index 0
      foreach group $groups {
        set tables [group_tables $context $results $index $name]
        set timing [list \
          [attribute related_pin [quote [dict get $group related_pin]]] \
          [attribute timing_sense [dict get $group timing_sense]] \
          [attribute timing_type combinational] \
          [attribute when [quote [dict get $group when]]]]
        set kinds {}
        foreach edge {rise fall} {
          lappend kinds [table_group cell_$edge $template [dict get $tables $edge delay]]
          lappend kinds [table_group ${edge}_transition $template [dict get $tables $edge slew]]
        }
        lappend pin_children [list timing {} $timing $kinds]
        incr index
      }
    }
    lappend pin_attributes {*}[copied_attributes $pin {related_power_pin related_ground_pin}]
    lappend children [list pin [list $name] $pin_attributes $pin_children]
  }
  return [list cell [list [dict get $context name]] $attributes $children]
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

# one cell at one reference corner: pilot, sweep, capacitance, leakage, then its Liberty file
proc ::gorse::char::characterise {cell corner args} {
  set context [context $cell $corner {*}$args]
  set jobs [arc_jobs $context]
  set pilot [pilot $context $jobs]
  set sweep [refined_sweep $context $jobs $pilot]
  set build [dict get $context build]
  set path [file join $build lib $corner [dict get $context name].lib]
  set left [file rootname $path].left
  file delete $left

  # a cell whose table still misses a direct run by the arc bound is left out of the library
  set failing [beyond_bound [dict get $sweep misses] 0.05 2e-12]
  if {[llength $failing] > 0} {
    file delete $path
    write_text $left "[miss_text [lindex $failing 0] [dict get $context units]]\n"
    return $left
  }
  set results [dict get $sweep results]
  dict set context axes [list [dict get $sweep slews] [dict get $sweep loads]]
  set capacitance [capacitances $context $pilot]
  set leakage [leakages $context]

  set cell_group [cell_group $context $results $capacitance $leakage]
  lassign [dict get $context axes] slews loads
  set header [::gorse::liberty::corner_header [dict get $context header] gorse_$corner $corner \
    [dict get $context vdd] [dict get $context temperature]]
  set header [::gorse::liberty::set_attr $header default_max_transition \
    [format_value [expr {[lindex $slews end] / [dict get $context units time]}]]]
  lassign $header type names attributes children
  lappend children [template_group $context] $cell_group
  set library [list $type $names $attributes $children]

  set note "/* generated by gorse characterise -cell $cell -corner $corner from its own ngspice runs */\n"
  set text $note[::gorse::liberty::write $library]
  if {[string length $text] >= 51200} {
    error "[dict get $context name] at $corner: the Liberty file would be [string length $text] bytes, over the 50 KB limit"
  }
  write_text $path $text
  write_tcl [file join $build char $corner [dict get $context name].tcl] \
    [dict create results $results capacitance $capacitance leakage $leakage axes [dict get $context axes] \
      misses [dict get $sweep misses] rounds [dict get $sweep rounds]]
  return $path
}
