* Bias cell with the SKY130 sizing table: w is the total width, one
* finger's width times the fingers. Each stack runs from its output net
* down to the rail. The dummies are one finger each, at both ends of every
* layout row and between VCP and VBNQ, with the w and l of the finger
* beside them (on the left for the one between).
.subckt bias IBIAS VBN VBP VCN VCP VBNQ CMREF AVDD VSS
* pass device and IBIAS diode
XMPASS IBIAS AVDD VBN VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMREF1 VBN VBN REF1 VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5
XMREF2 REF1 VBN REF2 VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5
XMREF3 REF2 VBN REF3 VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5
XMREF4 REF3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5
* sinks of the VBP and VCP branches
XMSP1 VBP VBN SP1 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMSP2 SP1 VBN SP2 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMSP3 SP2 VBN SP3 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMSP4 SP3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMSC1 VCP VBN SC1 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMSC2 SC1 VBN SC2 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMSC3 SC2 VBN SC3 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMSC4 SC3 VBN SC4 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMSC5 SC4 VBN SC5 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMSC6 SC5 VBN SC6 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMSC7 SC6 VBN SC7 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMSC8 SC7 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
* NMOS diodes
XMDN1 VCN VCN DN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMDN2 DN1 VCN DN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMDN3 DN2 VCN DN3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMDN4 DN3 VCN DN4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMDN5 DN4 VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMDM1 CMREF CMREF DM1 VSS sky130_fd_pr__nfet_01v8 w=4 l=12 nf=1
XMDM2 DM1 CMREF DM2 VSS sky130_fd_pr__nfet_01v8 w=4 l=12 nf=1
XMDM3 DM2 CMREF DM3 VSS sky130_fd_pr__nfet_01v8 w=4 l=12 nf=1
XMDM4 DM3 CMREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 nf=1
XMDQ1 VBNQ VBNQ DQ1 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
XMDQ2 DQ1 VBNQ DQ2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
XMDQ3 DQ2 VBNQ DQ3 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
XMDQ4 DQ3 VBNQ DQ4 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
XMDQ5 DQ4 VBNQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
* PMOS diodes
XMDP1 VBP VBP DP1 AVDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1
XMDP2 DP1 VBP DP2 AVDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1
XMDP3 DP2 VBP DP3 AVDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1
XMDP4 DP3 VBP DP4 AVDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1
XMDP5 DP4 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1
XMDC1 VCP VCP DC1 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 nf=1
XMDC2 DC1 VCP DC2 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 nf=1
XMDC3 DC2 VCP DC3 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 nf=1
XMDC4 DC3 VCP AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 nf=1
* currents from VCP into the NMOS diodes
XMFQ1 VBNQ VCP FQ1 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 nf=1
XMFQ2 FQ1 VCP FQ2 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 nf=1
XMFQ3 FQ2 VCP FQ3 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 nf=1
XMFQ4 FQ3 VCP AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 nf=1
XMFM1 CMREF VCP FM1 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 nf=1
XMFM2 FM1 VCP FM2 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 nf=1
XMFM3 FM2 VCP AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 nf=1
XMFN1 VCN VCP FN1 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 nf=1
XMFN2 FN1 VCP FN2 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 nf=1
XMFN3 FN2 VCP FN3 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 nf=1
XMFN4 FN3 VCP AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 nf=1
* NMOS dummies
XDL1 IBIAS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XDR1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XDL2 VBP VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XDR2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
XDI2 VBNQ VSS VCP VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XDL3 VCN VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XDR3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XDL4 CMREF VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 nf=1
XDR4 DM2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 nf=1
XDL5 DM2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 nf=1
XDR5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 nf=1
* PMOS dummies
XDP1 VBP AVDD AVDD AVDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1
XDP2 AVDD AVDD AVDD AVDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1
XDP3 VCP AVDD AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 nf=1
XDP4 VCN AVDD AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 nf=1
XDP5 VBNQ AVDD AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 nf=1
XDP6 CMREF AVDD AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 nf=1
.ends
