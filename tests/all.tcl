package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
set scratch [file join $root build tests]
file mkdir $scratch
set summary [file join $scratch all.out]
file delete $summary

configure -testdir [file join $root tests] -tmpdir $scratch -outfile $summary {*}$argv
set failed [runAllTests]

set channel [open $summary r]
set text [read $channel]
close $channel
puts -nonewline $text

# the closing line in the plain form that CI reads
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failures]} {
  puts "tests: no total was printed"
  exit 1
}
puts "$passed passed, $failures failed, $skipped skipped"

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
