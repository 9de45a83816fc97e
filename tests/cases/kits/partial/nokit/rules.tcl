# The SKY130 table with one rule taken out.
source [file join [file dirname [info script]] .. .. .. .. .. kits sky130 rules.tcl]
unset rule(m1,space)
