* Behavioural clock generator. Where CLK leaves a rail, the phase that is
* high starts to fall clock_delay later, and the other phase starts to
* rise clock_gap after that fall has ended. Every edge is a linear ramp
* from rail to rail in clock_edge. P1D and P2D fall clock_edge after P1
* and P2 and rise with them. From clock_freeze on, CLK is taken to sit at
* clock_hold (0 or 1 of DVDD).
.subckt clockgen CLK P1 P1B P1D P1DB P2 P2B P2D P2DB DVDD VSS
BC C VSS V = time < {clock_freeze} ? v(clk,vss)/v(dvdd,vss) : {clock_hold}

* Delays, each a lossless line into its own impedance. Each edge starts
* where a delayed CLK leaves a rail, which is a time point of the line,
* so that the ramps start on time whatever steps the simulator takes. With
* the default REL and ABS the lines set no time point for the first edge
* of CLK, and the first p1 rose 0.22 ns early.
TA C VSS A VSS Z0=1k TD={clock_delay} REL=0.01 ABS=0.01
RA A VSS 1k
TAD C VSS AD VSS Z0=1k TD={clock_delay + clock_edge} REL=0.01 ABS=0.01
RAD AD VSS 1k
TB C VSS B VSS Z0=1k TD={clock_delay + clock_edge + clock_gap} REL=0.01 ABS=0.01
RB B VSS 1k

* levels that each output heads for
BT1 T1 VSS V = v(b,vss) > 1m && v(a,vss) > 0.999 ? 1 : 0
BT2 T2 VSS V = v(a,vss) < 1m && v(b,vss) < 0.999 ? 1 : 0
BT1D T1D VSS V = v(b,vss) > 1m && v(ad,vss) > 0.999 ? 1 : 0
BT2D T2D VSS V = v(ad,vss) < 1m && v(b,vss) < 0.999 ? 1 : 0

* ramps from 0 to 1
BS1 VSS S1 I = 1p/{clock_edge}*tanh((v(t1,vss) - v(s1,vss))/1m)
CS1 S1 VSS 1p
BS2 VSS S2 I = 1p/{clock_edge}*tanh((v(t2,vss) - v(s2,vss))/1m)
CS2 S2 VSS 1p
BS1D VSS S1D I = 1p/{clock_edge}*tanh((v(t1d,vss) - v(s1d,vss))/1m)
CS1D S1D VSS 1p
BS2D VSS S2D I = 1p/{clock_edge}*tanh((v(t2d,vss) - v(s2d,vss))/1m)
CS2D S2D VSS 1p

BP1 P1 VSS V = v(s1,vss)*v(dvdd,vss)
BP1B P1B VSS V = (1 - v(s1,vss))*v(dvdd,vss)
BP1D P1D VSS V = v(s1d,vss)*v(dvdd,vss)
BP1DB P1DB VSS V = (1 - v(s1d,vss))*v(dvdd,vss)
BP2 P2 VSS V = v(s2,vss)*v(dvdd,vss)
BP2B P2B VSS V = (1 - v(s2,vss))*v(dvdd,vss)
BP2D P2D VSS V = v(s2d,vss)*v(dvdd,vss)
BP2DB P2DB VSS V = (1 - v(s2d,vss))*v(dvdd,vss)
.ends
