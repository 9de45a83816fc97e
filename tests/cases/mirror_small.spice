* NMOS 1:1 mirror, 1 um by 1 um fingers, two a side in ROOR with one dummy
* at each end. The reference drain is at both row ends, so both dummies sit
* between IN and the grounded outer diffusion.
.subckt mirror_small IN OUT VSS
XR IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2
XO OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2
XDL1 IN VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
XDR1 IN VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
.ends
