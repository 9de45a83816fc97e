* NMOS stack of three 1 um by 1 um fingers from OUT down to VSS, gates on
* G. X1 and X2 have no track, the diffusion shared by each pair of fingers
* joins them.
.subckt stack_local OUT G VSS
XA OUT G X1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
XB X1 G X2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
XC X2 G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
XDL1 OUT VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
XDR1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
.ends
