namespace eval ::gorse::char {
  # a tenth of the decks' gmin may move no figure by more than this share
  variable gmin_share 0.01
}

# one arc point, the centre of the first table, and every leakage state at the decks' gmin and at
# a tenth of it; the largest change of each figure, as a share of itself (levels: of the supply)
proc ::gorse::char::gmin_check {cell corner args} {
  set context [context $cell $corner {*}$args]
  set entry [committed_axes $context]
  set job [lindex [arc_jobs $context] 0]
  set table [dict get $entry tables [job_key $job]]
  set slews [dict get $table slews]
  set loads [dict get $table loads]
  set slew [lindex $slews [expr {[llength $slews] / 2}]]
  set load [lindex $loads [expr {[llength $loads] / 2}]]
  set pilot [dict get $entry pilot]
  set point [lindex [sweep_points $context $pilot [list [list $job $slew $load]]] 0]
  set states [states_of [dict get $context inputs]]
  set points [list [dict merge $point {session arc}] {*}[lmap state $states {dict create session leakage state $state}]]

  source_config grids
  set gmin [dict get $::gorse::config::spice_options gmin]
  set runs {}
  foreach value [list $gmin [expr {$gmin / 10.0}]] {
    set lower $context
    dict set lower replaced [list gmin [format %.3g $value]]
    set found [run_points $lower arc.sp [transient_fields $lower] $points [list ::gorse::char::session_lines $lower] {} 0]
    lappend runs [list [lindex $found 0] [leakage_values $lower $states [lrange $found 1 end]]]
  }
  return [gmin_changes $runs [dict get $context vdd] [list [dict get $context name] $corner]]
}

# leakage power and the output levels of every state, the levels of outputs that float left out
proc ::gorse::char::leakage_values {context states found} {
  set values {}
  foreach entry [leakage_results $context $states $found] values_of $found {
    lassign $entry state power
    set levels {}
    foreach pin [dict get $context outputs] {
      set off [dict get $context disabled $pin]
      if {$off eq "" || ![function_eval [function_parse $off] $state]} {
        lappend levels [dict get $values_of level_[node $pin]]
      }
    }
    lappend values [list $power $levels]
  }
  return $values
}

proc ::gorse::char::relative_change {first second} {
  if {$first == 0} {
    error "a figure of zero at the decks' gmin has no relative change"
  }
  return [expr {abs($second - $first) / abs($first)}]
}

# runs: {arc leakages} at the decks' gmin and at a tenth of it
proc ::gorse::char::gmin_changes {runs vdd what} {
  lassign $runs base lower
  lassign $base arc leakages
  lassign $lower lower_arc lower_leakages
  foreach values [list $arc $lower_arc] {
    if {![dict exists $values settled] || [dict get $values settled] != 1} {
      error "[join $what { at }]: the gmin check's arc point did not settle"
    }
  }
  set changes [dict create delay [relative_change [dict get $arc delay] [dict get $lower_arc delay]] \
    slew [relative_change [dict get $arc slew] [dict get $lower_arc slew]] leakage 0.0 level 0.0]
  if {[llength $leakages] != [llength $lower_leakages] || [llength $leakages] == 0} {
    error "[join $what { at }]: the gmin check has [llength $leakages] and [llength $lower_leakages] leakage states"
  }
  foreach state $leakages other $lower_leakages {
    lassign $state power levels
    lassign $other lower_power lower_levels
    dict set changes leakage [expr {max([dict get $changes leakage], [relative_change $power $lower_power])}]
    foreach level $levels lower_level $lower_levels {
      dict set changes level [expr {max([dict get $changes level], abs($lower_level - $level) / $vdd)}]
    }
  }
  return $changes
}

# figures that a tenth of gmin moved past the share
proc ::gorse::char::gmin_over {changes} {
  variable gmin_share
  set over {}
  foreach name {delay slew level leakage} {
    if {![dict exists $changes $name] || ![string is double -strict [dict get $changes $name]]} {
      error "the gmin check has no number for $name"
    }
    if {[dict get $changes $name] > $gmin_share} {
      lappend over $name
    }
  }
  return $over
}

# rows: corner -> cell -> changes
proc ::gorse::char::gmin_report {rows gmin run} {
  set lines [list "# Solver gmin" "" \
    "Each cell's arc point at the centre of its first table and every leakage state were run at the decks'\
    gmin ($gmin S) and at a tenth of it by gorse gmin. The tables give the largest change of each figure, the\
    output level as a share of the supply and the others as a share of the figure. A change over 1 per cent fails." ""]
  if {$run ne ""} {
    lappend lines "Run: $run." ""
  }
  dict for {corner cells} $rows {
    lappend lines "## $corner" "" "| cell | delay (%) | transition (%) | output level (% of supply) | leakage (%) | verdict |" \
      "|---|---|---|---|---|---|"
    dict for {cell changes} $cells {
      set over [gmin_over $changes]
      set verdict [expr {[llength $over] ? "over: [join $over {, }]" : "within"}]
      lappend lines "| $cell | [format %.3f [expr {100 * [dict get $changes delay]}]] |\
        [format %.3f [expr {100 * [dict get $changes slew]}]] | [format %.3f [expr {100 * [dict get $changes level]}]] |\
        [format %.3f [expr {100 * [dict get $changes leakage]}]] | $verdict |"
    }
    lappend lines ""
  }
  return "[join $lines \n]"
}
