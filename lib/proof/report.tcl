package require Tcl 8.6
package require gorse::report

namespace eval ::gorse::proof {
  variable anchor_columns {corner cell output group edge kind type slew load measured uncalibrated stage}
  # lower edges of the histogram bins of error over the bound, the last bin open above
  variable bins {0 0.25 0.5 1 2 5}
}

# a value on a bin edge is counted in the bin below it, so a point at the bound stays among the passes
proc ::gorse::proof::bin_of {ratio} {
  variable bins
  return [::gorse::report::bin_in $ratio $bins below]
}

proc ::gorse::proof::bin_label {bin} {
  variable bins
  return [::gorse::report::bin_name $bin $bins "over %s"]
}

proc ::gorse::proof::bin_counts {ratios} {
  variable bins
  return [::gorse::report::counts_in $ratios $bins below]
}

# one row for each bin: its label and the counts of the model, the factor model and the two baselines
proc ::gorse::proof::histogram_rows {model factor_model factor ratio} {
  set rows {}
  set bin 0
  foreach model_count [bin_counts $model] factor_model_count [bin_counts $factor_model] \
    factor_count [bin_counts $factor] ratio_count [bin_counts [lsearch -all -inline -not -exact $ratio none]] {
    lappend rows [list [bin_label $bin] $model_count $factor_model_count $factor_count $ratio_count]
    incr bin
  }
  return $rows
}

proc ::gorse::proof::having {records column value} {
  return [lmap record $records {
    if {[dict get $record $column] ne $value} continue
    set record
  }]
}

proc ::gorse::proof::checked_records {records columns what} {
  set number 0
  return [lmap record $records {
    incr number
    checked_record $record "$what record $number" $columns
  }]
}

# error over the bound of every record by corner, cell and arc class, or none where not computed
proc ::gorse::proof::gather {records columns} {
  set found [dict create]
  foreach record $records {
    set class "[dict get $record type] [dict get $record kind]"
    set key [list [dict get $record corner] [dict get $record cell] $class]
    set ratios {}
    foreach column $columns {
      set predicted [dict get $record [lindex $column 0]]
      set direct [dict get $record [lindex $column 1]]
      lappend ratios [expr {$predicted eq "none" ? "none" : [error_ratio $predicted $direct]}]
    }
    dict lappend found $key $ratios
  }
  return $found
}

proc ::gorse::proof::percent_of_bound {ratios} {
  set values [lsearch -all -inline -not -exact $ratios none]
  if {![llength $values]} {
    return [list "not computed" "not computed"]
  }
  return [list [format %.0f [expr {100.0 * [tcl::mathfunc::max {*}$values]}]] \
    [format %.0f [expr {100.0 * [::gorse::report::median $values]}]]]
}

# the model's worst point in per cent of the bound, with its signed error against the direct run
proc ::gorse::proof::model_worst {records} {
  set worst ""
  foreach record $records {
    set ratio [error_ratio [dict get $record model] [dict get $record direct]]
    if {$worst eq "" || $ratio > [dict get $worst ratio]} {
      set worst [dict create ratio $ratio model [dict get $record model] direct [dict get $record direct]]
    }
  }
  set error [expr {[dict get $worst model] - [dict get $worst direct]}]
  set direct [dict get $worst direct]
  if {$direct == 0} {
    set size "[format %+.1f [expr {$error * 1e12}]] ps"
  } else {
    set size "[format %+.1f [expr {100.0 * $error / abs($direct)}]] %"
  }
  return "[format %.0f [expr {100.0 * [dict get $worst ratio]}]] ($size)"
}

# the method of every table by corner, cell, output, group, edge and kind, where the anchors must carry a
# stage value on exactly the stage tables
proc ::gorse::proof::table_methods {proof_records anchor_records} {
  set methods [dict create]
  foreach record $proof_records {
    set key [lmap column {corner cell output group edge kind} {dict get $record $column}]
    set method [dict get $record method]
    if {[dict exists $methods $key] && [dict get $methods $key] ne $method} {
      lassign $key corner cell output group edge kind
      error "$cell $output group $group $edge $kind at $corner has records of both the stage and the factor method"
    }
    dict set methods $key $method
  }
  foreach record $anchor_records {
    set key [lmap column {corner cell output group edge kind} {dict get $record $column}]
    lassign $key corner cell output group edge kind
    if {![dict exists $methods $key]} {
      error "$cell $output group $group $edge $kind at $corner has anchor records and no proof records"
    }
    set method [dict get $methods $key]
    set stage [dict get $record stage]
    if {$method eq "stage" && $stage eq "none"} {
      error "the stage table $cell $output group $group $edge $kind at $corner has an anchor record without\
        a stage value"
    }
    if {$method eq "factor" && $stage ne "none"} {
      error "the factor table $cell $output group $group $edge $kind at $corner has an anchor record with\
        the stage value $stage"
    }
  }
  return $methods
}

