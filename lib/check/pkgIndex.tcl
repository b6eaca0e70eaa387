package ifneeded gorse::check 0.1 [list apply {{dir} {
  package require gorse::liberty
  package require gorse::char
  package require gorse::proof
  foreach file {states} {
    uplevel #0 [list source [file join $dir $file.tcl]]
  }
  package provide gorse::check 0.1
}} $dir]
