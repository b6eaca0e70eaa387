namespace eval ::gorse::char {}

# the grid a search starts from: fixed in config/grids.tcl, or derived from the pilots of every
# listed cell on the provisional grid of a corner in derived_grids
proc ::gorse::char::derived_setting {corner} {
  source_config grids
  if {![info exists ::gorse::config::derived_grids] || ![dict exists $::gorse::config::derived_grids $corner]} {
    return ""
  }
  return [dict get $::gorse::config::derived_grids $corner]
}

proc ::gorse::char::fixed_grids {corner} {
  source_config grids
  if {![dict exists $::gorse::config::grids $corner]} {
    error "no grids for $corner in config/grids.tcl"
  }
  return [dict get $::gorse::config::grids $corner]
}

# the provisional grid of a derived corner: the given corner's grid with its slews scaled
proc ::gorse::char::provisional_grid {corner cell} {
  set setting [derived_setting $corner]
  if {$setting eq ""} {
    error "$corner has a fixed grid in config/grids.tcl, not a derived one"
  }
  set grids [fixed_grids [dict get $setting from]]
  if {![dict exists $grids $cell]} {
    error "no grid for $cell at [dict get $setting from] in config/grids.tcl"
  }
  set grid [dict get $grids $cell]
  dict set grid slew [lmap value [dict get $grid slew] {expr {$value * [dict get $setting slew_scale]}}]
  dict set grid points [dict get $setting points]
  return $grid
}

# the slowest output transition of a cell against load, from its pilot's two loads; a disable's
# transition is its pull's, not the cell's, so it is left out
proc ::gorse::char::transition_line {pilot} {
  set ends {}
  foreach result $pilot {
    if {[dict get $result type] eq "three_state_disable"} {
      continue
    }
    set load [dict get $result load]
    set slew [dict get $result slew]
    if {![dict exists $ends $load] || [dict get $ends $load] < $slew} {
      dict set ends $load $slew
    }
  }
  if {[dict size $ends] != 2} {
    error "a pilot holds [dict size $ends] loads, not two"
  }
  return [lsort -real -index 0 -stride 2 $ends]
}

# slew axis from the fastest output transition at the lightest load over the span; each cell's
# loads from its lightest to where its slowest transition, linear in load, reaches the largest slew.
# Pilots are in seconds and farads, the grids in the library's units
proc ::gorse::char::derive_grids {corner setting pilots units} {
  set fastest ""
  dict for {cell pilot} $pilots {
    set light [lindex [transition_line $pilot] 0]
    foreach result $pilot {
      if {[dict get $result type] eq "three_state_disable"} {
        continue
      }
      if {[dict get $result load] == $light} {
        set slew [dict get $result slew]
        if {$fastest eq "" || $slew < $fastest} {
          set fastest $slew
        }
      }
    }
  }
  if {$fastest eq "" || !($fastest > 0)} {
    error "the pilots of $corner give no output transition to start its slew axis from"
  }
  set time [dict get $units time]
  set capacitance [dict get $units capacitance]
  set low [expr {$fastest / $time}]
  set high [expr {$low * [dict get $setting span]}]

  set grids {}
  dict for {cell pilot} $pilots {
    lassign [transition_line $pilot] light light_slew heavy heavy_slew
    if {!($heavy_slew > $light_slew)} {
      error "$cell at $corner: its slowest transition does not grow with load ([format %.4g $light_slew] s at\
        [format %.4g $light] F, [format %.4g $heavy_slew] s at [format %.4g $heavy] F)"
    }
    set reach [expr {$light + ($high * $time - $light_slew) * ($heavy - $light) / ($heavy_slew - $light_slew)}]
    if {!($reach > 2 * $light)} {
      error "$cell at $corner: its slowest transition reaches the largest slew [format %.4g $high] at\
        [format %.4g [expr {$reach / $capacitance}]], not above twice its lightest load"
    }
    dict set grids $cell [dict create slew [list $low $high] \
      load [list [expr {$light / $capacitance}] [expr {$reach / $capacitance}]] points [dict get $setting points]]
  }
  return $grids
}

proc ::gorse::char::probe_path {build corner cell} {
  return [file join $build axes $corner $cell.probe.tcl]
}