proc ::gorse::proof::report_text {proof_records anchor_records run} {
  variable columns
  variable anchor_columns
  variable share
  variable floor
  if {![llength $proof_records]} {
    error "no proof records, so the scaled corners have no verdict"
  }
  set proof_records [checked_records $proof_records $columns proof]
  set anchor_records [checked_records $anchor_records $anchor_columns anchor]
  set proven [gather $proof_records {{model direct} {factor_model direct} {factor direct} {ratio direct}}]
  set anchored [gather $anchor_records {{uncalibrated measured} {stage measured}}]
  foreach key [dict keys $proven] {
    if {![dict exists $anchored $key]} {
      lassign $key corner cell class
      error "no anchor records of $cell $class at $corner, so its uncalibrated error cannot be reported"
    }
  }
  foreach key [dict keys $anchored] {
    if {![dict exists $proven $key]} {
      lassign $key corner cell class
      error "$cell $class at $corner has anchor records and no proof records"
    }
  }
  table_methods $proof_records $anchor_records

  set lines [list "# Scaled corners against direct runs" ""]
  lappend lines "The scaled tables were compared with direct ngspice runs at points that the anchor calibration\
    never used. The figures come from $run. A table passes when its worst error is within\
    [format %g [expr {100 * $share}]] per cent of the direct value or [format %g [expr {$floor * 1e12}]] ps,\
    whichever is larger, and a cell passes when every one of its tables does." ""
  lappend lines "Every table is written by the current-source stage model, a chain of one model for each stage of\
    its arc. The factor model, which scales the stages of the reference corner by factors and is calibrated at\
    the anchors, is reported beside it, and writes the candidate of a cell whose stage model failed (method\
    factor), so that its proof still measures that cell. The current-source stage model was chosen as the model\
    family with a probe that ran the full grids of inv_1, nand2_1, nor3_1 and mux2i_2 at tt_100C_1v80 and\
    tt_n40C_1v80." ""
  lappend lines "The tables give the error over that bound in per cent, so 100 is at the bound. The method\
    column names the model that wrote the tables of an arc class (stage or factor). The model columns score\
    the written tables, and the model's worst point also gives its signed error in per cent of the direct\
    value. The factor model columns score the factor model calibrated at the same anchors, which is the written\
    table where the method is factor. The one-factor baseline scales each table by one least-squares factor, and the\
    ratio baseline transfers the ratio of the anchor runs to the reference values. The ratio baseline is not\
    computed for a table whose reference delays come within 2 ps of zero. The uncalibrated columns compare\
    each model before its anchor correction with the anchor runs themselves. The stage model has no such\
    figure on a factor table." ""

  set corners [lsort -dictionary -unique [lmap record $proof_records {dict get $record corner}]]
  foreach corner $corners {
    set records [having $proof_records corner $corner]
    set grid [llength [having $records point grid]]
    lappend lines "## $corner" ""
    lappend lines "[llength $records] points were run, $grid on the grid and [expr {[llength $records] - $grid}]\
      at midpoints." ""

    # arc classes
    lappend lines "| cell | arcs | method | points | model worst | model median | factor model worst\
      | factor model median | one-factor worst | one-factor median | ratio worst | ratio median\
      | uncalibrated factor model worst | uncalibrated factor model median | uncalibrated stage worst\
      | uncalibrated stage median |"
    lappend lines "|---|---|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|"
    set model {}
    set factor_model {}
    set factor {}
    set ratio {}
    set passed {}
    set missed {}
    foreach cell [lsort -dictionary -unique [lmap record $records {dict get $record cell}]] {
      set own [having $records cell $cell]
      set classes [lsort -unique [lmap record $own {list [dict get $record type] [dict get $record kind]}]]
      foreach pair $classes {
        lassign $pair type kind
        set members [having [having $own type $type] kind $kind]
        set methods [lsort -unique [lmap record $members {dict get $record method}]]
        set found [dict get $proven [list $corner $cell "$type $kind"]]
        set model_ratios [lmap entry $found {lindex $entry 0}]
        set factor_model_ratios [lmap entry $found {lindex $entry 1}]
        set factor_ratios [lmap entry $found {lindex $entry 2}]
        set ratio_ratios [lmap entry $found {lindex $entry 3}]
        lappend model {*}$model_ratios
        lappend factor_model {*}$factor_model_ratios
        lappend factor {*}$factor_ratios
        lappend ratio {*}$ratio_ratios
        set anchors [dict get $anchored [list $corner $cell "$type $kind"]]
        set uncalibrated [lmap entry $anchors {lindex $entry 0}]
        set stage [lmap entry $anchors {lindex $entry 1}]
        lappend lines "| $cell | $type $kind | [join $methods {, }] | [llength $found] | [model_worst $members]\
          | [lindex [percent_of_bound $model_ratios] 1] | [join [percent_of_bound $factor_model_ratios] { | }]\
          | [join [percent_of_bound $factor_ratios] { | }] | [join [percent_of_bound $ratio_ratios] { | }]\
          | [join [percent_of_bound $uncalibrated] { | }] | [join [percent_of_bound $stage] { | }] |"
      }
      set verdict [cell_verdict $own]
      if {[dict get $verdict pass]} {
        lappend passed $cell
      } else {
        lappend missed "$cell, [miss_text $verdict]"
      }
    }
    lappend lines ""

    # verdicts
    if {[llength $passed]} {
      lappend lines "Passing at $corner: [join $passed {, }]." ""
    } else {
      lappend lines "No cell passes at $corner." ""
    }
    if {[llength $missed]} {
      lappend lines "Missing at $corner:" ""
      foreach text $missed {
        lappend lines "- $text"
      }
      lappend lines ""
    } else {
      lappend lines "No cell misses at $corner." ""
    }

    # histogram
    lappend lines "Points by error over the bound. A value on a bin edge is counted in the bin below it." ""
    lappend lines "| error over bound | model | factor model | one-factor baseline | ratio baseline |" \
      "|---|--:|--:|--:|--:|"
    foreach row [histogram_rows $model $factor_model $factor $ratio] {
      lappend lines "| [join $row { | }] |"
    }
    lappend lines ""
    set skipped [llength [lsearch -all -exact $ratio none]]
    if {$skipped} {
      lappend lines "The ratio baseline is not computed at $skipped of the [llength $ratio] points." ""
    }
  }
  return "[string trimright [join $lines \n]]\n"
}

