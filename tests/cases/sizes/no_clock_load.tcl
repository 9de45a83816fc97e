source [file join [file dirname [info script]] .. .. .. kits sky130 sizes.tcl]
unset clock_load
