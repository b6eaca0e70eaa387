namespace eval ::gorse::char {}

# fields are {name}; anything else in braces must be an ngspice parameter of the deck
proc ::gorse::char::fill_template {path fields} {
  if {![file readable $path]} {
    error "deck template $path is missing"
  }
  set channel [open $path r]
  set text [read $channel]
  close $channel

  foreach {name value} $fields {
    if {[string first "\{$name\}" $text] < 0} {
      error "deck template $path has no field {$name}"
    }
    set text [string map [list "\{$name\}" $value] $text]
  }

  set declared {}
  foreach line [split $text \n] {
    if {[regexp -nocase {^\s*\.param\s+(.*)$} $line -> rest]} {
      foreach {-> name} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=} $rest] {
        lappend declared [string tolower $name]
      }
    }
  }
  foreach {-> name} [regexp -all -inline {\{([A-Za-z_][A-Za-z0-9_]*)\}} $text] {
    if {[string tolower $name] ni $declared} {
      error "deck template $path leaves the field {$name} unfilled"
    }
  }
  return $text
}

# spice number with enough digits for a femtofarad or a picosecond
proc ::gorse::char::spice_number {value} {
  if {![string is double -strict $value]} {
    error "not a number for a deck: '$value'"
  }
  return [format %.6g $value]
}
