# every side state of a characterised cell against the written Liberty: at each grid point of the
# sweep, each state's delay and transition must not exceed those of any timing group whose when
# allows it by more than the arc bound (5 per cent of the state's own run or 2 ps). The Liberty is
# read as written, and each when is evaluated on the state, apart from the code that wrote them; the
# bound is the proof's (::gorse::proof::bound)
namespace eval ::gorse::check {}

# numbers of one quoted index or row of a complex attribute
proc ::gorse::check::numbers {text where} {
  set found {}
  foreach item [split [::gorse::liberty::unquote $text] ,] {
    set item [string trim $item]
    if {![string is double -strict $item]} {
      error "$where: \"$item\" is not a number"
    }
    lappend found $item
  }
  return $found
}

proc ::gorse::check::templates {library} {
  set found {}
  foreach template [::gorse::liberty::children_of $library lu_table_template] {
    set name [::gorse::liberty::name $template]
    set axes {}
    foreach index {index_1 index_2} {
      set arguments [::gorse::liberty::complex $template $index]
      if {[llength $arguments] != 1} {
        error "template $name has no $index"
      }
      lappend axes [numbers [lindex $arguments 0] "template $name $index"]
    }
    dict set found $name $axes
  }
  return $found
}

# the timing groups of every output: each {output related_pin type sense when tables}, tables holding
# {kind {index_1 index_2 rows}} in the library's units
proc ::gorse::check::written_groups {cell templates} {
  set found {}
  set cell_name [::gorse::liberty::name $cell]
  foreach pin [::gorse::liberty::children_of $cell pin] {
    set output [::gorse::liberty::name $pin]
    foreach timing [::gorse::liberty::children_of $pin timing] {
      set where "$cell_name pin $output"
      set attributes {}
      foreach name {related_pin timing_type timing_sense when} {
        set value [::gorse::liberty::unquote [::gorse::liberty::attr_value $timing $name]]
        if {$value eq ""} {
          error "$where: a timing group has no $name"
        }
        dict set attributes $name $value
      }
      set where "$where, [dict get $attributes related_pin] to $output when [dict get $attributes when]"
      if {[catch {::gorse::char::function_parse [dict get $attributes when]} tree]} {
        error "$where: the when cannot be read: $tree"
      }
      set tables {}
      foreach kind {cell_rise rise_transition cell_fall fall_transition} {
        set table [::gorse::liberty::children_of $timing $kind]
        if {[llength $table] == 0} {
          continue
        }
        set table [lindex $table 0]
        set template [::gorse::liberty::name $table]
        if {![dict exists $templates $template]} {
          error "$where: $kind names the template $template, which the library does not hold"
        }
        set rows [lmap row [::gorse::liberty::complex $table values] {numbers $row "$where $kind"}]
        dict set tables $kind [list {*}[dict get $templates $template] $rows]
      }
      if {[dict size $tables] == 0} {
        error "$where: a timing group holds no table"
      }
      lappend found [dict create output $output related_pin [dict get $attributes related_pin] \
        type [dict get $attributes timing_type] sense [dict get $attributes timing_sense] \
        when [dict get $attributes when] tree $tree tables $tables where $where]
    }
  }
  return $found
}

# the index entry that a sweep point was printed as: within the rounding of five significant digits
proc ::gorse::check::on_grid {value index what} {
  foreach entry $index {
    if {abs($entry - $value) <= 1e-4 * abs($value)} {
      return $entry
    }
  }
  error "$what is not a grid point of the written table ([join $index {, }])"
}

# how far a state's run lies above the written value, over the bound; above 1 is optimistic
proc ::gorse::check::over {written state} {
  return [expr {($state - $written) / [::gorse::proof::bound $state]}]
}

# whether a written group holds a result: its output, pin, type and sense, its when on the state
proc ::gorse::check::allows {group result} {
  foreach {name key} {output output related_pin pin type type} {
    if {[dict get $group $name] ne [dict get $result $key]} {
      return 0
    }
  }
  if {[dict get $group type] eq "combinational"} {
    set positive [expr {[dict get $result edge] eq [dict get $result out_edge]}]
    if {[dict get $group sense] ne [expr {$positive ? "positive_unate" : "negative_unate"}]} {
      return 0
    }
  }
  if {![dict exists [dict get $group tables] cell_[dict get $result out_edge]]} {
    return 0
  }
  return [::gorse::char::function_eval [dict get $group tree] [dict get $result state]]
}

# every result of one cell against its written file: the number of comparisons and the worst of
# them {ratio text}; an entry past the bound, a state that no group allows or a missing input fails
proc ::gorse::check::cell_states {lib_path char_path} {
  foreach path [list $lib_path $char_path] {
    if {![file readable $path]} {
      error "$path is missing"
    }
  }
  set library [::gorse::liberty::parse_file $lib_path]
  set units [::gorse::char::units $library]
  set time [dict get $units time]
  set capacitance [dict get $units capacitance]
  set cells [::gorse::liberty::children_of $library cell]
  if {[llength $cells] != 1} {
    error "$lib_path holds [llength $cells] cells, not one"
  }
  set groups [written_groups [lindex $cells 0] [templates $library]]
  set stored [::gorse::char::read_text $char_path]
  if {[catch {dict get $stored results} results]} {
    error "$char_path holds no results"
  }
  set count 0
  set worst ""
  set misses {}
  foreach result $results {
    foreach key {output pin type state edge out_edge input_slew load delay slew} {
      if {![dict exists $result $key]} {
        error "$char_path: a result has no $key"
      }
    }
    set edge [dict get $result out_edge]
    set slew [expr {[dict get $result input_slew] / $time}]
    set load [expr {[dict get $result load] / $capacitance}]
    set what "[dict get $result pin] to [dict get $result output] $edge in {[dict get $result state]}\
      at slew [format %.5g $slew], load [format %.5g $load]"
    set holding 0
    foreach group $groups {
      if {![allows $group $result]} {
        continue
      }
      incr holding
      foreach {kind table} [list delay cell_$edge slew ${edge}_transition] {
        if {![dict exists $group tables $table]} {
          error "[dict get $group where]: cell_$edge has no ${edge}_transition beside it"
        }
        lassign [dict get $group tables $table] index_1 index_2 rows
        set at_slew [on_grid $slew $index_1 "$what: the slew"]
        set at_load [on_grid $load $index_2 "$what: the load"]
        set written [expr {[::gorse::liberty::lookup $index_1 $index_2 $rows $at_slew $at_load] * $time}]
        set ratio [over $written [dict get $result $kind]]
        set text "$what: $kind [format %.5g [expr {[dict get $result $kind] / $time}]] against\
          [format %.5g [expr {$written / $time}]] written under when [dict get $group when]"
        incr count
        if {$worst eq "" || $ratio > [lindex $worst 0]} {
          set worst [list $ratio $text]
        }
        if {$ratio > 1} {
          lappend misses $text
        }
      }
    }
    if {$holding == 0} {
      error "$what: no written timing group allows this side state"
    }
  }
  if {$count == 0} {
    error "$char_path: no result to compare"
  }
  return [dict create count $count worst $worst misses $misses]
}