# one histogram PNG for each corner. A missing gnuplot fails, since the report names the PNGs.
proc ::gorse::proof::plot {proof_records folder} {
  variable columns
  if {![llength $proof_records]} {
    error "no proof records to plot"
  }
  if {[auto_execok gnuplot] eq ""} {
    error "gnuplot is not installed, so the proof histograms cannot be drawn (Debian package gnuplot-nox)"
  }
  set proof_records [checked_records $proof_records $columns proof]
  set proven [gather $proof_records {{model direct} {factor_model direct} {factor direct} {ratio direct}}]
  file mkdir $folder

  set written {}
  foreach corner [lsort -dictionary -unique [lmap record $proof_records {dict get $record corner}]] {
    if {![regexp {^[A-Za-z0-9_.-]+$} $corner]} {
      error "corner \"$corner\" cannot name a file"
    }
    set model {}
    set factor_model {}
    set factor {}
    set ratio {}
    dict for {key found} $proven {
      if {[lindex $key 0] eq $corner} {
        foreach entry $found {
          lassign $entry model_ratio factor_model_ratio factor_ratio ratio_ratio
          lappend model $model_ratio
          lappend factor_model $factor_model_ratio
          lappend factor $factor_ratio
          lappend ratio $ratio_ratio
        }
      }
    }

    # data
    set base [file join $folder scale_proof_$corner]
    set data {}
    set most 1
    foreach row [histogram_rows $model $factor_model $factor $ratio] {
      lassign $row label model_count factor_model_count factor_count ratio_count
      append data "\"$label\" $model_count $factor_model_count $factor_count $ratio_count\n"
      set most [expr {max($most, $model_count, $factor_model_count, $factor_count, $ratio_count)}]
    }
    lappend written [::gorse::report::gnuplot_png $base $data [list \
      "set title 'error over the bound of [llength $model] proof points, $corner'" \
      "set ylabel 'points'" \
      "set yrange \[0:[expr {int(ceil(1.1 * $most)) + 1}]\]" \
      "set ytics [expr {($most + 9) / 10}]" \
      "set style data histograms" \
      "set style histogram clustered gap 1" \
      "set style fill solid 0.6 border -1" \
      "set key below horizontal" \
      "plot '$base.dat' using 2:xtic(1) title 'model', '' using 3 title 'factor model',\
        '' using 4 title 'one-factor baseline', '' using 5 title 'ratio baseline'"]]
  }
  return $written
}
