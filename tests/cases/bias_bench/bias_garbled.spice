* The RC stand-in with an unclosed parenthesis on VBP
.subckt bias IBIAS VBN VBP VCN VCP VBNQ CMREF AVDD VSS
RIB IBIAS VSS 1meg
BSUP AVDD VSS I = {isup}*v(avdd,vss)/{vdd}
BN XN VSS V = {vbn}*v(avdd,vss)/{vdd}
BP XP VSS V = {vbp}*(v(avdd,vss)/{vdd}
BCN XCN VSS V = {vcn}*v(avdd,vss)/{vdd}
BCP XCP VSS V = {vcp}*v(avdd,vss)/{vdd}
BQ XQ VSS V = {vbnq}*v(avdd,vss)/{vdd}
BCM XCM VSS V = {cmref}*v(avdd,vss)/{vdd}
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
