v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IBIAS dir=in}
B 5 97.5 -92.5 102.5 -87.5 {name=VBN dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=VBP dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=VCN dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=VCP dir=out}
B 5 97.5 27.5 102.5 32.5 {name=VBNQ dir=out}
B 5 97.5 57.5 102.5 62.5 {name=CMREF dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=AVDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
L 4 -100 0 -80 0 {}
T {IBIAS} -75 -5 0 0 0.2 0.2 {}
L 4 80 -90 100 -90 {}
T {VBN} 75 -95 0 1 0.2 0.2 {}
L 4 80 -60 100 -60 {}
T {VBP} 75 -65 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {VCN} 75 -35 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
T {VCP} 75 -5 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {VBNQ} 75 25 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {CMREF} 75 55 0 1 0.2 0.2 {}
L 4 0 -140 0 -120 {}
T {AVDD} -12 -115 0 0 0.2 0.2 {}
L 4 0 120 0 140 {}
T {VSS} -10 100 0 0 0.2 0.2 {}
T {@symname} -80 -140 0 0 0.2 0.2 {}
T {@name} 85 -140 0 0 0.2 0.2 {}
