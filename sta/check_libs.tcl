# every written library: under 50 KB, and read by OpenSTA with no warning or error
set root [file dirname [file dirname [file normalize [info script]]]]
set failed 0
set scratch [file join $root build check_libs]
file mkdir $scratch

# the merged library of the corner, which holds every per-cell library that exists, and the
# list of unmet figures that must name every left-out cell
set merged ""
set whole ""
set pending_path [file join $root signoff pending]
while {[lindex $argv 0] in {-merged -pending -whole}} {
  if {[llength $argv] < 2} {
    puts stderr "check_libs: [lindex $argv 0] needs a file"
    exit 1
  }
  switch -- [lindex $argv 0] {
    -merged {set merged [lindex $argv 1]}
    -pending {set pending_path [lindex $argv 1]}
    -whole {set whole [lindex $argv 1]}
  }
  set argv [lrange $argv 2 end]
}

proc read_by_sta {path} {
  set script [file join [file normalize $::scratch] [file rootname [file tail $path]].sta.tcl]
  set channel [open $script w]
  puts $channel [list set ::libs [list [file normalize $path]]]
  puts $channel [list source [file join $::root sta read_liberty.tcl]]
  close $channel
  return [exec sta -no_init -no_splash -exit $script 2>@1]
}

# a cell left out by its own midpoint check must stand on signoff/pending by name
set channel [open $pending_path r]
set pending [read $channel]
close $channel
set checked 0

proc listed {row pending} {
  return [regexp -line "^[string map {. \\.} $row]\\s" $pending]
}

# a corner left out whole stands on the list as a corner, and each of its cells as the project's own row
if {$whole ne ""} {
  if {![file readable $whole]} {
    puts stderr "check_libs: $whole is missing"
    exit 1
  }
  set corner [file rootname [file tail $whole]]
  set channel [open $whole r]
  set reason [string trim [read $channel]]
  close $channel
  set row "gorse:liberty:$corner/present"
  if {![listed $row $pending]} {
    puts stderr "check_libs: $corner was left out whole ($reason), and signoff/pending has no row $row"
    incr failed
  } else {
    puts "check_libs: left out whole and listed: $row ($reason)"
  }
  foreach path $argv {
    set name [file rootname [file tail $path]]
    set row "plan:scale:[regsub {^.*__} $name {}]/$corner"
    if {[file exists $path]} {
      puts stderr "check_libs: $path is written although its corner was left out whole"
      incr failed
    } elseif {![listed $row $pending]} {
      puts stderr "check_libs: $name was left out with its corner $corner, and signoff/pending has no row $row"
      incr failed
    } else {
      puts "check_libs: left out and listed: $row"
    }
  }
  exit [expr {$failed > 0}]
}

foreach path $argv {
  set left [file rootname $path].left
  if {![file readable $path] && [file readable $left]} {
    set corner [file tail [file dirname $path]]
    set row "gorse:liberty:[file rootname [file tail $path]]/$corner/present"
    set channel [open $left r]
    set reason [string trim [read $channel]]
    close $channel
    if {![listed $row $pending]} {
      puts stderr "check_libs: $path was left out ($reason), and signoff/pending has no row $row"
      incr failed
    } else {
      puts "check_libs: left out and listed: $row ($reason)"
    }
    continue
  }
  if {![file readable $path]} {
    puts stderr "check_libs: $path is missing"
    incr failed
    continue
  }
  incr checked
  set size [file size $path]
  if {$size >= 51200} {
    puts stderr "check_libs: $path is $size bytes, over the 50 KB limit"
    incr failed
  }

  if {[catch {read_by_sta $path} output]} {
    puts stderr "check_libs: sta failed on $path: $output"
    incr failed
    continue
  }
  set complaints [regexp -all -inline -line -nocase {^.*(warning|error).*$} $output]
  if {[llength $complaints] > 0 || ![regexp {cells [1-9]} $output]} {
    puts stderr "check_libs: OpenSTA on $path:\n$output"
    incr failed
  }
}

# no size limit for the merged file
if {$merged ne ""} {
  if {![file readable $merged]} {
    puts stderr "check_libs: merged library $merged is missing"
    incr failed
  } elseif {[catch {read_by_sta $merged} output]} {
    puts stderr "check_libs: sta failed on $merged: $output"
    incr failed
  } elseif {[regexp -nocase {warning|error} $output] || ![regexp -line {^cells (\d+)$} $output -> cells]} {
    puts stderr "check_libs: OpenSTA on $merged:\n$output"
    incr failed
  } elseif {$cells != $checked} {
    puts stderr "check_libs: $merged holds $cells cells, and $checked per-cell libraries were read"
    incr failed
  } else {
    puts "check_libs: $merged read by OpenSTA with no warning, $cells cells"
  }
}

if {$failed > 0} {
  exit 1
}
puts "check_libs: $checked libraries read by OpenSTA with no warning, each under 50 KB"
