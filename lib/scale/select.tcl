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

# a job's worst reference misfit in units of the bound, over delay and transition; none is infinite
proc ::gorse::scale::worst_misfit {misfit} {
  if {$misfit eq "none"} {
    return Inf
  }
  return [tcl::mathfunc::max {*}[lmap {kind value} $misfit {expr {abs($value)}}]]
}

# the arcs of each cell that take their series nodes as second nodes, from the stage summaries of a
# selection corner: those whose one-node worst reference misfit passes second_node_above of the bound and
# where the two-node model's lies below it by more than second_node_margin; returns {choice rows}, choice a
# dict of cell to job ids, rows {cell job series one two taken} for the report
proc ::gorse::scale::second_node_choice {summaries} {
  foreach name {second_node_margin second_node_above} {
    set value [stage_config $name]
    if {![string is double -strict $value] || $value < 0} {
      error "$name in config/stage.tcl is '$value', not a share of the bound of zero or more"
    }
  }
  set margin [stage_config second_node_margin]
  set above [stage_config second_node_above]
  set choice {}
  set rows {}
  dict for {cell jobs} $summaries {
    foreach job $jobs {
      if {![dict exists $job misfits]} {
        continue
      }
      set one [worst_misfit [dict get $job misfits one]]
      set two [worst_misfit [dict get $job misfits two]]
      set taken [expr {$one > $above && $two < $one - $margin}]
      set id [list [dict get $job output] [dict get $job group] [dict get $job pin] [dict get $job edge] [dict get $job state]]
      if {$taken} {
        dict lappend choice $cell $id
      }
      set series [lsort -unique [lmap stage [dict get $job stages] {
        expr {[dict get $stage series] eq "" ? [continue] : [dict get $stage series]}}]]
      lappend rows [list $cell $job $series $one $two $taken]
    }
  }
  return [list $choice $rows]
}

proc ::gorse::scale::second_node_text {rows} {
  set margin [stage_config second_node_margin]
  set above [stage_config second_node_above]
  set lines [list "## Second nodes" ""]
  lappend lines "An arc whose chain carries a series node is modelled at the selection corner with one node a stage and\
    with the series node as a second node. Its reference misfit is the model's worst error against the reference's\
    own table over the whole grid, in per cent of the bound. The arc takes the second node where its one-node misfit\
    is over [format %g [expr {100 * $above}]] and the second node lowers it by more than\
    [format %g [expr {100 * $margin}]]. A second node that its surfaces do not drive with the output is refused\
    before the fit, and a cell's two-node model fails as a whole where any of its fits fails." ""
  lappend lines "| cell | arc | series node | one node | two nodes | second node |" "|---|---|---|--:|--:|---|"
  set refusals {}
  foreach row $rows {
    lassign $row cell job series one two taken
    set state [dict get $job state]
    set arc "[dict get $job pin] [dict get $job edge] to [dict get $job output] [dict get $job out_edge]"
    if {[dict size $state]} {
      append arc " with [join [lmap {pin level} $state {string cat $pin=$level}] {, }]"
    }
    set two_text [expr {$two == Inf ? "refused" : [format %.0f [expr {100 * $two}]]}]
    if {[dict exists $job misfits refused]} {
      # the deck's path names a run folder of one build
      regsub {^\S+ [^:]*: } [dict get $job misfits refused] {} reason
      regsub { of \S+/deck\.sp } $reason { } reason
      lappend refusals "- $cell $arc: $reason"
    } elseif {[dict exists $job misfits failed]} {
      set two_text failed
      set line "- $cell, every arc with a series node: the two-node model of the cell failed as a whole,\
        [dict get $job misfits failed]"
      if {$line ni $refusals} {
        lappend refusals $line
      }
    }
    lappend lines "| $cell | $arc | [join $series {, }] | [format %.0f [expr {100 * $one}]] | $two_text\
      | [expr {$taken ? "taken" : "not taken"}] |"
  }
  if {[llength $refusals]} {
    lappend lines "" "Second nodes refused before the fit, and two-node models that failed:" "" {*}$refusals
  }
  return [join $lines \n]
}

# scores at each selection corner; a best candidate other than the one config/stage.tcl fixes fails, so
# that no written corner is proven with a form the selection did not choose, and so does a choice of
# second nodes other than the one it fixes
proc ::gorse::scale::select {corners cells build out run} {
  set choice [stage_choice]
  set chosen [dict get $choice form]/[dict get $choice rule]
  set text ""
  set differ {}
  foreach corner $corners {
    set records {}
    set summaries {}
    foreach cell $cells {
      set path [file join $build scaled $corner sky130_fd_sc_hd__$cell.tcl]
      if {![file readable $path]} {
        error "no scaled summary of $cell at $corner ($path is missing); run make proof-full"
      }
      dict set summaries $cell [dict get [::gorse::char::read_text $path] stages]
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
    lassign [second_node_choice $summaries] second rows
    append text \n[second_node_text $rows]\n
    set fixed [stage_config second_node]
    foreach cell $cells {
      set wanted [lsort [expr {[dict exists $second $cell] ? [dict get $second $cell] : {}}]]
      set listed [lsort [expr {[dict exists $fixed $cell] ? [lmap id [dict get $fixed $cell] {list {*}$id}] : {}}]]
      if {$wanted ne $listed} {
        set wanted_text [expr {[llength $wanted] ? [join $wanted {, }] : "no arc"}]
        set listed_text [expr {[llength $listed] ? [join $listed {, }] : "no arc"}]
        lappend differ "$corner gives $cell second nodes on $wanted_text against $listed_text in config/stage.tcl"
      }
    }
  }
  ::gorse::char::write_text $out $text
  if {[llength $differ]} {
    error "config/stage.tcl fixes $chosen and its second nodes, while [join $differ {, }]; fix the choice and run\
      make proof-full again"
  }
  return $out
}
