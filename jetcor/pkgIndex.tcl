package ifneeded jetcor 0.1 [list source [file join $dir jetcor.tcl]]
