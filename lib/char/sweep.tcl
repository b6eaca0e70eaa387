# the arc sweep: the jobs of every timing group's side states, their timed points and windows, and
# the runs that double a window until every point settles
namespace eval ::gorse::char {
  # an arc window ends this many expected settling times after the input ramp
  variable window_settles 4
}

proc ::gorse::char::arc_maker {context} {
  return [list ::gorse::char::arc_lines [dict get $context thresholds] [dict get $context vdd] [dict get $context outputs]]
}

proc ::gorse::char::arc_lines {thresholds vdd outputs number point} {
  return [arc_point_lines $number $point $thresholds $vdd $outputs]
}

proc ::gorse::char::capacitance_lines {vdd outputs number point} {
  return [capacitance_point_lines $number $point $vdd $outputs]
}

proc ::gorse::char::transient_fields {context} {
  set inputs [dict get $context inputs]
  return [list inputs [ramp_sources $inputs] loads [load_lines [dict get $context outputs] [dict get $context pulled]]]
}

# the table that a job's results go to
proc ::gorse::char::job_key {job} {
  return [list [dict get $job output] [dict get $job group] [dict get $job out_edge]]
}

proc ::gorse::char::arc_jobs {context} {
  set inputs [dict get $context inputs]
  set jobs {}
  foreach output [dict get $context outputs] {
    set groups [output_groups $context $output]
    set index 0
    foreach group $groups {
      set pin [dict get $group related_pin]
      set type [dict get $group timing_type]
      foreach state [dict get $group states] {
        set common [dict create output $output group $index pin $pin type $type]
        switch -- $type {
          combinational {
            foreach edge {rise fall} {
              set positive [expr {[dict get $group timing_sense] eq "positive_unate"}]
              set out_edge [expr {$positive ? $edge : ($edge eq "rise" ? "fall" : "rise")}]
              set levels {}
              foreach input $inputs {
                if {$input eq $pin} {
                  dict set levels $input [expr {$edge eq "rise" ? {0 1} : {1 0}}]
                } else {
                  set level [dict get $state $input]
                  dict set levels $input [list $level $level]
                }
              }
              lappend jobs [dict merge $common [dict create edge $edge out_edge $out_edge levels $levels state $state]]
            }
          }
          three_state_enable - three_state_disable {
            # an enable is held at the other rail while off, let go, then turned on; a disable is
            # driven to the data's rail, turned off, and pulled toward the other rail
            set data [dict get $state data]
            set enable [expr {$type eq "three_state_enable"}]
            set from [expr {$enable ? 1 - [dict get $group on_level] : [dict get $group on_level]}]
            set levels [dict create $pin [list $from [expr {1 - $from}]]]
            foreach input $inputs {
              if {$input ne $pin} {
                set level [dict get $state $input]
                dict set levels $input [list $level $level]
              }
            }
            lappend jobs [dict merge $common [dict create edge [expr {$from ? "fall" : "rise"}] \
              out_edge [expr {$data == $enable ? "rise" : "fall"}] levels $levels \
              state [dict remove $state data] data $data]]
          }
        }
      }
      incr index
    }
  }
  return $jobs
}

# the timing groups of an output, in the order that arc_jobs numbers them
proc ::gorse::char::output_groups {context output} {
  set function [dict get $context functions $output]
  set off [dict get $context disabled $output]
  try {
    set groups [arcs_of $function [dict get $context inputs] $off]
    if {$off ne ""} {
      lappend groups {*}[three_state_arcs $function $off [dict get $context inputs]]
    }
  } on error {message} {
    error "[dict get $context name] pin $output: $message"
  }
  return $groups
}

# whole swing of an input ramp whose time between the slew thresholds of its own edge is the derated slew
proc ::gorse::char::ramp_of {context slew {edge rise}} {
  set thresholds [dict get $context thresholds]
  set share [expr {[dict get $thresholds upper_$edge] - [dict get $thresholds lower_$edge]}]
  return [expr {$slew * [dict get $thresholds derate] / $share}]
}

proc ::gorse::char::grid_axes {context} {
  set grid [dict get $context grid]
  set units [dict get $context units]
  lassign [dict get $grid points] slew_count load_count
  lassign [dict get $grid slew] slew_low slew_high
  lassign [dict get $grid load] load_low load_high
  set slews [lmap value [geometric $slew_low $slew_high $slew_count] {expr {$value * [dict get $units time]}}]
  set loads [lmap value [geometric $load_low $load_high $load_count] {expr {$value * [dict get $units capacitance]}}]
  return [list $slews $loads]
}

