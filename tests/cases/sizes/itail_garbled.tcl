source [file join [file dirname [info script]] .. .. .. kits sky130 sizes.tcl]
dict set ota itail 0.9uA
