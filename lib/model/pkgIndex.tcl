package ifneeded gorse::model 0.1 [list apply {{dir} {
  foreach file {delay regimes constants stages reports} {
    uplevel #0 [list source [file join $dir $file.tcl]]
  }
  package provide gorse::model 0.1
}} $dir]
