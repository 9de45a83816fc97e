* The behavioural clock generator with every output held at its p2 level,
* as if CLK never reached it.
.subckt clockgen CLK P1 P1B P1D P1DB P2 P2B P2D P2DB DVDD VSS
.param p1_on={period/2 + clk_out + gap_p2p1}
.param p1_off={period + clk_out}
.param p2_on={clk_out + gap_p1p2}
.param p2_off={period/2 + clk_out}

VP1 P1 VSS 0
VP1B P1B VSS {vdd}
VP1D P1D VSS 0
VP1DB P1DB VSS {vdd}
VP2 P2 VSS {vdd}
VP2B P2B VSS 0
VP2D P2D VSS {vdd}
VP2DB P2DB VSS 0

* DVDD load
SCHARGE DVDD Q P1 VSS charge
SEMPTY Q VSS P2 VSS charge
CQ Q VSS {cdvdd}
.model charge sw vt={vdd/2} vh=0 ron=1k roff=1e15
.ends
