* Behavioural OTA with a clamped transconductance output stage. OUTP takes
* gup v(inp,inn)/2 up to iup for a positive input and gdown v(inp,inn)/2
* down to -idown for a negative one, and OUTN takes the opposite. Both
* outputs sink gcm (CMC - vcmc) for the common mode, and each has rout to
* cm0, so the DC gain of a side is gm rout.
.subckt ota INP INN OUTP OUTN CMC VBN VBP VCN VCP VDD VSS
BD D VSS V = v(inp,inn) > 0 ? min({gup}*v(inp,inn)/2, {iup})*1e6 : max({gdown}*v(inp,inn)/2, -{idown})*1e6
BP VSS OUTP I = 1e-6*v(d,vss) - {gcm}*(v(cmc,vss) - {vcmc})
BN VSS OUTN I = -1e-6*v(d,vss) - {gcm}*(v(cmc,vss) - {vcmc})
VC C VSS {cm0}
RP OUTP C {rout}
RN OUTN C {rout}
.ends
