* The clamped stand-in with OUTP and OUTN left out of its ports
.subckt ota INP INN CMC VBN VBP VCN VCP VDD VSS
BD D VSS V = v(inp,inn) > 0 ? min({gup}*v(inp,inn)/2, {iup})*1e6 : max({gdown}*v(inp,inn)/2, -{idown})*1e6
.ends
