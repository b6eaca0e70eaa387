# what a bench on one reference corner's committed axes shares: the project's packages, the corner
# from the command line, and a cell's context and committed pilot there
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require gorse::liberty
package require gorse::char

proc bench_corner {script} {
  lassign $::argv corner
  if {$corner eq "" || [llength $::argv] != 1} {
    puts stderr "usage: tclsh tests/bench/$script CORNER"
    exit 1
  }
  return $corner
}

proc bench_context {cell corner} {
  ::gorse::char::context $cell $corner -build [file join $::root build]
}
