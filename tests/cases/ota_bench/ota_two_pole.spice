* The tanh stand-in with a second pole at pole2 (Hz). D drives the output
* stage through RS and CS, so the open-loop gain is
* a0 / ((1 + jf / p1) (1 + jf / pole2)), p1 = 1 / (2 pi rout cload).
.subckt ota INP INN OUTP OUTN CMC VBN VBP VCN VCP VDD VSS
BD D VSS V = v(inp,inn) > 0 ? {vpos}*tanh({a0}*v(inp,inn)/{vpos}) : {vneg}*tanh({a0}*v(inp,inn)/{vneg})
RS D S 1e3
CS S VSS {1/(2*3.141592653589793*1e3*pole2)}
BC C VSS V = {cm0} - {cmk}*(v(cmc,vss) - 0.5)
BP P VSS V = v(c,vss) + 0.5*v(s,vss)
BN N VSS V = v(c,vss) - 0.5*v(s,vss)
RP P OUTP {rout}
RN N OUTN {rout}
VTAIL TAIL VSS {tail}
ISUPPLY VDD VSS {isupply}
.ends
