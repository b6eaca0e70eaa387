namespace eval ::gorse::device {}

proc ::gorse::device::relative {path} {
  variable root
  set prefix [file normalize $root]/
  if {[string first $prefix $path] == 0} {
    return [string range $path [string length $prefix] end]
  }
  return $path
}

# decks, fits, playback, JSON, plots and report; a device that cannot be fitted is listed
# in the result and the report instead of stopping the others
proc ::gorse::device::fit_all {args} {
  variable root
  set options [dict create -build [file join $root build] -report [file join $root reports device_fit.md] \
    -plots "" -run ""]
  if {[llength $args] % 2} {
    error "fit_all: options come in pairs, got $args"
  }
  dict for {key value} $args {
    if {![dict exists $options $key]} {
      error "fit_all: unknown option $key, expected one of [join [dict keys $options] {, }]"
    }
    dict set options $key $value
  }
  set build [file normalize [dict get $options -build]]
  set plots [dict get $options -plots]
  if {$plots eq ""} {
    set plots [file join $build report]
  }
  set plots [file normalize $plots]
  set folder [file join $build fits]
  set runs [file join $build runs]
  if {[auto_execok gnuplot] eq ""} {
    error "gnuplot is not installed, so the device plots cannot be drawn (Debian package gnuplot-nox)"
  }

  set devices [devices]
  set biases [drain_biases]
  set temperatures [setting device_temperatures]
  set reference [setting reference_temperature]
  foreach temperature [list $reference [setting held_out_temperature]] {
    if {$temperature ni $temperatures} {
      error "temperature $temperature C is not among device_temperatures in config/devices.tcl"
    }
  }

  # fits
  set operating [setting operating_temperatures]
  set measured [measure $devices $biases [concat $temperatures $operating] $runs]
  set fits [dict create]
  set failures [dict create]
  dict for {name device} $devices {
    if {[catch {fit_device $name $device $measured $biases} fit]} {
      dict set failures $name $fit
    } else {
      dict set fits $name $fit
    }
  }

  # operating points of the corners
  ::gorse::char::source_config corners
  set points [operating_points $fits $measured $::gorse::config::corners]
  set sessions [llength [concat $temperatures $operating]]

  # playback
  if {[dict size $fits]} {
    set played [playback $fits $biases $temperatures $runs]
    incr sessions [llength $temperatures]
    dict for {name entries} $played {
      dict for {bias result} $entries {
        dict set fits $name biases $bias playback $result
      }
    }
  }

  # files
  set jsons {}
  set pngs {}
  set top [lindex $biases 0]
  dict for {name fit} $fits {
    lappend jsons [write_fit $fit [file join $folder $name.json]]
    lappend pngs {*}[plot $fit [dict get $measured $reference $name $top] $top $reference $plots]
  }
  set inputs [dict create devices $devices biases $biases run [run_name [dict get $options -run]] \
    sessions $sessions fits [relative $folder] plots [relative $plots] \
    operating $points corners $::gorse::config::corners]
  set report [dict get $options -report]
  ::gorse::char::write_text $report [markdown $fits $failures $inputs]
  return [dict create fits $fits failures $failures report $report jsons $jsons pngs $pngs operating $points]
}