# the pull of every three-state output: open, except toward the other rail on a disable
proc ::gorse::char::pulls {context job} {
  set pulled {}
  foreach pin [dict get $context pulled] {
    dict set pulled $pin {1e15 0}
    if {[dict get $job type] eq "three_state_disable" && [dict get $job output] eq $pin} {
      dict set pulled $pin [list [dict get $context pull] [expr {1 - [dict get $job data]}]]
    }
  }
  return $pulled
}

# a point's timing: t0 is where the measured edge starts; an enable's output is held at the other rail
# for sixteen settling times and let go one before t0
proc ::gorse::char::timed_point {context job slew load settle} {
  set ramp [ramp_of $context $slew [dict get $job edge]]
  set fast [ramp_of $context [lindex [grid_axes $context] 0 0]]
  set point [dict merge $job [dict create input_slew $slew load $load ramp $ramp fast $fast pulled [pulls $context $job]]]
  if {[dict get $job type] eq "three_state_enable"} {
    # the output is free at the DC point, held from one settling time to seventeen, then let go one
    # before the edge
    set lead [expr {max($settle, $fast)}]
    set t0 [expr {18 * $lead}]
    dict set point held [dict get $job output] [list [expr {1 - [dict get $job data]}] $lead [expr {17 * $lead}]]
  } else {
    set t0 [expr {0.5 * $settle}]
  }
  dict set point t0 $t0
  dict set point window [window_end $t0 $ramp $settle]
  return $point
}

proc ::gorse::char::window_end {t0 ramp settle} {
  variable window_settles
  return [expr {$t0 + $ramp + $window_settles * $settle}]
}

# the jobs whose output the same edge in the same state also switches (fa_1's A edge can move COUT and SUM)
proc ::gorse::char::siblings {jobs job} {
  set found {}
  foreach other $jobs {
    if {[dict get $other output] ne [dict get $job output] && [dict get $other pin] eq [dict get $job pin] &&
        [dict get $other edge] eq [dict get $job edge] && [dict get $other levels] eq [dict get $job levels]} {
      lappend found $other
    }
  }
  return $found
}

# a point whose edge switches other outputs too: the run counts their charge in its energy, so its
# window must also cover the slowest of their settling times, and it settles only once they have.
# The step stays that of the point's own window, so that its own edge is resolved as before
proc ::gorse::char::cover_outputs {point siblings settle} {
  variable window_steps
  set others {}
  foreach sibling $siblings {
    dict set others [dict get $sibling output] [dict get $sibling out_edge]
  }
  dict set point others $others
  set own [dict get $point window]
  set wide [window_end [dict get $point t0] [dict get $point ramp] $settle]
  if {$wide > $own} {
    dict set point step [expr {min([dict get $point step], $own / $window_steps)}]
    dict set point window $wide
  }
  return $point
}

# an enable's output must still sit at the rail it was held at when the enable starts, and
# before a disable the driver must hold its output near the rail against the pull
proc ::gorse::char::check_driven {context point values} {
  set type [dict get $point type]
  if {$type ni {three_state_enable three_state_disable}} {
    return
  }
  set vdd [dict get $context vdd]
  set output [dict get $point output]
  set start [expr {[dict get $values out_[node $output]_start] / $vdd}]
  if {[dict exists $values released] && [dict get $values released] == 0} {
    error "[dict get $context name] at [dict get $context corner]: [dict get $point pin] never turns $output off;\
      let go of its held rail while [dict get $point pin] was still off, $output moved to\
      [format %.3f $start] of the supply before the enable"
  }
  if {$type ne "three_state_disable"} {
    return
  }
  if {abs($start - [dict get $point data]) > 0.05} {
    error "[dict get $context name] at [dict get $context corner]: before the disable [dict get $point pin]\
      $output sits at [format %.3f $start] of the supply against a pull of [dict get $context pull] ohm,\
      more than 0.05 from its driven rail"
  }
}

proc ::gorse::char::same_job {first second} {
  foreach key {output group pin edge state} {
    if {[dict get $first $key] ne [dict get $second $key]} {
      return 0
    }
  }
  return 1
}

