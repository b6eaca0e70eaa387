# every grid point of ebufn_4's disable tables at one reference corner, on its committed axes, at the
# disable's time step and at that step halved and halved again; prints, for each step, the largest change
# of a delay that halving it makes, in arc bounds (5 per cent or 2 ps), and the session's seconds;
# usage: tclsh tests/bench/disable_step.tcl CORNER
source [file join [file dirname [file normalize [info script]]] reference_axes.tcl]
set corner [bench_corner disable_step.tcl]
set context [bench_context ebufn_4 $corner]
set entry [::gorse::char::committed_axes $context]
set pilot [dict get $entry pilot]
set entries {}
foreach job [::gorse::char::arc_jobs $context] {
  if {[dict get $job type] ne "three_state_disable"} {
    continue
  }
  set table [dict get $entry tables [::gorse::char::job_key $job]]
  foreach slew [dict get $table slews] {
    foreach load [dict get $table loads] {
      lappend entries [list $job $slew $load]
    }
  }
}
set points [::gorse::char::sweep_points $context $pilot $entries]
::gorse::char::source_config grids
set steps $::gorse::config::disable_steps

# the same points at each step; the deck text differs, so none comes from the run cache of another
set delays {}
foreach share {1 2 4} {
  set timed [lmap point $points {dict set point step [expr {[dict get $point step] / $share}]}]
  set start [clock milliseconds]
  set found [::gorse::char::run_settled $context $timed]
  dict set seconds $share [expr {([clock milliseconds] - $start) / 1000.0}]
  dict set delays $share [lmap values $found {dict get $values delay}]
}

puts "ebufn_4 at $corner, [llength $points] disable points"
puts [format "%-12s %8s %14s  %s" step seconds "halved, bound" "worst point (data, slew s, load F, delay s)"]
foreach {share next} {1 2 2 4} {
  set worst 0.0
  set where ""
  foreach point $points delay [dict get $delays $share] finer [dict get $delays $next] {
    set change [expr {($delay - $finer) / max(0.05 * abs($finer), 2e-12)}]
    if {abs($change) >= abs($worst)} {
      set worst $change
      set where [format "%d, %.4g, %.4g, %.5g" [dict get $point data] [dict get $point input_slew] [dict get $point load] $finer]
    }
  }
  puts [format "%-12s %8.1f %14.3f  %s" "delay/[expr {$steps * $share}]" [dict get $seconds $share] $worst $where]
}
