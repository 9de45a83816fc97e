* The behavioural quantizer without the preamp outputs ON and OP.
.subckt quantizer INP INN VCM P1 P1B P2 P2B VBNQ DOUT DOUTB AVDD DVDD VSS
BPI PI VSS V = v(p1,vss) > 0.5*v(dvdd,vss) && (time < {quiet_start} || time > {quiet_stop}) ? {a0}*(v(inp,inn) - {vos} + 0.5*{hyst}*(2*v(dout,vss)/v(dvdd,vss) - 1)) : 0
RPI PI PD 1k
CPI PD VSS {tau_pre/1k}



* the master follows the sign in p1, the slave takes it when p1 falls
BSIGN SIGN VSS V = v(pd,vss) > 0 ? v(dvdd,vss) : 0
SMASTER SIGN M P1 VSS sample
CM M VSS 1p
SSLAVE M Q P1B VSS sample
CQ Q VSS 1f
.model sample sw vt={vdd/2} vh=0 ron=10 roff=1e15

BT T VSS V = v(q,vss) > 0.5*v(dvdd,vss) ? (1 - {margin})*v(dvdd,vss) : {margin}*v(dvdd,vss)
BTB TB VSS V = v(q,vss) > 0.5*v(dvdd,vss) ? {margin}*v(dvdd,vss) : (1 - {margin})*v(dvdd,vss)
BDOUT VSS DOUT I = 1p*(1 - 2*{margin})*v(dvdd,vss)/(v(t,vss) > v(dout,vss) ? {t_rise} : {t_fall})*tanh((v(t,vss) - v(dout,vss))/1m)
CDOUT DOUT VSS 1p
BDOUTB VSS DOUTB I = 1p*(1 - 2*{margin})*v(dvdd,vss)/{t_b}*tanh((v(tb,vss) - v(doutb,vss))/1m)
CDOUTB DOUTB VSS 1p
.ends
