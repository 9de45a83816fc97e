# The SKY130 table without the MIM perimeter capacitance.
source [file join [file dirname [info script]] .. .. .. .. .. kits sky130 rules.tcl]
unset device(mim,cperim)
