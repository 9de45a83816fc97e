# PROJECT SYMBOLS FIRST, THEN XSCHEM'S OWN DEVICES
set XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices

set netlist_type spice

# KIT AND SIZING TABLES OF THE DEVICE SYMBOLS
source [file join [file dirname [file normalize [info script]]] tables.tcl]
