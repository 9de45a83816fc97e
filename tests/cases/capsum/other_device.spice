* A transistor where only capacitors belong.
.subckt capother TOP A B VSS
X0 TOP A sky130_fd_pr__cap_mim_m3_1 w=8 l=8
X1 TOP B sky130_fd_pr__cap_mim_m3_1 w=8 l=8
X2 TOP B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends capother
