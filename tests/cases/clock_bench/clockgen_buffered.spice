* The behavioural clock generator with P1DB a copy of P1D instead of its
* complement.
.subckt clockgen CLK P1 P1B P1D P1DB P2 P2B P2D P2DB DVDD VSS
.param p1_on={period/2 + clk_out + gap_p2p1}
.param p1_off={period + clk_out}
.param p2_on={clk_out + gap_p1p2}
.param p2_off={period/2 + clk_out}

* A pulse turns on at its on time less 0.1 of its ramp and turns off at
* its off time less 0.9 of its ramp. A ramp is 1.25 of its 10-90 % edge.
VP1 P1 VSS pulse(0 {vdd} {p1_on + skew_p1 - 0.125*rise_p1} {1.25*rise_p1} {1.25*fall_p1}
+ {p1_off - p1_on - 1.125*fall_p1 - 1.125*rise_p1} {period})
VP1B P1B VSS pulse({vdd} 0 {p1_on + skew_p1b - 0.125*fall_p1b} {1.25*fall_p1b} {1.25*rise_p1b}
+ {p1_off - p1_on - 1.125*rise_p1b - 1.125*fall_p1b} {period})
VP1D P1D VSS pulse(0 {vdd} {p1_on + lag1 + skew_p1d - 0.125*rise_p1d} {1.25*rise_p1d} {1.25*fall_p1d}
+ {p1_off - p1_on - 1.125*fall_p1d - 1.125*rise_p1d} {period})
VP1DB P1DB VSS pulse(0 {vdd} {p1_on + lag1 + skew_p1db - 0.125*fall_p1db} {1.25*fall_p1db} {1.25*rise_p1db}
+ {p1_off - p1_on - 1.125*rise_p1db - 1.125*fall_p1db} {period})
VP2 P2 VSS pulse(0 {vdd} {p2_on + skew_p2 - 0.125*rise_p2} {1.25*rise_p2} {1.25*fall_p2}
+ {p2_off - p2_on - 1.125*fall_p2 - 1.125*rise_p2} {period})
VP2B P2B VSS pulse({vdd} 0 {p2_on + skew_p2b - 0.125*fall_p2b} {1.25*fall_p2b} {1.25*rise_p2b}
+ {p2_off - p2_on - 1.125*rise_p2b - 1.125*fall_p2b} {period})
VP2D P2D VSS pulse(0 {vdd} {p2_on + lag2 + skew_p2d - 0.125*rise_p2d} {1.25*rise_p2d} {1.25*fall_p2d}
+ {p2_off - p2_on - 1.125*fall_p2d - 1.125*rise_p2d} {period})
VP2DB P2DB VSS pulse({vdd} 0 {p2_on + lag2 + skew_p2db - 0.125*fall_p2db} {1.25*fall_p2db} {1.25*rise_p2db}
+ {p2_off - p2_on - 1.125*rise_p2db - 1.125*fall_p2db} {period})

* DVDD load
SCHARGE DVDD Q P1 VSS charge
SEMPTY Q VSS P2 VSS charge
CQ Q VSS {cdvdd}
.model charge sw vt={vdd/2} vh=0 ron=1k roff=1e15
.ends
