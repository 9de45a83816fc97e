* Folded-cascode OTA with the SKY130 sizing table: w is the total width,
* one finger's width times the fingers. The dummies are one finger each,
* with the w and l of the devices beside them. The input pair's end
* dummies sit on TAIL, and one dummy stands between each F1 and F2 drain.
.subckt ota INP INN OUTP OUTN CMC VBN VBP VCN VCP VDD VSS
XM1 F1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4
XM2 F2 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4
XM0 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
XM3 F1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2
XM4 F2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2
XM9 OUTN VCP F1 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2
XM10 OUTP VCP F2 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2
XM7 OUTN VCN N5 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2
XM8 OUTP VCN N6 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2
XM5 N5 CMC VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=12 nf=2
XM6 N6 CMC VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=12 nf=2
XDP1 OUTN VDD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1
XDP2 OUTN VDD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1
XDN1 OUTN VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
XDN2 OUTN VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
XDA1 TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1
XDA2 TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1
XDA3 TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1
XDA4 TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1
XDI1 F1 VSS F2 VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1
XDI2 F1 VSS F2 VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1
XDI3 F1 VSS F2 VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1
XDI4 F1 VSS F2 VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1
XDT1 TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XDT2 TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
.ends
