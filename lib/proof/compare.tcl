package require Tcl 8.6
package require csv
package require gorse::report

namespace eval ::gorse::proof {
  # worst-case bound of a table: 5 per cent of the direct value or 2 ps, whichever is larger
  variable share 0.05
  variable floor 2e-12
  variable columns {corner cell output group edge kind type method point slew load direct model factor_model factor ratio}
  variable predictors {model factor_model factor ratio}
  variable choices {
    method {stage factor}
    edge {rise fall}
    kind {delay slew}
    type {combinational three_state_enable three_state_disable}
    point {grid midpoint}
  }
}

proc ::gorse::proof::number {value what} {
  if {![::gorse::report::finite $value]} {
    error "$what \"$value\" is not a finite number"
  }
  return [scan $value %g]
}

proc ::gorse::proof::bound {direct} {
  variable share
  variable floor
  set direct [number $direct "the direct value"]
  return [expr {max($share * abs($direct), $floor)}]
}

# above 1 is a miss
proc ::gorse::proof::error_ratio {predicted direct} {
  set predicted [number $predicted "the predicted value"]
  set bound [bound $direct]
  return [expr {abs($predicted - [scan $direct %g]) / $bound}]
}

# a record with its numbers scanned, where naming the file line or the record in messages
proc ::gorse::proof::checked_record {record where {columns ""}} {
  variable choices
  if {$columns eq ""} {
    set columns $::gorse::proof::columns
  }
  if {[catch {dict size $record}]} {
    error "$where: not a dict"
  }
  set checked [dict create]
  foreach column $columns {
    if {![dict exists $record $column]} {
      error "$where: no $column"
    }
    set value [dict get $record $column]
    switch -- $column {
      corner - cell - output {
        if {$value eq ""} {
          error "$where: $column is empty"
        }
      }
      group {
        if {![regexp {^[0-9]+$} $value]} {
          error "$where: group \"$value\" is not a group number"
        }
        set value [scan $value %d]
      }
      edge - kind - type - method - point {
        if {$value ni [dict get $choices $column]} {
          error "$where: $column \"$value\" is not one of [join [dict get $choices $column] {, }]"
        }
      }
      ratio - stage {
        if {$value ne "none"} {
          set value [number $value "$where: $column"]
        }
      }
      default {
        set value [number $value "$where: $column"]
      }
    }
    dict set checked $column $value
  }

  # a factor table is written by the factor model itself
  if {[dict exists $checked method] && [dict get $checked method] eq "factor" && [dict exists $checked factor_model]
      && [dict get $checked model] != [dict get $checked factor_model]} {
    error "$where: a factor table's model [dict get $checked model] differs from its factor_model\
      [dict get $checked factor_model]"
  }
  return $checked
}

proc ::gorse::proof::write_csv {path records} {
  variable columns
  if {![llength $records]} {
    error "no proof records to write to $path"
  }
  set lines [list [join $columns ,]]
  set number 0
  foreach record $records {
    incr number
    set checked [checked_record $record "record $number for $path"]
    lappend lines [::csv::join [dict values $checked]]
  }
  ::gorse::report::write_text $path "[join $lines \n]\n"
}

proc ::gorse::proof::read_csv {path} {
  variable columns
  set lines [split [::gorse::report::read_text $path] \n]
  if {[lindex $lines end] eq ""} {
    set lines [lrange $lines 0 end-1]
  }
  if {![llength $lines]} {
    error "$path line 1: empty file, expected the header [join $columns ,]"
  }

  # header
  if {[catch {::csv::split [string trimright [lindex $lines 0] \r]} header]} {
    error "$path line 1: $header"
  }
  foreach column $columns {
    if {$column ni $header} {
      error "$path line 1: the header has no column $column"
    }
  }
  if {$header ne $columns} {
    error "$path line 1: the header is [join $header ,], expected [join $columns ,]"
  }

  # records
  set records {}
  set number 1
  foreach line [lrange $lines 1 end] {
    incr number
    if {[catch {::csv::split [string trimright $line \r]} fields]} {
      error "$path line $number: $fields"
    }
    if {[llength $fields] != [llength $columns]} {
      error "$path line $number: [llength $fields] fields where the header has [llength $columns]"
    }
    set record [dict create]
    foreach column $columns field $fields {
      dict set record $column $field
    }
    lappend records [checked_record $record "$path line $number"]
  }
  if {![llength $records]} {
    error "$path: no records under the header"
  }
  return $records
}

# worst point of each table by one predictor, where the first record keeps a tie
proc ::gorse::proof::table_worst {records predictor} {
  variable predictors
  if {$predictor ni $predictors} {
    error "predictor \"$predictor\" is not one of [join $predictors {, }]"
  }
  set worst [dict create]
  set number 0
  foreach record $records {
    incr number
    set record [checked_record $record "record $number"]
    set predicted [dict get $record $predictor]
    if {$predicted eq "none"} {
      continue
    }
    set direct [dict get $record direct]
    set ratio [error_ratio $predicted $direct]
    set key [lmap column {cell output group edge kind} {dict get $record $column}]
    if {![dict exists $worst $key] || $ratio > [dict get $worst $key ratio]} {
      dict set worst $key [dict create ratio $ratio error [expr {$predicted - $direct}] direct $direct \
        slew [dict get $record slew] load [dict get $record load] corner [dict get $record corner]]
    }
  }
  return $worst
}

proc ::gorse::proof::cell_verdict {records} {
  if {![llength $records]} {
    error "no proof records, so the cell has no verdict"
  }
  set tables [table_worst $records model]
  set cells [lsort -unique [lmap key [dict keys $tables] {lindex $key 0}]]
  if {[llength $cells] != 1} {
    error "a verdict takes the records of one cell, got [join $cells {, }]"
  }

  set worst ""
  dict for {key entry} $tables {
    if {$worst eq "" || [dict get $entry ratio] > [dict get $tables $worst ratio]} {
      set worst $key
    }
  }
  set entry [dict get $tables $worst]
  set ratio [dict get $entry ratio]
  set error [dict get $entry error]
  set direct [dict get $entry direct]
  set percent [expr {$direct == 0 ? "none" : 100.0 * $error / abs($direct)}]
  return [dict create pass [expr {$ratio <= 1}] worst [dict create key $worst ratio $ratio \
    error_pct $percent error_ps [expr {$error * 1e12}] corner [dict get $entry corner] \
    slew [dict get $entry slew] load [dict get $entry load]]]
}

proc ::gorse::proof::miss_text {verdict} {
  set worst [dict get $verdict worst]
  lassign [dict get $worst key] cell output group edge kind
  set picoseconds [dict get $worst error_ps]
  set percent [dict get $worst error_pct]
  if {$percent eq "none"} {
    set size "[format %+.1f $picoseconds] ps"
  } else {
    set size "[format %+.1f $percent] per cent ([format %.1f [expr {abs($picoseconds)}]] ps)"
  }
  set slew [format %.4g [expr {[dict get $worst slew] * 1e9}]]
  set load [format %.4g [expr {[dict get $worst load] * 1e12}]]
  return "worst error $size on $output group $group $edge $kind at slew $slew ns, load $load pF"
}
