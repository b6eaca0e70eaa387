package ifneeded gorse::char 0.1 [list apply {{dir} {
  foreach file {function arcs run cache deck netlist models measure groups refine library characterise sweep power pilot session axes search gmin} {
    if {[file exists [file join $dir $file.tcl]]} {
      uplevel #0 [list source [file join $dir $file.tcl]]
    }
  }
  package provide gorse::char 0.1
}} $dir]
