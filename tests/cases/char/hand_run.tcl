# hand decks of the simulation checks: a template of tests/cases/char/ filled and run by ngspice in a folder of
# its own under $::scratch, with the project's .spiceinit, and its .meas results read back

proc hand_run {name template fields} {
  set folder [file join $::scratch $name]
  file mkdir $folder
  set text [::gorse::char::read_text [file join $::cases $template]]
  set channel [open [file join $folder deck.sp] w]
  puts -nonewline $channel [string map $fields $text]
  close $channel
  set channel [open [file join $folder .spiceinit] w]
  puts -nonewline $channel $::gorse::char::spice_init
  close $channel
  set caller [pwd]
  cd $folder
  try {
    exec ngspice -b deck.sp -o ngspice.log < /dev/null >& console.log
  } finally {
    cd $caller
  }
  return $folder
}

# the fields that every hand deck takes from a cell's context
proc hand_fields {context} {
  list {{cell}} [dict get $context name] {{models}} [::gorse::char::kit_file sky130A sky130_fd_sc_hd models] \
    {{section}} [dict get $context process] {{netlist}} [dict get $context netlist] \
    {{temperature}} [dict get $context temperature] {{options}} [::gorse::char::spice_options] \
    {{supply}} [dict get $context vdd]
}

# .meas results of a batch run, each as name = value; a name missing or not a number fails
proc measured {folder names} {
  set found {}
  foreach line [split [::gorse::char::read_text [file join $folder ngspice.log]] \n] {
    if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value]} {
      dict set found $name $value
    }
  }
  foreach name $names {
    if {![dict exists $found $name] || ![string is double -strict [dict get $found $name]]} {
      error "hand run in $folder measured no $name"
    }
  }
  return $found
}
