package ifneeded weakloop 0.1 [list source [file join $dir weakloop.tcl]]
