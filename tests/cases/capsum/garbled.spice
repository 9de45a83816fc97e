* A wiring capacitance with a scale that SPICE does not have.
.subckt capgarbled TOP A B VSS
X0 TOP A sky130_fd_pr__cap_mim_m3_1 w=8 l=8
X1 TOP B sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Cw0 TOP A 1.5q
.ends capgarbled
