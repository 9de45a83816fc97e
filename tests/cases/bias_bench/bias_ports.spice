* The RC stand-in without the VCP port
.subckt bias IBIAS VBN VBP VCN VBNQ CMREF AVDD VSS
RIB IBIAS VSS 1meg
BSUP AVDD VSS I = {isup}*v(avdd,vss)/{vdd}
BN XN VSS V = {vbn}*v(avdd,vss)/{vdd}
BP XP VSS V = {vbp}*v(avdd,vss)/{vdd}
BCN XCN VSS V = {vcn}*v(avdd,vss)/{vdd}
BQ XQ VSS V = {vbnq}*v(avdd,vss)/{vdd}
BCM XCM VSS V = {cmref}*v(avdd,vss)/{vdd}
RN XN VBN {rout}
RP XP VBP {rout}
RCN XCN VCN {rout}
RQ XQ VBNQ {rout}
RCM XCM CMREF {rout}
CN VBN VSS {cvbn}
CP VBP VSS {cvbp}
CCN VCN VSS {cvcn}
CQ VBNQ VSS {cvbnq}
CCM CMREF VSS {ccmref}
.ends
