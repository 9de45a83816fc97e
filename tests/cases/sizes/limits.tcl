source [file join [file dirname [info script]] .. .. .. kits sky130 sizes.tcl]

# at the kit minimum width and length, one finger
dict set ota input {type n w 0.42 l 0.15 fingers 1}
dict set ota pcasc {type p w 0.42 l 0.15 fingers 1}
