package ifneeded gorse::device 0.1 [list apply {{dir} {
  package require gorse::char
  package require gorse::model
  package require gorse::report
  package require json
  package require json::write
  foreach file {sweep fit playback report flow} {
    if {[file exists [file join $dir $file.tcl]]} {
      uplevel #0 [list source [file join $dir $file.tcl]]
    }
  }
  package provide gorse::device 0.1
}} $dir]
