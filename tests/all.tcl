package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
set scratch [file join $root build tests]
file mkdir $scratch
set summary [file join $scratch all.out]
file delete $summary

configure -testdir [file join $root tests] -tmpdir $scratch {*}$argv

# each test file runs in a child of its own, as runAllTests runs them, and as many at once as the machine
# has cores; every file's output is printed whole in the order of the file names once all have ended
set children {}
foreach option [::tcltest::Configure] {
  if {$option in {-outfile -file -notfile -asidefromdir -relateddir -testdir -singleproc}} {
    continue
  }
  set value [::tcltest::Configure $option]
  if {$value ne $::tcltest::DefaultValue($option)} {
    lappend children $option $value
  }
}
set files [lsort [::tcltest::GetMatchingFiles]]
if {[catch {exec nproc} cores] || ![string is integer -strict $cores] || $cores < 1} {
  puts "tests: nproc did not give the number of cores: $cores"
  exit 1
}

set output [dict create]
set waiting $files
set running 0
proc start_next {} {
  global waiting running children output
  while {$running < $::cores && [llength $waiting]} {
    set waiting [lassign $waiting file]
    dict set output $file ""
    set pipe [open |[list [info nameofexecutable] $file {*}$children 2>@1] r]
    fconfigure $pipe -blocking 0 -translation auto
    fileevent $pipe readable [list take $pipe $file]
    incr running
  }
  if {$running == 0} {
    set ::done 1
  }
}
proc take {pipe file} {
  global output running status
  dict append output $file [read $pipe]
  if {[eof $pipe]} {
    fconfigure $pipe -blocking 1
    set status($file) [catch {close $pipe} message]
    if {$status($file)} {
      dict append output $file "\n$message\n"
    }
    incr running -1
    start_next
  }
}
set started [clock format [clock seconds]]
start_next
if {[llength $files]} {
  vwait done
}

# the children's summary lines are added up, as runAllTests adds them
set text "Tests began at $started\n"
array set sums {Total 0 Passed 0 Skipped 0 Failed 0}
set broken {}
set failing_files {}
foreach file $files {
  append text "[file tail $file]\n"
  set found 0
  foreach line [split [dict get $output $file] \n] {
    if {[regexp {^([^:]+):\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)} $line -> - total passed skipped failed]} {
      incr sums(Total) $total
      incr sums(Passed) $passed
      incr sums(Skipped) $skipped
      incr sums(Failed) $failed
      if {$failed > 0} {
        lappend failing_files [file tail $file]
      }
      set found 1
      continue
    }
    append text "$line\n"
  }
  # a file that ended without its summary line, or with an error, crashed: it can never pass
  if {!$found || $status($file)} {
    lappend broken [file tail $file]
    append text "Test file error: [file tail $file] ended without its summary line or with an error\n"
  }
}
append text "\nTests ended at [clock format [clock seconds]]\n"
append text "all.tcl:\tTotal\t$sums(Total)\tPassed\t$sums(Passed)\tSkipped\t$sums(Skipped)\tFailed\t$sums(Failed)\n"
append text "Sourced [llength $files] Test Files.\n"
if {[llength $failing_files]} {
  append text "Files with failing tests: [join $failing_files]\n"
}
set channel [open $summary w]
puts -nonewline $channel $text
close $channel
puts -nonewline $text
set failed [expr {$sums(Failed) > 0 || [llength $broken] > 0}]

# the closing line in the plain form that CI reads
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
    [lindex [regexp -all -inline -line {^all\.tcl:.*$} $text] end] -> total passed skipped failures]} {
  puts "tests: no total was printed"
  exit 1
}
puts "$passed passed, $failures failed, $skipped skipped"
if {[llength $broken]} {
  puts "tests: files that crashed or ended without their summary: [join $broken {, }]"
  exit 1
}

# a failing case stays in; it fails CI unless signoff/pending lists it as plan:tests:miss:NAME
set listed {}
set channel [open [file join $root signoff pending] r]
foreach line [split [read $channel] \n] {
  if {[regexp {^plan:tests:miss:(\S+)} $line -> name]} {
    lappend listed $name
  }
}
close $channel
set failing {}
foreach {line name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $text] {
  if {$name ni $failing} {
    lappend failing $name
  }
}
set unlisted {}
foreach name $failing {
  if {$name in $listed} {
    puts "listed miss: $name"
  } else {
    lappend unlisted $name
  }
}
if {$total == 0 || [llength $unlisted] > 0 || ($failed && [llength $failing] == 0)} {
  puts "tests: failures not on signoff/pending: [join $unlisted {, }]"
  exit 1
}
