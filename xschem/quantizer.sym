v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 -80 130 80 130 {}
L 4 -80 -130 -80 130 {}
L 4 80 -130 80 130 {}
B 5 -102.5 -107.5 -97.5 -102.5 {name=INP dir=in}
B 5 -102.5 -77.5 -97.5 -72.5 {name=INN dir=in}
B 5 -102.5 -47.5 -97.5 -42.5 {name=VCM dir=in}
B 5 -102.5 -17.5 -97.5 -12.5 {name=P1 dir=in}
B 5 -102.5 12.5 -97.5 17.5 {name=P1B dir=in}
B 5 -102.5 42.5 -97.5 47.5 {name=P2 dir=in}
B 5 -102.5 72.5 -97.5 77.5 {name=P2B dir=in}
B 5 -102.5 102.5 -97.5 107.5 {name=VBNQ dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=DOUT dir=out}
B 5 97.5 27.5 102.5 32.5 {name=DOUTB dir=out}
B 5 -32.5 -152.5 -27.5 -147.5 {name=AVDD dir=inout}
B 5 27.5 -152.5 32.5 -147.5 {name=DVDD dir=inout}
B 5 -2.5 147.5 2.5 152.5 {name=VSS dir=inout}
L 4 -100 -105 -80 -105 {}
T {INP} -75 -110 0 0 0.2 0.2 {}
L 4 -100 -75 -80 -75 {}
T {INN} -75 -80 0 0 0.2 0.2 {}
L 4 -100 -45 -80 -45 {}
T {VCM} -75 -50 0 0 0.2 0.2 {}
L 4 -100 -15 -80 -15 {}
T {P1} -75 -20 0 0 0.2 0.2 {}
L 4 -100 15 -80 15 {}
T {P1B} -75 10 0 0 0.2 0.2 {}
L 4 -100 45 -80 45 {}
T {P2} -75 40 0 0 0.2 0.2 {}
L 4 -100 75 -80 75 {}
T {P2B} -75 70 0 0 0.2 0.2 {}
L 4 -100 105 -80 105 {}
T {VBNQ} -75 100 0 0 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {DOUT} 75 -35 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {DOUTB} 75 25 0 1 0.2 0.2 {}
L 4 -30 -150 -30 -130 {}
T {AVDD} -40 -125 0 0 0.2 0.2 {}
L 4 30 -150 30 -130 {}
T {DVDD} 20 -125 0 0 0.2 0.2 {}
L 4 0 130 0 150 {}
T {VSS} -10 110 0 0 0.2 0.2 {}
T {@symname} -80 -150 0 0 0.2 0.2 {}
T {@name} 85 -150 0 0 0.2 0.2 {}
