package ifneeded aralayout 0.1 [list source [file join $dir aralayout.tcl]]
