package ifneeded gorse::liberty 0.1 "[list source [file join $dir liberty.tcl]]\n[list source [file join $dir header.tcl]]\n[list source [file join $dir table.tcl]]"
