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
B 5 -102.5 -92.5 -97.5 -87.5 {name=INP dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=INN dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=OUTP dir=out}
B 5 97.5 27.5 102.5 32.5 {name=OUTN dir=out}
B 5 -102.5 -32.5 -97.5 -27.5 {name=CMC dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBN dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=VBP dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=VCN dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=VCP dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
L 4 -100 -90 -80 -90 {}
T {INP} -75 -95 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
T {INN} -75 -65 0 0 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {OUTP} 75 -35 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {OUTN} 75 25 0 1 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {CMC} -75 -35 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {VBN} -75 -5 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {VBP} -75 25 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {VCN} -75 55 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
T {VCP} -75 85 0 0 0.2 0.2 {}
L 4 0 -140 0 -120 {}
T {VDD} -10 -115 0 0 0.2 0.2 {}
L 4 0 120 0 140 {}
T {VSS} -10 100 0 0 0.2 0.2 {}
T {@symname} -80 -140 0 0 0.2 0.2 {}
T {@name} 85 -140 0 0 0.2 0.2 {}
