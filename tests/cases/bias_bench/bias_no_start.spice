* The RC stand-in behind a bistable enable, which runs it when X is near
* VSS and holds every output and the supply current at zero when X is
* near AVDD. An operating point starts from X at zero and finds it
* running. Rising from zero, X follows AVDD through CX and stays there.
* The AVDD squared term keeps the first step of the operating point at
* X = 0, where a term in AVDD alone would take it to the unstable
* midpoint.
.subckt bias IBIAS VBN VBP VCN VCP VBNQ CMREF AVDD VSS
CX AVDD X 1p
BX X VSS I = 1e-8*(v(x,vss) - v(avdd,vss)*v(avdd,vss)/{vdd}*0.5*(1 + tanh(25*(v(x,vss) - 0.5*v(avdd,vss)))))
BEN EN VSS V = 0.5*(1 + tanh(25*(0.5*v(avdd,vss) - v(x,vss))))
RIB IBIAS VSS 1meg
BSUP AVDD VSS I = {isup}*v(avdd,vss)/{vdd}*v(en,vss)
BN XN VSS V = {vbn}*v(avdd,vss)/{vdd}*v(en,vss)
BP XP VSS V = {vbp}*v(avdd,vss)/{vdd}*v(en,vss)
BCN XCN VSS V = {vcn}*v(avdd,vss)/{vdd}*v(en,vss)
BCP XCP VSS V = {vcp}*v(avdd,vss)/{vdd}*v(en,vss)
BQ XQ VSS V = {vbnq}*v(avdd,vss)/{vdd}*v(en,vss)
BCM XCM VSS V = {cmref}*v(avdd,vss)/{vdd}*v(en,vss)
RN XN VBN {rout}
RP XP VBP {rout}
RCN XCN VCN {rout}
RCP XCP VCP {rout}
RQ XQ VBNQ {rout}
RCM XCM CMREF {rout}
CN VBN VSS {cvbn}
CP VBP VSS {cvbp}
CCN VCN VSS {cvcn}
CCP VCP VSS {cvcp}
CQ VBNQ VSS {cvbnq}
CCM CMREF VSS {ccmref}
.ends
