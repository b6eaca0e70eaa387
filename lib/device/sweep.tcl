namespace eval ::gorse::device {
  variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

proc ::gorse::device::setting {name} {
  ::gorse::char::source_config devices
  if {![info exists ::gorse::config::$name]} {
    error "config/devices.tcl has no $name"
  }
  return [set ::gorse::config::$name]
}

proc ::gorse::device::kelvin {temperature} {
  return [expr {$temperature + $::gorse::model::zero_celsius}]
}

proc ::gorse::device::thermal_voltage {temperature} {
  return [::gorse::model::thermal_voltage $temperature]
}

proc ::gorse::device::finite {value} {
  return [expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}]
}

# drain biases, the distinct supplies of the corners, highest first
proc ::gorse::device::drain_biases {} {
  ::gorse::char::source_config corners
  set biases {}
  dict for {corner settings} $::gorse::config::corners {
    if {![dict exists $settings vdd] || ![finite [dict get $settings vdd]] || [dict get $settings vdd] <= 0} {
      error "corner $corner in config/corners.tcl has no positive supply"
    }
    set vdd [dict get $settings vdd]
    set known 0
    foreach bias $biases {
      if {abs($bias - $vdd) < 1e-9} {
        set known 1
      }
    }
    if {!$known} {
      lappend biases [format %g $vdd]
    }
  }
  return [lsort -real -decreasing $biases]
}

# bias as in corner names, 1v80
proc ::gorse::device::bias_label {bias} {
  return [string map {. v} [format %.2f $bias]]
}

proc ::gorse::device::gate_values {} {
  set sweep [setting gate_sweep]
  foreach key {start stop step} {
    if {![dict exists $sweep $key] || ![finite [dict get $sweep $key]]} {
      error "gate_sweep in config/devices.tcl has no number for $key"
    }
  }
  dict with sweep {
    if {$step <= 0 || $stop <= $start} {
      error "gate_sweep in config/devices.tcl must rise from start to stop in positive steps"
    }
    set count [expr {int(round(($stop - $start) / $step)) + 1}]
    set values {}
    for {set i 0} {$i < $count} {incr i} {
      lappend values [format %.6g [expr {$start + $i * $step}]]
    }
  }
  return $values
}

proc ::gorse::device::devices {} {
  set devices [setting devices]
  dict for {name device} $devices {
    foreach key {model polarity w l} {
      if {![dict exists $device $key]} {
        error "device $name in config/devices.tcl has no $key"
      }
    }
    if {[dict get $device polarity] ni {n p}} {
      error "device $name in config/devices.tcl has polarity '[dict get $device polarity]', not n or p"
    }
  }
  return $devices
}

proc ::gorse::device::models_path {} {
  return [::gorse::char::kit_file [setting device_kit] [setting device_library] models]
}

proc ::gorse::device::check_models {devices models section} {
  set known [::gorse::char::load_defines [::gorse::char::model_load $models $section]]
  dict for {name device} $devices {
    set model [dict get $device model]
    if {![dict exists $known [string tolower $model]]} {
      error "device $name: the FET models of $models (section $section) have no subcircuit $model"
    }
  }
}

# one session per temperature, all devices in it
proc ::gorse::device::iv_deck {devices temperature biases gates models section} {
  variable root
  set instances {}
  set index 0
  dict for {name device} $devices {
    incr index
    set gate [expr {[dict get $device polarity] eq "n" ? "g" : "gp"}]
    lappend instances "vd$index d$index 0 0" "vb$index b$index 0 0" \
      "x$index d$index $gate 0 b$index [dict get $device model] w=[dict get $device w] l=[dict get $device l]"
  }

  set lines {}
  set point 0
  foreach bias $biases {
    lappend lines {*}[bias_sweep [lmap device [dict values $devices] {dict get $device polarity}] vd $bias]

    # drain current in its conducting direction, bulk current as a magnitude
    set index 0
    dict for {name device} $devices {
      incr index
      set sign [expr {[dict get $device polarity] eq "n" ? "-" : ""}]
      lappend lines "let id$index = ${sign}i(vd$index)" "let ib$index = abs(i(vb$index))"
    }
    foreach gate $gates {
      incr point
      set values "vds=$bias vgs=$gate"
      set index 0
      dict for {name device} $devices {
        incr index
        lappend lines "meas dc d${point}_$index find id$index at=$gate" \
          "meas dc b${point}_$index find ib$index at=$gate"
        append values " $name=\$&d${point}_$index ${name}_bulk=\$&b${point}_$index"
      }
      lappend lines "echo point $point $values"
    }
  }
  return [::gorse::char::fill_template [file join $root decks device_iv.sp] [list \
    temperature $temperature models [::gorse::char::model_load $models $section] \
    options [::gorse::char::spice_options [setting device_spice_options]] \
    instances [join $instances \n] points [join $lines \n]]]
}

# drain sources vd1, vd2 ... (prefix and index) set to one bias, then the gate sweep
proc ::gorse::device::bias_sweep {polarities prefix bias} {
  set lines {}
  set index 0
  foreach polarity $polarities {
    incr index
    lappend lines "alter $prefix$index dc=[expr {$polarity eq "n" ? "" : "-"}]$bias"
  }
  set sweep [setting gate_sweep]
  lappend lines "dc vg [dict get $sweep start] [dict get $sweep stop] [dict get $sweep step]"
  return $lines
}

# sweeps of one session as device -> bias -> {vgs, id and ib lists}
proc ::gorse::device::read_sweeps {path devices biases gates} {
  set count [expr {[llength $biases] * [llength $gates]}]
  set names {vds vgs}
  foreach name [dict keys $devices] {
    lappend names $name ${name}_bulk
  }
  set points [::gorse::char::read_points $path $count $names]
  set sweeps [dict create]
  set first 0
  foreach bias $biases {
    set slice [lrange $points $first [expr {$first + [llength $gates] - 1}]]
    foreach values $slice gate $gates {
      incr first
      if {abs([dict get $values vds] - $bias) > 1e-9 || abs([dict get $values vgs] - $gate) > 1e-9} {
        error "$path: point $first is at Vds [dict get $values vds] and Vgs [dict get $values vgs],\
          where the deck placed Vds $bias and Vgs $gate"
      }
    }
    foreach name [dict keys $devices] {
      dict set sweeps $name $bias [dict create vgs $gates id [lmap values $slice {dict get $values $name}] \
        ib [lmap values $slice {dict get $values ${name}_bulk}]]
    }
  }
  return $sweeps
}

# every session run side by side; temperature -> device -> bias -> sweep
proc ::gorse::device::measure {devices biases temperatures runs} {
  set models [models_path]
  set section [setting device_section]
  check_models $devices $models $section
  set gates [gate_values]
  set texts [lmap temperature $temperatures {iv_deck $devices $temperature $biases $gates $models $section}]
  set folders [::gorse::char::run_decks $texts -root $runs]
  set measured [dict create]
  foreach temperature $temperatures folder $folders {
    dict set measured $temperature [read_sweeps [file join $folder ngspice.log] $devices $biases $gates]
  }
  return $measured
}
