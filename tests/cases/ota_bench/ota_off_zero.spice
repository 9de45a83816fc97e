* Behavioural OTA whose differential output D solves
* v(inp,inn) = D / 500 - 0.57m atan((D - 0.6) / 0.3). The DC gain, the
* inverse of the slope, is at least 60 dB only for D from 0.315 V to
* 0.885 V, and 55.8 dB at zero.
.subckt ota INP INN OUTP OUTN CMC VBN VBP VCN VCP VDD VSS
BD D VSS I = v(d,vss)/500 - 0.57e-3*atan((v(d,vss)-0.6)/0.3) - v(inp,inn)
BC C VSS V = {cm0} - {cmk}*(v(cmc,vss) - 0.5)
BP P VSS V = v(c,vss) + 0.5*v(d,vss)
BN N VSS V = v(c,vss) - 0.5*v(d,vss)
RP P OUTP {rout}
RN N OUTN {rout}
VTAIL TAIL VSS {tail}
ISUPPLY VDD VSS {isupply}
.ends
