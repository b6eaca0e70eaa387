namespace eval ::gorse::char {
  # files of a process section that FETs need; the bipolar, diode, passive and legacy discrete
  # files are left out, since no listed cell or fitted device instantiates them
  variable fet_files {parameters_fet_* parameters_res_* parameters_cap_* models_global.spice models_fet.spice}
  variable fet_required {parameters_fet_* models_global.spice models_fet.spice}

  # load text -> subcircuit and model names it defines
  variable defined_memo [dict create]
}

# the section's own lines, .param and .include, read from the kit's file as they stand
proc ::gorse::char::section_lines {path section} {
  if {![file readable $path]} {
    error "model file $path is missing"
  }
  set lines {}
  set inside 0
  foreach line [split [read_text $path] \n] {
    set words [regexp -all -inline {\S+} $line]
    set command [string tolower [lindex $words 0]]
    if {!$inside} {
      if {$command eq ".lib" && [llength $words] == 2 && [string tolower [lindex $words 1]] eq [string tolower $section]} {
        set inside 1
      }
      continue
    }
    if {$command eq ".endl"} {
      return $lines
    }
    lappend lines $line
  }
  if {$inside} {
    error "section $section of $path has no .endl"
  }
  error "section $section not found in $path"
}

# the FET part of a process section as deck lines: its parameters and the kept files, each
# included by its absolute path
proc ::gorse::char::model_load {path section} {
  variable fet_files
  variable fet_required
  set folder [file dirname [file normalize $path]]
  set load [list "* FET models of section $section of $path"]
  set kept {}
  foreach line [section_lines $path $section] {
    set words [regexp -all -inline {"[^"]*"|'[^']*'|\S+} $line]
    set command [string tolower [lindex $words 0]]
    if {$command eq ".param"} {
      lappend load [string trim $line]
    } elseif {[string match .inc* $command]} {
      set name [strip_quotes [lindex $words 1]]
      foreach pattern $fet_files {
        if {[string match $pattern [file tail $name]]} {
          lappend load ".include \"[file normalize [file join $folder $name]]\""
          lappend kept [file tail $name]
          break
        }
      }
    } elseif {$command eq ".lib"} {
      error "section $section of $path loads another section ($line), which the FET model load does not follow"
    }
  }
  foreach pattern $fet_required {
    if {[lsearch -glob $kept $pattern] < 0} {
      error "section $section of $path includes no $pattern, which the FET model load needs"
    }
  }
  return [join $load \n]
}

proc ::gorse::char::kit_model_load {kit library section} {
  return [model_load [kit_file $kit $library models] $section]
}

# subcircuit and model names that a load defines, read as text so that nothing is simulated
proc ::gorse::char::load_defines {load} {
  variable defined_memo
  if {[dict exists $defined_memo $load]} {
    return [dict get $defined_memo $load]
  }
  set names {}
  foreach input [deck_inputs "model load\n$load\n" [pwd]] {
    set text [read_text [lindex $input 0]]
    foreach {-> name} [regexp -all -inline -line -nocase {^\s*\.(?:subckt|model)\s+(\S+)} $text] {
      dict set names [string tolower $name] 1
    }
  }
  dict set defined_memo $load $names
  return $names
}

# every device of a netlist must be defined by the load, or ngspice would stop on it mid-session
proc ::gorse::char::check_load {netlist_text load where} {
  set names [load_defines $load]
  foreach line [split $netlist_text \n] {
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $words 0]]} {
      continue
    }
    set model ""
    foreach word [lrange $words 1 end] {
      if {[string first = $word] >= 0} {
        break
      }
      set model $word
    }
    if {![dict exists $names [string tolower $model]]} {
      error "$where: device [lindex $words 0] is $model, which the FET model load does not define"
    }
  }
}
