* The clamped stand-in with an output current that cannot be evaluated
* after 4 us
.subckt ota INP INN OUTP OUTN CMC VBN VBP VCN VCP VDD VSS
BD D VSS V = v(inp,inn) > 0 ? min({gup}*v(inp,inn)/2, {iup})*1e6 : max({gdown}*v(inp,inn)/2, -{idown})*1e6
BP VSS OUTP I = time < 4u ? 1e-6*v(d,vss) - {gcm}*(v(cmc,vss) - {vcmc}) : sqrt(-1)
BN VSS OUTN I = -1e-6*v(d,vss) - {gcm}*(v(cmc,vss) - {vcmc})
.ends
