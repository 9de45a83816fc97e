* The behavioural quantizer cut off inside its subcircuit.
.subckt quantizer INP INN VCM P1 P1B P2 P2B VBNQ DOUT DOUTB AVDD DVDD VSS
BPI PI VSS V = v(p1,vss) > 0.5*v(dvdd,vss) && (time < {quiet_start} || time > {quiet_stop}) ? {a0}*(v(inp,inn) - {vos} + 0.5*{hyst}*(2*v(dout,vss)/v(dvdd,vss) - 1)) : 0
RPI PI PD 1k
CPI PD VSS {tau_pre/1k}
BOP OP VSS V = v(vcm,vss) + 0.5*v(pd,vss)
BON ON VSS V = v(vcm,vss) - 0.5*v(pd,vss)

* the master follows the sign in p1, the slave takes it when p1 falls
BSIGN SIGN VSS V = v(pd,vss) > 0 ? v(dvdd,vss) : 0
SMASTER SIGN M P1 VSS sample
CM M VSS 1p
SSLAVE M Q P1B VSS sample
CQ Q VSS 1f
