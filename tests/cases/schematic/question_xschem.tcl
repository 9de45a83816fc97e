# Stand-in for xschem: writes the netlist that xschem writes when the Tcl of
# a device's format fails, and exits 0 as xschem does.
set dir [lindex $argv [expr {[lsearch $argv -o] + 1}]]
set name [lindex $argv [expr {[lsearch $argv -N] + 1}]]
set out [open [file join $dir $name] w]
puts $out ".subckt ota INP INN OUTP OUTN CMC VBN VBP VCN VCP VDD VSS"
puts $out "XM1 F1 INP TAIL VSS ?"
puts $out ".ends"
close $out
