* NMOS pair, 1 um by 0.5 um fingers, two a side in ABBA, one dummy at each
* end. Both ends of ABBA are the drain of the first side, so each dummy sits
* between DP and the grounded outer diffusion.
.subckt dpair_small INP INN DP DN TAIL VSS
XM1 DP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2
XM2 DN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2
XDL1 DP VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
XDR1 DP VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
.ends
