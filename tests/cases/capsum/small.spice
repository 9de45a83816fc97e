* Hand-written extraction of a small three-group array, with one dummy,
* a unit of another shape, a pair of units written as m=2 and wiring both
* to the common plate and elsewhere.
.subckt capsmall TOP A B C VSS
X0 TOP A sky130_fd_pr__cap_mim_m3_1 w=8 l=8
X1 TOP B sky130_fd_pr__cap_mim_m3_1 w=8 l=8
X2 TOP B sky130_fd_pr__cap_mim_m3_1 w=4
+ l=16
X3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
X4 TOP C sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=2
Cw0 TOP A 1.5f
Cw1 B TOP 5e-16
Cw2 C TOP 0.2f
Cw3 TOP VSS 20f
Cw4 A VSS 10f
Cw5 A B 2f
.ends capsmall
