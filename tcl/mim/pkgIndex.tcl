package ifneeded mim 0.1 [list source [file join $dir mim.tcl]]
