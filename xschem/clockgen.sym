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
B 5 -102.5 -2.5 -97.5 2.5 {name=CLK dir=in}
B 5 97.5 -107.5 102.5 -102.5 {name=P1 dir=out}
B 5 97.5 -77.5 102.5 -72.5 {name=P1B dir=out}
B 5 97.5 -47.5 102.5 -42.5 {name=P1D dir=out}
B 5 97.5 -17.5 102.5 -12.5 {name=P1DB dir=out}
B 5 97.5 12.5 102.5 17.5 {name=P2 dir=out}
B 5 97.5 42.5 102.5 47.5 {name=P2B dir=out}
B 5 97.5 72.5 102.5 77.5 {name=P2D dir=out}
B 5 97.5 102.5 102.5 107.5 {name=P2DB dir=out}
B 5 -2.5 -152.5 2.5 -147.5 {name=DVDD dir=inout}
B 5 -2.5 147.5 2.5 152.5 {name=VSS dir=inout}
L 4 -100 0 -80 0 {}
T {CLK} -75 -5 0 0 0.2 0.2 {}
L 4 80 -105 100 -105 {}
T {P1} 75 -110 0 1 0.2 0.2 {}
L 4 80 -75 100 -75 {}
T {P1B} 75 -80 0 1 0.2 0.2 {}
L 4 80 -45 100 -45 {}
T {P1D} 75 -50 0 1 0.2 0.2 {}
L 4 80 -15 100 -15 {}
T {P1DB} 75 -20 0 1 0.2 0.2 {}
L 4 80 15 100 15 {}
T {P2} 75 10 0 1 0.2 0.2 {}
L 4 80 45 100 45 {}
T {P2B} 75 40 0 1 0.2 0.2 {}
L 4 80 75 100 75 {}
T {P2D} 75 70 0 1 0.2 0.2 {}
L 4 80 105 100 105 {}
T {P2DB} 75 100 0 1 0.2 0.2 {}
L 4 0 -150 0 -130 {}
T {DVDD} -10 -125 0 0 0.2 0.2 {}
L 4 0 130 0 150 {}
T {VSS} -10 110 0 0 0.2 0.2 {}
T {@symname} -80 -150 0 0 0.2 0.2 {}
T {@name} 85 -150 0 0 0.2 0.2 {}
