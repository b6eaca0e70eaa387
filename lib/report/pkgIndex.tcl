package ifneeded gorse::report 0.1 [list source [file join $dir kit.tcl]]
