* Behavioural OTA whose differential output D solves v(inp,inn) = G(D),
* G(D) = D / 5000 + 18u atan((D - 0.5) / 0.01) + 1e-2 / 9 D^9 / 1.2^8.
* The DC gain 1 / G'(D) is at least 60 dB from -0.875 V to 0.489 V and
* again from 0.511 V to 0.875 V, with a dip to 54 dB at 0.5 V.
.subckt ota INP INN OUTP OUTN CMC VBN VBP VCN VCP VDD VSS
BD D VSS I = v(d,vss)/5000 + 18e-6*atan((v(d,vss)-0.5)/0.01) + 1e-2/9*pwr(v(d,vss),9)/pow(1.2,8) - v(inp,inn)
BC C VSS V = {cm0} - {cmk}*(v(cmc,vss) - 0.5)
BP P VSS V = v(c,vss) + 0.5*v(d,vss)
BN N VSS V = v(c,vss) - 0.5*v(d,vss)
RP P OUTP {rout}
RN N OUTN {rout}
VTAIL TAIL VSS {tail}
ISUPPLY VDD VSS {isupply}
.ends
