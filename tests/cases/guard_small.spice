* One NMOS in a p-tap ring inside an n-tap ring. The outer ring only ties
* its n-well, so VDD reaches no device.
.subckt guard_small D G S VSS VDD
XM1 D G S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
.ends
