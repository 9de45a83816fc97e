* Group B has no unit and no wiring to the common plate.
.subckt capnogroup TOP A B VSS
X0 TOP A sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Cw0 B VSS 3f
.ends capnogroup
