source [file join [file dirname [info script]] .. .. .. kits sky130 sizes.tcl]
dict unset bias stacks cmref_feed
