proc case {name} {
  file join $::cases stage $name
}

proc near {value expected {tolerance 1e-9}} {
  expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc ps {value} {
  format %.3f [expr {$value * 1e12}]
}

proc failure {script} {
  set code [catch {uplevel 1 $script} message options]
  list $code [dict get $options -errorcode] $message
}

# contexts at tt_025C_1v80 with their runs in the scratch folder
proc context_of {cell} {
  if {![info exists ::contexts($cell)]} {
    if {$cell eq "inv_1"} {
      set build [small_build [file join $::scratch small]]
    } else {
      set build [stack_build [file join $::scratch stack]]
    }
    set context [::gorse::char::context $cell tt_025C_1v80 -build $build]
    dict set context runs [file join $::scratch runs]
    set ::contexts($cell) $context
  }
  return $::contexts($cell)
}

proc job_of {cell pin edge state} {
  foreach job [::gorse::char::arc_jobs [context_of $cell]] {
    if {[dict get $job pin] eq $pin && [dict get $job edge] eq $edge && [dict get $job state] eq $state} {
      return [dict set job switching {}]
    }
  }
  error "$cell has no arc $pin $edge with $state"
}

# the job's single stage with its series node as the second node, in a chain of its own
proc second_job {cell pin edge state} {
  set context [context_of $cell]
  set job [job_of $cell $pin $edge $state]
  set text [::gorse::char::read_text [dict get $context netlist]]
  set devices [::gorse::char::subckt_devices $text]
  set levels [dict merge [dict get $job state] [dict map {pin pair} [dict get $job levels] {lindex $pair 0}]]
  set stage [::gorse::scale::output_stage $job]
  dict set stage series [::gorse::scale::series_node $devices [::gorse::char::subckt_ports $text] \
    [dict get $job output] $levels]
  dict set stage arc [::gorse::scale::arc_name $context $job]
  dict set job chain [list [::gorse::scale::with_second_node $stage]]
  return $job
}

# the two-node model against direct runs: C, Cc and Cn fitted on direct runs at the plan's anchors of the
# committed reference axes, then the model at a point off the anchors, with the node's level when the
# output crosses its threshold read from both

# arc lines of the characterisation deck that also print the node's level at the output's crossing
proc node_maker {node thresholds vdd outputs number point} {
  set lines [::gorse::char::arc_point_lines $number $point $thresholds $vdd $outputs]
  set at [lsearch -glob $lines "  echo point $number settled=1*"]
  lset lines $at "[lindex $lines $at] node=\$&node_level"
  return [linsert $lines $at "  meas tran node_level find v(xdut.$node) at=\$&tout"]
}

proc direct_points {cell job node pairs} {
  set context [context_of $cell]
  set points {}
  foreach pair $pairs {
    lassign $pair slew load
    set point [::gorse::char::timed_point $context $job $slew $load 2e-9]
    dict set point stages {}
    dict set point step 1e-12
    lappend points $point
  }
  set maker [list node_maker $node [dict get $context thresholds] [dict get $context vdd] [dict get $context outputs]]
  set found [::gorse::char::run_points $context arc.sp [::gorse::char::transient_fields $context] $points $maker settled]
  foreach values $found {
    if {[dict get $values settled] != 1} {
      error "a direct run of $cell did not settle in its window"
    }
  }
  return $found
}

# the anchor pairs of a job on the committed axes and one point off them, at the second slew and load
proc reference_pairs {cell job} {
  set tables [dict get [::gorse::char::read_axes [file join $::root config axes tt_025C_1v80.tcl]] cells $cell tables]
  set table [dict get $tables [::gorse::char::job_key $job]]
  set slews [dict get $table slews]
  set loads [dict get $table loads]
  set pairs {}
  foreach i [::gorse::proof::anchor_indices [llength $slews] plan] {
    foreach j [::gorse::proof::anchor_indices [llength $loads] plan] {
      lappend pairs [list [lindex $slews $i] [lindex $loads $j]]
    }
  }
  lappend pairs [list [lindex $slews 1] [lindex $loads 1]]
  return $pairs
}

# fitted C, Cc and Cn, the surfaces, the model and the direct run at the point off the anchors
proc two_node_check {cell pin edge state} {
  set context [context_of $cell]
  set job [second_job $cell $pin $edge $state]
  set stage [lindex [dict get $job chain] 0]
  set pairs [reference_pairs $cell $job]
  set direct [direct_points $cell $job [dict get $stage second] $pairs]
  set surfaces [::gorse::scale::sweep_stages $context [list $stage] [file join $::scratch surfaces $cell]]
  set targets [lmap pair [lrange $pairs 0 end-1] values [lrange $direct 0 end-1] {
    lassign $pair slew load
    dict create slew $slew load $load delay [dict get $values delay] transition [dict get $values slew]
  }]
  set fit [lindex [::gorse::scale::fit_capacitances $context $surfaces [list $job] [list $targets]] 0]
  set check [lindex $direct end]
  lassign [lindex $pairs end] slew load
  set point [dict create job 0 slew $slew load $load caps [list [::gorse::scale::fit_capacitances_of $fit]] \
    settle [expr {4 * ([dict get $check delay] + 2 * [dict get $check slew])}] step [expr {[dict get $check slew] / 16}]]
  set model [lindex [::gorse::scale::run_stage $context $surfaces [list $job] [list $point]] 0]
  return [dict create job $job fit $fit direct $check model $model surfaces $surfaces point $point]
}

# misfits in units of the bound and the node's difference as a share of the supply
proc check_text {name found} {
  set direct [dict get $found direct]
  set model [dict get $found model]
  set fit [dict get $found fit]
  set words {}
  foreach kind {delay slew} {
    lappend words "$kind [ps [dict get $model $kind]] ps against [ps [dict get $direct $kind]] ps\
      ([format %+.3f [::gorse::scale::bound_units [dict get $model $kind] [dict get $direct $kind]]] bound)"
  }
  lappend words "node [format %.4f [dict get $model series]] V against [format %.4f [dict get $direct node]] V"
  puts "$name: [join $words {, }] (C [format %.4g [dict get $fit c]] F, Cc [format %.4g [dict get $fit cc]] F,\
    Cn [format %.4g [dict get $fit cn]] F)"
}

proc check_result {found} {
  set direct [dict get $found direct]
  set model [dict get $found model]
  set worst 0.0
  foreach kind {delay slew} {
    set worst [expr {max($worst, abs([::gorse::scale::bound_units [dict get $model $kind] [dict get $direct $kind]]))}]
  }
  list [expr {$worst <= 1}] [expr {abs([dict get $model series] - [dict get $direct node]) <= 0.05 * 1.8}]
}

