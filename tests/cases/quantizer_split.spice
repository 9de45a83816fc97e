* Quantizer, approach A of the offset study, with the SKY130 sizing table.
* The inputs drive the preamp directly, and a transmission gate resets
* its outputs in p2.
.subckt quantizer_split INP INN VCM P1 P1B P2 P2B VBNQ DOUT DOUTB AVDD DVDD VSS
* preamp and reset switch
XM1 ON INP TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=14 nf=1
XM2 OP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=14 nf=1
XMT TAIL VBNQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
XRN ON P2 OP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XRP ON P2B OP AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XMD1 ON ON AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=20 nf=1
XMD2 OP OP AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=20 nf=1
XMC1 ON OP AVDD AVDD sky130_fd_pr__pfet_01v8 w=3.4 l=20 nf=1
XMC2 OP ON AVDD AVDD sky130_fd_pr__pfet_01v8 w=3.4 l=20 nf=1
* dynamic latch
XLT LT P1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XLI1 X1 OP LT VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
XLI2 X2 ON LT VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
XLN1 LA LB X1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
XLN2 LB LA X2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
XLP1 LA LB DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
XLP2 LB LA DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
XLR1 LA P1B DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XLR2 LB P1B DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XLR3 X1 P1B DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XLR4 X2 P1B DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
* static latch
XA1 DOUT LA DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XA2 DOUT DOUTB DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XB1 DOUTB LB DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XB2 DOUTB DOUT DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XA3 DOUT LA NA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XA4 NA DOUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XB3 DOUTB LB NB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XB4 NB DOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
* dummies
XDI1 ON VSS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=14 nf=1
XDI2 ON VSS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=14 nf=1
XDT1 TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
XDD1 ON AVDD AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=20 nf=1
XDD2 ON AVDD AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=20 nf=1
.ends
