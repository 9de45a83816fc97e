v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=pmos
format="@tcleval([ara::prefix])@name @pinlist @tcleval([ara::pfet])"
template="name=M1 dummy=false"
}
V {}
S {}
E {}
L 4 5 -30 5 30 {}
L 4 5 -20 20 -20 {}
L 4 20 -30 20 -20 {}
L 4 5 20 20 20 {}
L 4 20 20 20 30 {}
L 4 -5 -15 -5 15 {}
L 4 -20 0 -15 0 {}
L 4 10 0 20 0 {}
L 4 10 -5 5 0 {}
L 4 10 5 5 0 {}
B 5 17.5 27.5 22.5 32.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 -32.5 22.5 -27.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
A 4 -10 0 5 180 360 {}
T {@name} -7.5 -35 0 1 0.2 0.2 {}
T {@role} -7.5 15 0 1 0.2 0.2 {}
