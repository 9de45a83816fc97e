* NMOS pair, 1 um by 0.5 um fingers, two a side in one row, TAIL A DP x DN
* B TAIL B DN x DP A TAIL, with one dummy at each end. The end dummies sit
* between TAIL and the grounded outer diffusion, and the two dummies x,
* gate on VSS, each between a DP and a DN drain.
.subckt dpair_small INP INN DP DN TAIL VSS
XM1 DP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2
XM2 DN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2
XDL1 TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
XDR1 TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
XDI1 DN VSS DP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2
.ends
