package ifneeded gorse::scale 0.1 [list apply {{dir} {
  package require gorse::liberty
  package require gorse::char
  package require gorse::model
  package require gorse::device
  package require gorse::proof
  foreach file {scale factor anchor prove stamp select stage stagefit stagescale chain} {
    uplevel #0 [list source [file join $dir $file.tcl]]
  }
  package provide gorse::scale 0.1
}} $dir]
