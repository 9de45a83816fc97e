* Hand-written extraction of the OTA: renumbered devices, fingers apart,
* drain and source in either order, a tail device, dummies and wiring
.subckt ota INP INN OUTP OUTN CMC VBN VBP VCN VCP VDD VSS
X0 n6 CMC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2
X1 VSS CMC n6 VSS sky130_fd_pr__nfet_01v8 w=1 l=2
X2 n5 CMC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2
X3 VSS CMC n5 VSS sky130_fd_pr__nfet_01v8 w=1 l=2
X4 f1 INP tail VSS sky130_fd_pr__nfet_01v8 w=5 l=2
X5 tail INP f1 VSS sky130_fd_pr__nfet_01v8 w=5 l=2
X6 f2 INN tail VSS sky130_fd_pr__nfet_01v8 w=5 l=2
X7 tail INN f2 VSS sky130_fd_pr__nfet_01v8 w=5 l=2
X8 f1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4
X9 VDD VBP f2 VDD sky130_fd_pr__pfet_01v8 w=2 l=4
X10 OUTN VCP f1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
X11 f2 VCP OUTP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
X12 OUTN VCN n5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
X13 n6 VCN
+ OUTP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
X14 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
X15 f1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2
X16 OUTN VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
Cw0 OUTN VSS 1e-16
.ends ota
