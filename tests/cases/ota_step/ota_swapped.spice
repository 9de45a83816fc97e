* The clamped stand-in with OUTP and OUTN swapped, and diodes that hold
* each output within a diode drop of the rails
.subckt ota INP INN OUTP OUTN CMC VBN VBP VCN VCP VDD VSS
BD D VSS V = v(inp,inn) > 0 ? min({gup}*v(inp,inn)/2, {iup})*1e6 : max({gdown}*v(inp,inn)/2, -{idown})*1e6
BP VSS OUTN I = 1e-6*v(d,vss) - {gcm}*(v(cmc,vss) - {vcmc})
BN VSS OUTP I = -1e-6*v(d,vss) - {gcm}*(v(cmc,vss) - {vcmc})
VC C VSS {cm0}
RP OUTP C {rout}
RN OUTN C {rout}
DPH OUTP VDD rail
DPL VSS OUTP rail
DNH OUTN VDD rail
DNL VSS OUTN rail
.model rail d is=1e-15
.ends
