namespace eval ::gorse::scale {
  # what a scaled table is made of, besides the reference tables, axes and netlists
  variable model_sources {
    lib/scale/*.tcl lib/model/*.tcl lib/device/*.tcl lib/proof/sample.tcl lib/proof/compare.tcl
    config/stage.tcl config/devices.tcl config/corners.tcl
    decks/anchor.sp decks/arc.sp decks/surface.sp decks/stage_model.sp decks/device_iv.sp
  }
}

proc ::gorse::scale::file_digest {path what} {
  package require sha256
  if {![file readable $path]} {
    error "$what $path is missing, so the full proof's stamp cannot be taken"
  }
  return [::sha2::sha256 -hex -file $path]
}

# the stamp of a full proof: digests of the model's sources, the reference's table, the committed axes
# of the reference and the cell's netlist, and the ngspice version
proc ::gorse::scale::full_stamp {root build from name} {
  variable model_sources
  set sources {}
  foreach pattern $model_sources {
    set paths [lsort [glob -nocomplain -directory $root $pattern]]
    if {![llength $paths]} {
      error "no model source matches $pattern under $root, so the full proof's stamp cannot be taken"
    }
    foreach path $paths {
      lappend sources [string range $path [string length $root]+1 end] [file_digest $path "the model source"]
    }
  }
  package require sha256
  return [dict create \
    model [::sha2::sha256 -hex $sources] \
    reference [file_digest [file join $build lib $from $name.lib] "the reference table"] \
    axes [file_digest [file join $root config axes $from.tcl] "the committed axes"] \
    netlist [file_digest [file join $build netlists $name.spice] "the netlist"] \
    ngspice [::gorse::char::ngspice_version]]
}

# the parts of a recorded stamp that differ from the current one, each named
proc ::gorse::scale::stale_parts {recorded current} {
  set stale {}
  dict for {part value} $current {
    if {![dict exists $recorded $part] || [dict get $recorded $part] ne $value} {
      lappend stale $part
    }
  }
  return $stale
}

# a scaled cell's last full proof must have run on what the build holds now
proc ::gorse::scale::check_full_stamp {root build from corner name} {
  set path [file join $root config proof_points $corner $name.tcl]
  if {![file exists $path]} {
    error "$name at $corner has no full proof ($path is missing); run make proof-full"
  }
  set recorded [read_recorded $path]
  set stale [stale_parts [dict get $recorded stamp] [full_stamp $root $build $from $name]]
  if {[llength $stale]} {
    error "the full proof of $name at $corner is stale: its [join $stale {, }] changed since it ran; run make proof-full"
  }
  return [dict get $recorded verdict]
}
