package ifneeded rdp 0.1 [list source [file join $dir rdp.tcl]]