# expected settling time, output transition or delay of a job at a load, from the pilot's two loads
proc ::gorse::char::expected {pilot job load {what settle}} {
  set ends {}
  foreach result $pilot {
    if {[same_job $result $job]} {
      switch -- $what {
        settle {set value [expr {abs([dict get $result delay]) + [dict get $result slew]}]}
        slew {set value [dict get $result slew]}
        delay {set value [expr {abs([dict get $result delay])}]}
        default {error "the pilot gives no expected $what"}
      }
      lappend ends [list [dict get $result load] $value]
    }
  }
  if {[llength $ends] != 2} {
    error "the pilot has no two loads for [dict get $job pin] [dict get $job edge]"
  }
  lassign [lsort -real -index 0 $ends] low high
  lassign $low load_low time_low
  lassign $high load_high time_high
  set share [expr {($load - $load_low) / ($load_high - $load_low)}]
  return [expr {max($time_low, $time_low + $share * ($time_high - $time_low))}]
}

proc ::gorse::char::switching_stages {pilot job} {
  set found {}
  foreach result $pilot {
    if {[same_job $result $job]} {
      foreach stage [dict get $result moved] {
        if {$stage ni $found} {
          lappend found $stage
        }
      }
    }
  }
  return $found
}

# largest time step of an arc point, which must resolve the output edge even where it comes late in a
# long window. A disable's transition is the RC of its pull, and ngspice's charge tolerance lies above the
# output's whole charge, so nothing cuts a step of that size: the disable's step follows its delay at the
# fastest slew instead
proc ::gorse::char::largest_step {job transition delay} {
  set what "[dict get $job output] [dict get $job out_edge] [string map {three_state_ {}} [dict get $job type]] of [dict get $job pin]"
  if {[dict get $job type] eq "three_state_disable"} {
    if {![string is double -strict $delay] || $delay == 0} {
      error "$what: a disable's time step needs its delay at the fastest slew, not a delay of $delay s"
    }
    if {![info exists ::gorse::config::disable_steps]} {
      source_config grids
    }
    return [expr {abs($delay) / $::gorse::config::disable_steps}]
  }
  if {![string is double -strict $transition] || !($transition > 0)} {
    error "$what: no time step follows from a transition of $transition s"
  }
  return [expr {$transition / 16.0}]
}

# points of a sweep: each {job slew load}, with windows and time steps from the pilot
proc ::gorse::char::sweep_points {context pilot entries} {
  set jobs [arc_jobs $context]
  set points {}
  set stages {}
  set others {}
  foreach entry $entries {
    lassign $entry job slew load
    set id [job_id $job]
    if {![dict exists $stages $id]} {
      dict set stages $id [switching_stages $pilot $job]
      dict set others $id [siblings $jobs $job]
    }
    set switching [dict get $stages $id]
    set point [timed_point $context $job $slew $load [expected $pilot $job $load]]
    set step [largest_step $job [expected $pilot $job $load slew] [expected $pilot $job $load delay]]
    set point [dict merge $point [dict create stages $switching switching $switching step $step]]
    set siblings [dict get $others $id]
    if {[llength $siblings]} {
      set settle [tcl::mathfunc::max {*}[lmap sibling $siblings {expected $pilot $sibling $load}]]
      set point [cover_outputs $point $siblings $settle]
    }
    lappend points $point
  }
  return $points
}

proc ::gorse::char::sweep {context pilot entries} {
  set points [sweep_points $context $pilot $entries]
  if {[llength $points] == 0} {
    return {}
  }
  return [run_settled $context $points]
}

proc ::gorse::char::run_settled {context points} {
  set results [lrepeat [llength $points] {}]
  set pending {}
  for {set index 0} {$index < [llength $points]} {incr index} {
    lappend pending $index
  }
  for {set attempt 0} {[llength $pending] > 0} {incr attempt} {
    if {$attempt > 4} {
      error "[dict get $context name] at [dict get $context corner]: [llength $pending] points never settled after four doublings of their window"
    }
    set timed {}
    foreach index $pending {
      set point [lindex $points $index]
      dict set point window [expr {[dict get $point window] * pow(2, $attempt)}]
      lappend timed $point
    }
    set found [run_points $context arc.sp [transient_fields $context] $timed [arc_maker $context] settled]
    set still {}
    foreach index $pending values $found {
      if {[dict get $values settled] == 1} {
        set point [lindex $points $index]
        check_driven $context $point $values
        foreach name [list delay slew energy {*}[lmap stage [dict get $point switching] {string cat ${stage}_delay}]] {
          if {![dict exists $values $name]} {
            error "[dict get $context name]: point $index printed no $name"
          }
        }
        lset results $index [dict merge $point $values]
      } else {
        lappend still $index
      }
    }
    set pending $still
  }
  return $results
}
