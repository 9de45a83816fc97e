* The sink finger x2 alone
.subckt ota INP INN OUTP OUTN CMC VBN VBP VCN VCP VDD VSS
X2 n5 CMC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2
.ends ota
