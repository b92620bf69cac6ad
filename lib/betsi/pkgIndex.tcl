package ifneeded betsi 0.1 [list source [file join $dir betsi.tcl]]
