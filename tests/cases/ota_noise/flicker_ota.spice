* Linear stand-in OTA whose only noise is that of one kit nfet, W = 6 um
* and L = 3 um at the bias of flicker_nfet.spice. HSENSE adds 10 kOhm
* times the nfet's drain current to the input, so the input-referred noise
* is 10 kOhm times its drain current noise. The outputs have no pole.
.subckt ota INP INN OUTP OUTN CMC VBN VBP VCN VCP VDD VSS
VGATE G VSS 0.8
VDRAIN D VSS 0.02
VSENSE D DI 0
XM1 DI G VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=3 nf=1
HSENSE E VSS VSENSE 1e4
BDIFF DIFF VSS V = 1e4*(v(inp,inn) + v(e,vss))
BP OUTP VSS V = 0.9 + 0.5*v(diff,vss)
BN OUTN VSS V = 0.9 - 0.5*v(diff,vss)
.ends
