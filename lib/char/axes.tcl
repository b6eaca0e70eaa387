namespace eval ::gorse::char {
  # files whose change can move a refined axis: the characteriser, the table lookup, the decks
  # that the search runs and the starting grids with the solver settings
  # path -> {text axes}, so that a file read for every context is parsed once
  variable axes_memo [dict create]
  variable search_sources {lib/char/*.tcl lib/liberty/*.tcl decks/arc.sp decks/capacitance.sp decks/drive.sp
    config/grids.tcl}
}

proc ::gorse::char::axes_path {corner} {
  variable root
  return [file join $root config axes $corner.tcl]
}

# digest of files by content, listed by their names under the root so that the stamp does not
# depend on where the checkout lies
proc ::gorse::char::digest_files {paths {root ""}} {
  set paths [lsort $paths]
  foreach path $paths {
    if {![file readable $path]} {
      error "cannot read $path for the stamp"
    }
  }
  if {[catch {exec sha256sum -- {*}$paths} output]} {
    error "sha256sum failed on the stamp's files: $output"
  }
  set lines {}
  foreach path $paths line [split [string trim $output \n] \n] {
    set name [expr {$root eq "" ? [file tail $path] : [string range $path [string length $root]+1 end]}]
    lappend lines "[lindex $line 0] $name"
  }
  return [digest_text [join $lines \n]]
}

proc ::gorse::char::source_digest {} {
  variable root
  variable search_sources
  set paths {}
  foreach pattern $search_sources {
    set found [glob -nocomplain -directory $root $pattern]
    if {![llength $found]} {
      error "no file matches $pattern under $root for the stamp"
    }
    lappend paths {*}$found
  }
  return [digest_files $paths $root]
}

# the model files that a load reads, by name and content
proc ::gorse::char::load_digest {load} {
  set lines [list [string trim [lsearch -all -inline -regexp [split $load \n] {^\.param}]]]
  foreach input [deck_inputs "model load\n$load\n" [pwd]] {
    lassign $input path digest
    lappend lines "$digest [file tail $path]"
  }
  return [digest_text [join [lsort $lines] \n]]
}

# what a committed axis depends on: one part for the corner, one for each cell
proc ::gorse::char::corner_stamp {context} {
  set corner [dict get $context corner]
  return [dict create ngspice [ngspice_version] sources [source_digest] models [load_digest [dict get $context models]] \
    corner [list vdd [dict get $context vdd] temperature [dict get $context temperature] process [dict get $context process]] \
    settings [corner_settings $corner]]
}

# the solver settings, the disable pull, the starting grids and the listed cells that a corner's search
# ran with; a derived grid follows the probes of every listed cell
proc ::gorse::char::corner_settings {corner} {
  source_config cells
  source_config grids
  set pull [expr {[dict exists $::gorse::config::disable_pull $corner] ? [dict get $::gorse::config::disable_pull $corner] : ""}]
  set derived [derived_setting $corner]
  if {$derived eq ""} {
    set grids [fixed_grids $corner]
  } else {
    set grids [list $derived [fixed_grids [dict get $derived from]]]
  }
  return [list options $::gorse::config::spice_options pull $pull grids $grids cells $::gorse::config::cells]
}

proc ::gorse::char::cell_stamp {context} {
  return [dict create netlist [digest_text [read_text [dict get $context netlist]]] \
    pins [digest_text [dict get $context kit_cell]] header [digest_text [dict get $context header]]]
}

proc ::gorse::char::read_axes {path} {
  variable axes_memo
  if {![file readable $path]} {
    error "the committed axes $path are missing; run make axes"
  }
  set text [read_text $path]
  if {[dict exists $axes_memo $path] && [lindex [dict get $axes_memo $path] 0] eq $text} {
    return [lindex [dict get $axes_memo $path] 1]
  }
  set reader [interp create -safe]
  try {
    if {[catch {$reader eval $text} message]} {
      error "the committed axes $path cannot be read: $message"
    }
    foreach name {corner stamp cells} {
      if {![$reader eval [list info exists $name]]} {
        error "the committed axes $path set no $name"
      }
      set found($name) [$reader eval [list set $name]]
    }
  } finally {
    interp delete $reader
  }
  foreach name {stamp cells} {
    if {[catch {dict size $found($name)}]} {
      error "the committed axes $path: $name is not a dictionary"
    }
  }
  set axes [dict create corner $found(corner) stamp $found(stamp) cells $found(cells)]
  dict set axes_memo $path [list $text $axes]
  return $axes
}

proc ::gorse::char::check_axis {values what} {
  if {[llength $values] < 2} {
    error "$what has [llength $values] points, fewer than two"
  }
  set last ""
  foreach value $values {
    if {![string is double -strict $value] || $value <= 0} {
      error "$what holds '$value', which is not a positive number"
    }
    if {$last ne "" && $value <= $last} {
      error "$what is not increasing: $value follows $last"
    }
    set last $value
  }
}

# a stale or foreign stamp names what changed, so that nobody hunts for it
proc ::gorse::char::compare_stamps {committed current what path} {
  dict for {key value} $current {
    if {![dict exists $committed $key]} {
      error "the committed axes $path have no $key in the stamp of $what; run make axes"
    }
    if {[dict get $committed $key] ne $value} {
      error "the committed axes $path were searched with another $key of $what; run make axes"
    }
  }
}

# the committed entry of one cell, checked against the cell's own arcs and the present stamp
proc ::gorse::char::committed_axes {context {path ""}} {
  set corner [dict get $context corner]
  set name [dict get $context name]
  if {$path eq ""} {
    set path [axes_path $corner]
  }
  set axes [read_axes $path]
  if {[dict get $axes corner] ne $corner} {
    error "the committed axes $path are for [dict get $axes corner], not $corner"
  }
  set cell [dict get $context cell]
  if {![dict exists $axes cells $cell]} {
    error "the committed axes $path have no entry for $cell; run make axes"
  }
  set entry [dict get $axes cells $cell]
  foreach key {grid tables pilot misses stamp} {
    if {![dict exists $entry $key]} {
      error "the committed axes $path: $cell has no $key"
    }
  }
  compare_stamps [dict get $axes stamp] [corner_stamp $context] $corner $path
  compare_stamps [dict get $entry stamp] [cell_stamp $context] $name $path

  set wanted {}
  foreach job [arc_jobs $context] {
    dict set wanted [job_key $job] 1
  }
  dict for {key table} [dict get $entry tables] {
    if {![dict exists $wanted $key]} {
      error "the committed axes $path name the table [join $key { }] of $cell, which the cell does not have"
    }
    foreach axis {slews loads} {
      if {![dict exists $table $axis]} {
        error "the committed axes $path: table [join $key { }] of $cell has no $axis"
      }
      check_axis [dict get $table $axis] "the committed $axis of $cell table [join $key { }] in $path"
    }
  }
  foreach key [dict keys $wanted] {
    if {![dict exists $entry tables $key]} {
      error "the committed axes $path have no table [join $key { }] of $cell; run make axes"
    }
  }
  return $entry
}

# the pilot kept with the axes: what the windows, time steps and inner stages are sized from
proc ::gorse::char::pilot_record {pilot} {
  return [lmap result $pilot {
    dict filter $result script {key value} {expr {$key in {output group pin edge state load delay slew moved}}}
  }]
}

proc ::gorse::char::axes_entry {context search} {
  set tables {}
  dict for {key grid} [dict get $search axes] {
    lassign $grid slews loads
    dict set tables $key [dict create slews $slews loads $loads]
  }
  return [dict create grid [dict get $context grid] tables $tables pilot [pilot_record [dict get $search pilot]] \
    misses [dict get $search failing] rounds [dict get $search rounds] limited [dict get $search limited] \
    stamp [cell_stamp $context]]
}

# one file for a corner from the searches of its cells, which must share one stamp
proc ::gorse::char::write_axes {path corner searches command} {
  set stamp ""
  set cells {}
  foreach {cell search} $searches {
    if {$stamp eq ""} {
      set stamp [dict get $search corner_stamp]
    } elseif {[dict get $search corner_stamp] ne $stamp} {
      error "the searches of $corner were run with different sources, models or ngspice; run make axes again"
    }
    dict set cells $cell [dict get $search entry]
  }
  set lines [list "# generated by $command from the grid search of each cell; the stamp ties the axes to the" \
    "# characteriser's sources, decks, netlists, model files and ngspice version that the search ran" \
    [list set corner $corner] [list set stamp $stamp] "set cells \{"]
  dict for {cell entry} $cells {
    lappend lines "  [list $cell] \{"
    dict for {key value} $entry {
      if {$key in {tables pilot}} {
        lappend lines "    $key \{"
        if {$key eq "tables"} {
          dict for {table axes} $value {
            lappend lines "      [list $table $axes]"
          }
        } else {
          foreach result $value {
            lappend lines "      [list $result]"
          }
        }
        lappend lines "    \}"
      } else {
        lappend lines "    [list $key $value]"
      }
    }
    lappend lines "  \}"
  }
  lappend lines "\}"
  write_text $path "[join $lines \n]\n"
}
