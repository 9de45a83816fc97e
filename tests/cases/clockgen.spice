* Clock generator with the SKY130 sizing table.
.subckt clockgen CLK P1 P1B P1D P1DB P2 P2B P2D P2DB DVDD VSS
* clock inverter
XCKN CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XCKP CLKB CLK DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
* NOR of P1: CLKB and the feedback F2
XR1NA N1 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XR1NB N1 F2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XR1PA M1 CLKB DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=2.8 nf=1
XR1PB N1 F2 M1 DVDD sky130_fd_pr__pfet_01v8 w=1 l=2.8 nf=1
* NOR of P2: CLK and the feedback F1
XR2NA N2 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XR2NB N2 F1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XR2PA M2 CLK DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=2.8 nf=1
XR2PB N2 F1 M2 DVDD sky130_fd_pr__pfet_01v8 w=1 l=2.8 nf=1
* delay line of P1
XDL1AN DL1A N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XDL1AP DL1A N1 DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1
XDL1BN DL1B DL1A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XDL1BP DL1B DL1A DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1
XDL1CN DL1C DL1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XDL1CP DL1C DL1B DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1
XDL1DN DL1D DL1C VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XDL1DP DL1D DL1C DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1
* delay line of P2
XDL2AN DL2A N2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XDL2AP DL2A N2 DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1
XDL2BN DL2B DL2A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XDL2BP DL2B DL2A DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1
XDL2CN DL2C DL2B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XDL2CP DL2C DL2B DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1
XDL2DN DL2D DL2C VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XDL2DP DL2D DL2C DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1
* P1 and P1B from DL1B
XSH1N X1 DL1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XSH1P X1 DL1B DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
XBF1N Y1 X1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XBF1P Y1 X1 DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XDR1N P1 X1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XDR1P P1 X1 DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XDR1BN P1B Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XDR1BP P1B Y1 DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
* P2 and P2B from DL2B
XSH2N X2 DL2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XSH2P X2 DL2B DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
XBF2N Y2 X2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XBF2P Y2 X2 DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XDR2N P2 X2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XDR2P P2 X2 DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XDR2BN P2B Y2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XDR2BP P2B Y2 DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
* P1D, P1DB and the feedback F1 from DL1D
XSH1DN XD1 DL1D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XSH1DP XD1 DL1D DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
XBF1DN F1 XD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XBF1DP F1 XD1 DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XDR1DN P1D XD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XDR1DP P1D XD1 DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XDR1DBN P1DB F1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XDR1DBP P1DB F1 DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
* P2D, P2DB and the feedback F2 from DL2D
XSH2DN XD2 DL2D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XSH2DP XD2 DL2D DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
XBF2DN F2 XD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XBF2DP F2 XD2 DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XDR2DN P2D XD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XDR2DP P2D XD2 DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XDR2DBN P2DB F2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XDR2DBP P2DB F2 DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
.ends
