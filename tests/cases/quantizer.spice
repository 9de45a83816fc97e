* Quantizer, approach B, with the SKY130 sizing table: w is the total width,
* one finger's width times the fingers. The dummies are one finger each.
.subckt quantizer INP INN VCM P1 P1B P2 P2B VBNQ DOUT DOUTB AVDD DVDD VSS
* input and VCM switches
XS1N A1 P1 INP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
XS1P A1 P1B INP AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XS2N A2 P1 INN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
XS2P A2 P1B INN AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XS3N A1 P2 VCM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
XS3P A1 P2B VCM AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XS4N A2 P2 VCM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
XS4P A2 P2B VCM AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
* input capacitors, top plate first
XC1 G1 A1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC2 G2 A2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* preamp
XM1 ON G1 TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
XM2 OP G2 TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
XMT TAIL VBNQ VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2
XF1 G1 P2 ON VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XF2 G2 P2 OP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XMD1 ON ON AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.68 l=3.36 nf=2
XMD2 OP OP AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.68 l=3.36 nf=2
XMC1 ON OP AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.68 l=3.955 nf=2
XMC2 OP ON AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.68 l=3.955 nf=2
* dynamic latch
XLT LT P1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XLI1 X1 OP LT VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2
XLI2 X2 ON LT VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2
XLN1 LA LB X1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
XLN2 LB LA X2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
XLP1 LA LB DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
XLP2 LB LA DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
XLR1 LA P1B DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XLR2 LB P1B DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XLR3 X1 P1B DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XLR4 X2 P1B DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
* buffers: two inverters on each side, so that the static latch loads LA
* and LB alike whatever bit it holds
XI1P LA1 LA DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XI1N LA1 LA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XI2P LA2 LA1 DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XI2N LA2 LA1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XI3P LB1 LB DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XI3N LB1 LB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XI4P LB2 LB1 DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XI4N LB2 LB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
* static latch
XA1 DOUT LA2 DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XA2 DOUT DOUTB DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XB1 DOUTB LB2 DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XB2 DOUTB DOUT DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XA3 DOUT LA2 NA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XA4 NA DOUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XB3 DOUTB LB2 NB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XB4 NB DOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
* dummies: two on each preamp output at the input rows' ends, two on the
* tail, and four on each output at the load rows' ends, of either length
XDI1 ON VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XDI2 OP VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XDI3 ON VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XDI4 OP VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XDT1 TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
XDT2 TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
XDD1 ON AVDD AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=3.36 nf=1
XDD2 OP AVDD AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=3.36 nf=1
XDD3 ON AVDD AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=3.36 nf=1
XDD4 OP AVDD AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=3.36 nf=1
XDC1 ON AVDD AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=3.955 nf=1
XDC2 OP AVDD AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=3.955 nf=1
XDC3 ON AVDD AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=3.955 nf=1
XDC4 OP AVDD AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=3.955 nf=1
.ends
