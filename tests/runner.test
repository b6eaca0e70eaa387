package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests runner]
file delete -force $scratch

# tests/all.tcl on test files written here, in a folder of their own
proc suite {name files} {
  set folder [file join $::scratch $name]
  file mkdir $folder
  dict for {file body} $files {
    set channel [open [file join $folder $file] w]
    puts $channel "package require tcltest\nnamespace import ::tcltest::*\n$body\ncleanupTests"
    close $channel
  }
  set status [catch {exec [info nameofexecutable] [file join $::root tests all.tcl] -testdir $folder 2>@1} text]
  return [list $status $text]
}

test runner-1.1 {the totals of files run at once are added up} -body {
  lassign [suite sums {a.test {test a-1 {} -body {expr 1} -result 1
test a-2 {} -body {expr 2} -result 2} b.test {test b-1 {} -body {expr 3} -result 3}}] status text
  list $status [regexp -line {^3 passed, 0 failed, 0 skipped$} $text]
} -result {0 1}

test runner-1.2 {a failing case that the pending list does not name fails the run and is printed} -body {
  lassign [suite failing {a.test {test a-1 {} -body {expr 1} -result 1} b.test {test nokit-9.1 {} -body {expr 1} -result 2}}] status text
  list $status [regexp -line {^==== nokit-9\.1  FAILED$} $text] [regexp -line {^tests: failures not on signoff/pending: nokit-9\.1$} $text]
} -result {1 1 1}

test runner-1.3 {a file that stops before its summary fails the run with its name} -body {
  lassign [suite crash {a.test {test a-1 {} -body {expr 1} -result 1} b.test {error "nokit garbled"}}] status text
  list $status [regexp -line {^tests: files that crashed or ended without their summary: b\.test$} $text]
} -result {1 1}

file delete -force $scratch
cleanupTests
