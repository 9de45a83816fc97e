* The tanh stand-in with a series RLC after its output difference, which
* resonates at fres (Hz) with quality qres. Its gain is
* a0 / ((1 + jf / p1) (1 - (f / fres)^2 + jf / (qres fres))), which rises
* above 0 dB again near fres when qres is large.
.subckt ota INP INN OUTP OUTN CMC VBN VBP VCN VCP VDD VSS
BD D VSS V = v(inp,inn) > 0 ? {vpos}*tanh({a0}*v(inp,inn)/{vpos}) : {vneg}*tanh({a0}*v(inp,inn)/{vneg})
RR D R1 {1e3/qres}
LR R1 S {1e3/(2*3.141592653589793*fres)}
CR S VSS {1/(2*3.141592653589793*fres*1e3)}
BC C VSS V = {cm0} - {cmk}*(v(cmc,vss) - 0.5)
BP P VSS V = v(c,vss) + 0.5*v(s,vss)
BN N VSS V = v(c,vss) - 0.5*v(s,vss)
RP P OUTP {rout}
RN N OUTN {rout}
VTAIL TAIL VSS {tail}
ISUPPLY VDD VSS {isupply}
.ends
