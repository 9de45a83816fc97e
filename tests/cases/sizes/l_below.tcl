source [file join [file dirname [info script]] .. .. .. kits sky130 sizes.tcl]
dict set ota pcasc {type p w 2 l 0.145 fingers 2}
