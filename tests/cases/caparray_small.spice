* Two 2 um by 2 um MIM units, A and B, sharing their top plate, inside a
* ring of ten dummy units with both plates on VSS. Top plate first.
.subckt caparray_small TOP A B VSS
XCA TOP A sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
XCB TOP B sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
XCDUM VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=10
.ends
