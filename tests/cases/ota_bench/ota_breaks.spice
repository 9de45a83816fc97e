* The tanh stand-in with an output that cannot be evaluated for inputs
* beyond 30 uV, about 0.3 V of output
.subckt ota INP INN OUTP OUTN CMC VBN VBP VCN VCP VDD VSS
BD D VSS V = abs(v(inp,inn)) < 30u ? {vpos}*tanh({a0}*v(inp,inn)/{vpos}) : sqrt(-1)
BC C VSS V = {cm0} - {cmk}*(v(cmc,vss) - 0.5)
BP P VSS V = v(c,vss) + 0.5*v(d,vss)
BN N VSS V = v(c,vss) - 0.5*v(d,vss)
RP P OUTP {rout}
RN N OUTN {rout}
VTAIL TAIL VSS {tail}
ISUPPLY VDD VSS {isupply}
.ends
