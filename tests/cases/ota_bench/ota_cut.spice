* The tanh stand-in cut off before its end
.subckt ota INP INN OUTP OUTN CMC VBN VBP VCN VCP VDD VSS
BD D VSS V = v(inp,inn) > 0 ? {vpos}*tanh({a0}*v(inp,inn)/{vpos}) : {vneg}*tanh({a0}*v(inp,inn)/{vneg})
BC C VSS V = {cm0} - {cmk}*(v(cmc,vss) - 0.5)
BP P VSS V = v(c,vss) + 0.5*v(d,vss)