# the pilot of one cell on its provisional grid, which the corner's derived grids are taken from
proc ::gorse::char::probe {cell corner args} {
  set grid [provisional_grid $corner $cell]
  set context [context $cell $corner {*}$args -grid $grid -corner_slew [lindex [dict get $grid slew] 1]]
  set pilot [pilot $context [arc_jobs $context]]
  set path [probe_path [dict get $context build] $corner $cell]
  write_tcl $path [lmap result $pilot {
    dict filter $result script {key value} {expr {$key in {output group pin edge type load delay slew}}}
  }]
  return $path
}

# the grid a cell's search starts from, with the corner's largest slew
proc ::gorse::char::start_grid {corner cell build cells units} {
  if {[derived_setting $corner] eq ""} {
    set grids [fixed_grids $corner]
    if {![dict exists $grids $cell]} {
      error "no grid for $cell at $corner in config/grids.tcl"
    }
    return [list [dict get $grids $cell] [largest_slew $grids]]
  }
  set pilots {}
  foreach name $cells {
    set path [probe_path $build $corner $name]
    if {![file readable $path]} {
      error "the probe of $name at $corner ($path) is missing; make axes runs it first"
    }
    dict set pilots $name [read_text $path]
  }
  set grids [derive_grids $corner [derived_setting $corner] $pilots $units]
  if {![dict exists $grids $cell]} {
    error "$cell is not among the probed cells of $corner"
  }
  return [list [dict get $grids $cell] [lindex [dict get $grids $cell slew] 1]]
}

# the grid search of one cell at a reference corner: pilot, capacitance, energy and leakage, the
# refined sweep; its axes, pilot and residual misses go to build/axes/CORNER/CELL.tcl
proc ::gorse::char::search {cell corner cells args} {
  set options [dict merge [dict create -build [file join $::gorse::char::root build]] $args]
  set build [dict get $options -build]
  set header [load_tcl_value [file join $build header.tcl] "kit header"]
  lassign [start_grid $corner $cell $build $cells [units $header]] grid largest
  set context [context $cell $corner {*}$args -grid $grid -corner_slew $largest]
  set jobs [arc_jobs $context]
  set pilot [pilot $context $jobs]
  set session [cell_session $context arc.sp {} $pilot]
  set measured [session_measured $context $session]
  set sweep [refined_sweep $context $jobs $pilot [list ::gorse::char::projected_size $context $measured]]
  dict set sweep pilot $pilot
  dict set sweep failing [beyond_bound [dict get $sweep misses] 0.05 2e-12]
  set path [file join $build axes $corner $cell.tcl]
  write_tcl $path [dict create corner_stamp [corner_stamp $context] entry [axes_entry $context $sweep]]
  return $path
}

# config/axes/CORNER.tcl from the searches of the listed cells
proc ::gorse::char::collect_axes {corner cells args} {
  set options [dict merge [dict create -build [file join $::gorse::char::root build] -out [axes_path $corner]] $args]
  set build [dict get $options -build]
  set searches {}
  foreach cell $cells {
    set path [file join $build axes $corner $cell.tcl]
    if {![file readable $path]} {
      error "the search of $cell at $corner ($path) is missing; run make axes"
    }
    dict set searches $cell [read_text $path]
  }
  write_axes [dict get $options -out] $corner $searches "make axes (gorse axes -corner $corner)"
  return [dict get $options -out]
}

# one cell searched again into the corner's committed file, whose stamp it must share
proc ::gorse::char::update_axes {corner cell args} {
  set options [dict merge [dict create -build [file join $::gorse::char::root build] -out [axes_path $corner]] $args]
  set path [dict get $options -out]
  set axes [read_axes $path]
  set search [read_text [file join [dict get $options -build] axes $corner $cell.tcl]]
  if {[dict get $search corner_stamp] ne [dict get $axes stamp]} {
    error "the search of $cell at $corner has another stamp than $path; run make axes"
  }
  set searches {}
  dict for {name entry} [dict get $axes cells] {
    dict set searches $name [dict create corner_stamp [dict get $axes stamp] entry $entry]
  }
  dict set searches $cell $search
  write_axes $path $corner $searches "gorse axes -corner $corner -update for $cell, into the file of make axes"
  return $path
}
