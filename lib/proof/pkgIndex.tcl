package ifneeded gorse::proof 0.1 [list apply {{dir} {
  foreach file {sample compare report} {
    uplevel #0 [list source [file join $dir $file.tcl]]
  }
  package provide gorse::proof 0.1
}} $dir]
