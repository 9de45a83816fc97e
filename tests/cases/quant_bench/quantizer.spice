* Behavioural quantizer. In p1 the preamp output OP - ON settles with
* tau_pre toward a0 (INP - INN - vos + hyst/2 (2 DOUT/DVDD - 1)), where
* DOUT still holds the prior decision, and outside p1 toward zero. Between
* quiet_start and quiet_stop it settles toward zero in p1 too. The
* decision is the sign of OP - ON when p1 falls. DOUT then slews to its
* new level in t_rise or t_fall, and DOUTB in t_b. The levels lie
* margin x DVDD inside the rails. Between flip_start and flip_stop DOUT
* heads for the other level.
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
.model sample sw vt={vdd/2} vh=0 ron=10 roff=1e15

BT T VSS V = (v(q,vss) > 0.5*v(dvdd,vss)) != (time > {flip_start} && time < {flip_stop}) ? (1 - {margin})*v(dvdd,vss) : {margin}*v(dvdd,vss)
BTB TB VSS V = v(q,vss) > 0.5*v(dvdd,vss) ? {margin}*v(dvdd,vss) : (1 - {margin})*v(dvdd,vss)
BDOUT VSS DOUT I = 1p*(1 - 2*{margin})*v(dvdd,vss)/(v(t,vss) > v(dout,vss) ? {t_rise} : {t_fall})*tanh((v(t,vss) - v(dout,vss))/1m)
CDOUT DOUT VSS 1p
BDOUTB VSS DOUTB I = 1p*(1 - 2*{margin})*v(dvdd,vss)/{t_b}*tanh((v(tb,vss) - v(doutb,vss))/1m)
CDOUTB DOUTB VSS 1p
.ends
