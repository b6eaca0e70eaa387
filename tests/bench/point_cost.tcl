set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require gorse::liberty
package require gorse::char

set usage "usage: tclsh tests/bench/point_cost.tcl ?-corner NAME? ?CELL ...?"

proc load_average {} {
  set path /proc/loadavg
  if {[catch {open $path r} channel]} {
    error "cannot read $path: $channel"
  }
  set text [read $channel]
  close $channel
  set values [lrange $text 0 2]
  if {[llength $values] != 3 || ![string is double -strict [lindex $values 2]]} {
    error "$path does not start with three load averages: [string trim $text]"
  }
  return $values
}

# published run folders only, so a half-written one never counts
proc run_folders {folder} {
  set found {}
  foreach path [glob -nocomplain -directory $folder -type d *] {
    if {[file exists [file join $path done]]} {
      lappend found $path
    }
  }
  return $found
}

# one session a deck, so that a deck's time is one core's
proc ::gorse::char::sessions_of {count} {
  return 1
}

# every deck that run_settled needed, not only the first, is inside the timing
proc timed_sweep {context jobs pilot pairs} {
  set before [run_folders [dict get $context runs]]
  set start [clock milliseconds]
  set entries {}
  foreach job $jobs {
    foreach pair $pairs {
      lappend entries [list $job {*}$pair]
    }
  }
  set results [::gorse::char::sweep $context $pilot $entries]
  set milliseconds [expr {[clock milliseconds] - $start}]
  set after [run_folders [dict get $context runs]]
  set decks [llength [lmap path $after {if {$path ni $before} {set path} else continue}]]
  if {[llength $results] != [llength $jobs] * [llength $pairs]} {
    error "[dict get $context name]: the sweep returned [llength $results] results for [expr {[llength $jobs] * [llength $pairs]}] points"
  }
  return [dict create seconds [expr {$milliseconds / 1000.0}] decks $decks points [llength $results]]
}

proc measure_cell {cell corner runs} {
  set context [::gorse::char::context $cell $corner]
  set jobs [::gorse::char::arc_jobs $context]
  if {[llength $jobs] == 0} {
    error "[dict get $context name] has no timing arcs to sweep"
  }

  # pilot from the shared cache
  set pilot [::gorse::char::pilot $context $jobs]

  dict set context runs $runs
  lassign [::gorse::char::grid_axes $context] slews loads
  set centre [list [lindex $slews [expr {([llength $slews] - 1) / 2}]] [lindex $loads [expr {([llength $loads] - 1) / 2}]]]
  set pairs {}
  foreach slew $slews {
    foreach load $loads {
      lappend pairs [list $slew $load]
    }
  }

  set small [timed_sweep $context $jobs $pilot [list $centre]]
  set big [timed_sweep $context $jobs $pilot $pairs]

  set added [expr {[dict get $big points] - [dict get $small points]}]
  if {$added < 1} {
    error "[dict get $context name]: the grid deck has no more points than the one-point deck"
  }
  set cost [expr {([dict get $big seconds] - [dict get $small seconds]) / $added}]
  set model [expr {[dict get $small seconds] - [dict get $small points] * $cost}]
  return [dict create jobs [llength $jobs] small $small big $big cost $cost model $model]
}

# arguments
set corner tt_025C_1v80
set cells {}
for {set index 0} {$index < [llength $argv]} {incr index} {
  set word [lindex $argv $index]
  switch -glob -- $word {
    -corner {
      if {$index + 1 >= [llength $argv]} {
        puts stderr "-corner needs a corner name\n$usage"
        exit 2
      }
      set corner [lindex $argv [incr index]]
    }
    -* {
      puts stderr "unknown option $word\n$usage"
      exit 2
    }
    default {
      lappend cells $word
    }
  }
}
if {[llength $cells] == 0} {
  source [file join $root config cells.tcl]
}

# every cell needs a grid at the corner before anything runs
try {
  foreach cell $cells {
    ::gorse::char::corner_of $corner
    ::gorse::char::grid_of $corner $cell
  }
} on error {message} {
  puts stderr "point_cost: $message"
  exit 1
}

set runs [file join $root build bench runs-[clock seconds]]
if {[file exists $runs]} {
  puts stderr "run folder $runs already exists; start again a second later"
  exit 1
}
file mkdir $runs

set rows {}
try {
  foreach cell $cells {
    set load [load_average]
    puts stderr "$cell: load average $load"
    set found [measure_cell $cell $corner $runs]
    dict set found load $load
    lappend rows $cell $found
  }
} on error {message} {
  puts stderr "point_cost: $message"
  exit 1
}

# report
puts "corner $corner, runs in $runs, [exec nproc] cores, ngspice with one thread per run"
puts ""
puts "| cell | load average before | jobs | points, grid deck | one-point deck (s) | grid deck (s) | model load (s) | one point (s) | decks run |"
puts "|---|---|---:|---:|---:|---:|---:|---:|---:|"
foreach {cell found} $rows {
  set small [dict get $found small]
  set big [dict get $found big]
  puts [format "| %s | %s | %d | %d | %.3f | %.3f | %.3f | %.4f | %d + %d |" \
    $cell [dict get $found load] [dict get $found jobs] [dict get $big points] \
    [dict get $small seconds] [dict get $big seconds] [dict get $found model] [dict get $found cost] \
    [dict get $small decks] [dict get $big decks]]
}

# notes
foreach {cell found} $rows {
  if {[dict get $found cost] <= 0} {
    puts "\n$cell: the grid deck was not slower than the one-point deck, so its point cost is below the timing noise"
  }
  if {[dict get $found small decks] != 1 || [dict get $found big decks] != 1} {
    puts "\n$cell: some points did not settle at first, so a deck time covers more than one ngspice run"
  }
}
