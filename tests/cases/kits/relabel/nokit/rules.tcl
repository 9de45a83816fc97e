source [file join [file dirname [info script]] .. .. .. .. .. kits sky130 rules.tcl]

# names unlike SKY130's, to show where the netlist takes them from
set device(n,model)   test_nfet
set device(p,model)   test_pfet
set device(prefix)    M
set device(fingers)   ng
set device(mim,model) test_mim
