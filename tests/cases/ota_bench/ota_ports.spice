* The tanh stand-in with VSS left out of its ports
.subckt ota INP INN OUTP OUTN CMC VBN VBP VCN VCP VDD
BD D 0 V = v(inp,inn) > 0 ? {vpos}*tanh({a0}*v(inp,inn)/{vpos}) : {vneg}*tanh({a0}*v(inp,inn)/{vneg})
BC C 0 V = {cm0} - {cmk}*(v(cmc) - 0.5)
BP P 0 V = v(c) + 0.5*v(d)
BN N 0 V = v(c) - 0.5*v(d)
RP P OUTP {rout}
RN N OUTN {rout}
VTAIL TAIL 0 {tail}
ISUPPLY VDD 0 {isupply}
.ends
