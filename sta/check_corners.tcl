# a corner of signoff/gorse.toml has a lib exactly when the flow wrote Liberty for it, since signoff
# refuses a lib that matches no file and judges nothing at a corner without one
set root [file dirname [file dirname [file normalize [info script]]]]
set path [file join $root signoff gorse.toml]
if {[lindex $argv 0] eq "-toml"} {
  set path [lindex $argv 1]
  set argv [lrange $argv 2 end]
}
if {[llength $argv] < 1} {
  puts stderr "usage: tclsh sta/check_corners.tcl ?-toml FILE? BUILD CORNER..."
  exit 1
}
set build [lindex $argv 0]
if {![file readable $path]} {
  puts stderr "check_corners: $path is missing"
  exit 1
}
set channel [open $path r]
set lines [split [read $channel] \n]
close $channel

set corner ""
set with_lib {}
foreach line $lines {
  if {[regexp {^\s*\[\[corner\]\]} $line]} {
    set corner ""
  } elseif {[regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name]} {
    set corner $name
  } elseif {[regexp {^\s*lib\s*=} $line] && $corner ne ""} {
    lappend with_lib $corner
  }
}

set failed 0
foreach corner [lrange $argv 1 end] {
  set written [glob -nocomplain -directory [file join $build lib $corner] *.lib]
  set listed [expr {$corner in $with_lib}]
  if {[llength $written] && !$listed} {
    puts stderr "check_corners: $corner has [llength $written] written libraries, and signoff/gorse.toml gives it no lib"
    incr failed
  } elseif {![llength $written] && $listed} {
    puts stderr "check_corners: $corner has no written library, and signoff/gorse.toml gives it a lib"
    incr failed
  } else {
    puts "check_corners: $corner [expr {$listed ? "has [llength $written] written libraries and a lib" : "is left out whole and has no lib"}]"
  }
}
exit [expr {$failed > 0}]
