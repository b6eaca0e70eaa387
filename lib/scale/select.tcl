namespace eval ::gorse::scale {}

# every candidate's worst error over the bound in each table, from the candidates' records of one or
# more cells at a selection corner
proc ::gorse::scale::candidate_scores {records} {
  set worst {}
  foreach record $records {
    set table [list [dict get $record cell] {*}[dict get $record key] [dict get $record part] [dict get $record kind]]
    dict for {candidate value} [dict get $record values] {
      if {$value eq "none"} {
        continue
      }
      set ratio [::gorse::proof::error_ratio $value [dict get $record direct]]
      if {![dict exists $worst $candidate $table] || $ratio > [dict get $worst $candidate $table]} {
        dict set worst $candidate $table $ratio
      }
    }
  }
  if {![dict size $worst]} {
    error "no candidate of the stage model has a record, so no form can be chosen"
  }
  set scores {}
  dict for {candidate tables} $worst {
    set ratios [dict values $tables]
    set within [llength [lmap ratio $ratios {expr {$ratio <= 1 ? 1 : [continue]}}]]
    dict set scores $candidate [dict create tables [llength $ratios] within $within \
      worst [tcl::mathfunc::max {*}$ratios] median [::gorse::report::median $ratios]]
  }
  set counts [lsort -unique [lmap {candidate score} $scores {dict get $score tables}]]
  if {[llength $counts] != 1} {
    error "the candidates of the stage model were scored on different tables ([join $counts {, }])"
  }
  return $scores
}

# the best candidate: most tables within the bound, then the least worst error, then the least median
proc ::gorse::scale::best_candidate {scores} {
  set best ""
  dict for {candidate score} $scores {
    if {$best eq ""} {
      set best $candidate
      continue
    }
    set other [dict get $scores $best]
    set better [expr {[dict get $score within] > [dict get $other within] ||
      ([dict get $score within] == [dict get $other within] && [dict get $score worst] < [dict get $other worst]) ||
      ([dict get $score within] == [dict get $other within] && [dict get $score worst] == [dict get $other worst]
        && [dict get $score median] < [dict get $other median])}]
    if {$better} {
      set best $candidate
    }
  }
  return $best
}

proc ::gorse::scale::select_text {corner scores best chosen run} {
  set lines [list "# Choice of the stage model's form" ""]
  lappend lines "Every candidate form and anchor rule of the stage model was scored on every grid point and midpoint\
    of every table of the stage model at the selection corner $corner, which is never written. A table's score is its\
    worst error over the bound (5 per cent or 2 ps), so 100 is at the bound. The figures come from $run." ""
  lappend lines "| form | anchor rule | tables | within the bound | worst | median |" "|---|---|--:|--:|--:|--:|"
  dict for {candidate score} $scores {
    lassign [split $candidate /] form rule
    lappend lines "| $form | $rule | [dict get $score tables] | [dict get $score within]\
      | [format %.0f [expr {100 * [dict get $score worst]}]] | [format %.0f [expr {100 * [dict get $score median]}]] |"
  }
  lappend lines "" "The best is $best, and config/stage.tcl fixes $chosen."
  return "[join $lines \n]\n"
}

# scores at each selection corner; a best candidate other than the one config/stage.tcl fixes fails, so
# that no written corner is proven with a form the selection did not choose
proc ::gorse::scale::select {corners cells build out run} {
  set choice [stage_choice]
  set chosen [dict get $choice form]/[dict get $choice rule]
  set text ""
  set differ {}
  foreach corner $corners {
    set records {}
    foreach cell $cells {
      set path [file join $build proof-full $corner sky130_fd_sc_hd__$cell.candidates.tcl]
      if {![file readable $path]} {
        error "no candidates of $cell at $corner ($path is missing); run make proof-full"
      }
      foreach record [::gorse::char::read_text $path] {
        lappend records [dict merge $record [dict create cell $cell]]
      }
    }
    set scores [candidate_scores $records]
    set best [best_candidate $scores]
    append text [select_text $corner $scores $best $chosen $run]
    if {$best ne $chosen} {
      lappend differ "$corner scores $best best"
    }
  }
  ::gorse::char::write_text $out $text
  if {[llength $differ]} {
    error "config/stage.tcl fixes $chosen, while [join $differ {, }]; fix the choice and run make proof-full again"
  }
  return $out
}
