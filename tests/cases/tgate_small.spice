* Minimum transmission gate: NMOS on CLK, PMOS on CLKB, between A and B.
.subckt tgate_small A B CLK CLKB VSS VDD
XMN B CLK A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XMP B CLKB A VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
.ends
