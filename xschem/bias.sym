v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -105 80 -105 {}
L 4 -80 105 80 105 {}
L 4 -80 -105 -80 105 {}
L 4 80 -105 80 105 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IBIAS dir=in}
L 4 -100 0 -80 0 {}
T {IBIAS} -75 -5 0 0 0.2 0.2 {}
B 5 97.5 -77.5 102.5 -72.5 {name=VBN dir=out}
L 4 80 -75 100 -75 {}
T {VBN} 75 -80 0 1 0.2 0.2 {}
B 5 97.5 -47.5 102.5 -42.5 {name=VBP dir=out}
L 4 80 -45 100 -45 {}
T {VBP} 75 -50 0 1 0.2 0.2 {}
B 5 97.5 -17.5 102.5 -12.5 {name=VCN dir=out}
L 4 80 -15 100 -15 {}
T {VCN} 75 -20 0 1 0.2 0.2 {}
B 5 97.5 12.5 102.5 17.5 {name=VCP dir=out}
L 4 80 15 100 15 {}
T {VCP} 75 10 0 1 0.2 0.2 {}
B 5 97.5 42.5 102.5 47.5 {name=VBNQ dir=out}
L 4 80 45 100 45 {}
T {VBNQ} 75 40 0 1 0.2 0.2 {}
B 5 97.5 72.5 102.5 77.5 {name=CMREF dir=out}
L 4 80 75 100 75 {}
T {CMREF} 75 70 0 1 0.2 0.2 {}
B 5 -2.5 -127.5 2.5 -122.5 {name=AVDD dir=inout}
L 4 0 -125 0 -105 {}
T {AVDD} -10 -100 0 0 0.2 0.2 {}
B 5 -2.5 122.5 2.5 127.5 {name=VSS dir=inout}
L 4 0 105 0 125 {}
T {VSS} -10 85 0 0 0.2 0.2 {}
T {@symname} -80 -125 0 0 0.2 0.2 {}
T {@name} 85 -125 0 0 0.2 0.2 {}
