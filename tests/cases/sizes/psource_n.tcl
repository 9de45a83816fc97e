source [file join [file dirname [info script]] .. .. .. kits sky130 sizes.tcl]
dict set ota psource {type n w 2 l 4 fingers 2}
