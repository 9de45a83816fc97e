* Behavioural OTA. The differential output follows vpos tanh(a0 vid / vpos)
* for a positive input and vneg tanh(a0 vid / vneg) for a negative one, so
* the DC gain is a0 (1 - (vod / vpos)^2) and a0 (1 - (vod / vneg)^2). Each
* output has rout to the load, the common mode is cm0 - cmk (CMC - 0.5),
* TAIL sits at tail and isupply flows from VDD to VSS.
.subckt ota INP INN OUTP OUTN CMC VBN VBP VCN VCP VDD VSS
BD D VSS V = v(inp,inn) > 0 ? {vpos}*tanh({a0}*v(inp,inn)/{vpos}) : {vneg}*tanh({a0}*v(inp,inn)/{vneg})
BC C VSS V = {cm0} - {cmk}*(v(cmc,vss) - 0.5)
BP P VSS V = v(c,vss) + 0.5*v(d,vss)
BN N VSS V = v(c,vss) - 0.5*v(d,vss)
RP P OUTP {rout}
RN N OUTN {rout}
VTAIL TAIL VSS {tail}
ISUPPLY VDD VSS {isupply}
.ends
