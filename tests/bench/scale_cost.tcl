# core seconds of a scaled cell (gorse scale: surfaces, stage model and anchor session; gorse prove:
# the CI proof) against a direct session of the same cell at the target on the reference's committed
# axes, each from an empty run cache in a build folder of its own; usage: tclsh tests/bench/scale_cost.tcl
# BUILD TARGET CELL...
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require gorse::scale

lassign $argv build target
set cells [lrange $argv 2 end]
if {$build eq "" || $target eq "" || ![llength $cells]} {
  puts stderr "usage: tclsh tests/bench/scale_cost.tcl BUILD TARGET CELL..."
  exit 1
}
if {![file exists /usr/bin/time]} {
  puts stderr "/usr/bin/time is missing"
  exit 1
}
set build [file normalize $build]
set from [dict get [::gorse::char::corner_of $target] source]

# one fresh build folder a cell and a measurement, holding the reference's products only
proc fresh {build cell what} {
  set folder [file join $build cost $what-$cell]
  file delete -force $folder
  file mkdir $folder
  foreach part [list header.tcl kit netlists fits regimes.tcl lib/$::from char/$::from] {
    file mkdir [file dirname [file join $folder $part]]
    file copy [file join $build $part] [file join $folder $part]
  }
  return $folder
}

proc core_seconds {command} {
  set log [file join [file dirname [info script]] .. .. build cost time-[pid].txt]
  file mkdir [file dirname $log]
  exec /usr/bin/time -f "%U %S" -o $log {*}$command >@ stdout 2>@ stderr
  set channel [open $log]
  lassign [read $channel] user system
  close $channel
  return [expr {$user + $system}]
}

set direct_script {
  lappend auto_path [file join [lindex $argv 0] lib]
  package require gorse::liberty
  package require gorse::char
  lassign [lrange $argv 1 end] cell corner reference build
  set context [::gorse::char::context $cell $corner -build $build]
  set entry [dict get [::gorse::char::read_axes [::gorse::char::axes_path $reference]] cells $cell]
  set entries {}
  foreach job [::gorse::char::arc_jobs $context] {
    set table [dict get $entry tables [::gorse::char::job_key $job]]
    foreach slew [dict get $table slews] {
      foreach load [dict get $table loads] {
        lappend entries [list $job $slew $load]
      }
    }
  }
  set pilot [dict get $entry pilot]
  set session [::gorse::char::cell_session $context arc.sp [::gorse::char::sweep_points $context $pilot $entries] $pilot]
  puts "direct $cell at $corner: [llength [dict get $session arcs]] arc points"
}
set script_path [file join $build cost direct-[pid].tcl]
file mkdir [file dirname $script_path]
set channel [open $script_path w]
puts $channel $direct_script
close $channel

puts "| cell | scale (s) | CI proof (s) | direct (s) |"
puts "|---|--:|--:|--:|"
foreach cell $cells {
  set folder [fresh $build $cell scaled]
  set scale [core_seconds [list tclsh [file join $root bin gorse] scale -cell $cell -from $from -to $target -build $folder]]
  set prove [core_seconds [list tclsh [file join $root bin gorse] prove -cell $cell -corner $target -build $folder]]
  set folder [fresh $build $cell direct]
  set direct [core_seconds [list tclsh $script_path $root $cell $target $from $folder]]
  puts "| $cell | [format %.0f $scale] | [format %.0f $prove] | [format %.0f $direct] |"
}
