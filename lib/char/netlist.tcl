namespace eval ::gorse::char {}

proc ::gorse::char::kit_root {kit} {
  if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    error "PDK_ROOT is not set; it must point at the folder that holds $kit"
  }
  set root [file join $::env(PDK_ROOT) $kit]
  if {![file isdirectory $root]} {
    error "kit $kit is not in PDK_ROOT ($::env(PDK_ROOT))"
  }
  return $root
}

proc ::gorse::char::kit_file {kit library view} {
  set root [kit_root $kit]
  switch -- $view {
    spice   {set path [file join $root libs.ref $library spice $library.spice]}
    lef     {set path [file join $root libs.ref $library lef $library.lef]}
    liberty {set path [file join $root libs.ref $library lib ${library}__tt_025C_1v80.lib]}
    models  {set path [file join $root libs.tech combined sky130.lib.spice]}
    default {error "no kit view named $view"}
  }
  if {![file readable $path]} {
    error "kit $kit has no $view file for $library ($path)"
  }
  return $path
}

proc ::gorse::char::read_text {path} {
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

proc ::gorse::char::subckt_text {spice cell} {
  set found {}
  set inside 0
  foreach line [split $spice \n] {
    if {!$inside && [regexp -nocase {^\.subckt\s+(\S+)} $line -> name] && $name eq $cell} {
      set inside 1
    }
    if {$inside} {
      lappend found $line
      if {[regexp -nocase {^\.ends} $line]} {
        return [join $found \n]
      }
    }
  }
  if {$inside} {
    error "cell $cell has no .ends in the kit's SPICE netlist"
  }
  error "cell $cell is not in the kit's SPICE netlist"
}

# node names lose their '#' because ngspice reads it as the start of a branch name
proc ::gorse::char::netlist_copy {kit library cell} {
  set text [unfingered $cell [subckt_text [read_text [kit_file $kit $library spice]] $cell]]
  return "* $cell, copied from the kit's SPICE netlist by gorse netlists\n[string map {# _h} $text]\n"
}

# the runs read W as the kit's spinit would only where no device has fingers (lib/char/cache.tcl)
proc ::gorse::char::unfingered {cell text} {
  if {[regexp -nocase -line {^\s*x\S*\s.*\mnf\s*=.*$} $text line]} {
    error "$cell has a device with fingers, which the runs' .spiceinit does not read as the kit's spinit does: $line"
  }
  return $text
}

proc ::gorse::char::subckt_ports {text} {
  if {![regexp -nocase -line {^\.subckt\s+(\S+)\s+(.*)$} $text -> name ports]} {
    error "no .subckt line in netlist text"
  }
  return $ports
}

# devices of the subcircuit as {name drain gate source bulk model parameters}
proc ::gorse::char::subckt_devices {text} {
  set devices {}
  foreach line [split $text \n] {
    if {[regexp -nocase {^\s*x\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__} $line]} {
      set words [regexp -all -inline {\S+} $line]
      lappend devices [list [lindex $words 0] {*}[lrange $words 1 5] [lrange $words 6 end]]
    }
  }
  return $devices
}

# inner nets that drive a gate, the outputs of inner stages
proc ::gorse::char::stage_nodes {text} {
  set ports [subckt_ports $text]
  set nodes {}
  foreach device [subckt_devices $text] {
    set gate [lindex $device 2]
    if {$gate ni $ports && $gate ni $nodes} {
      lappend nodes $gate
    }
  }
  return [lsort $nodes]
}
