source [file join [file dirname [info script]] .. .. .. kits sky130 sizes.tcl]
dict set clock_load p1_switch_n 0
