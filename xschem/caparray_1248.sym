v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -40 -80 40 -80 {}
L 4 -40 80 40 80 {}
L 4 -40 -80 -40 80 {}
L 4 40 -80 40 80 {}
L 4 60 0 40 0 {}
L 4 -60 -60 -40 -60 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 -60 60 -40 60 {}
L 4 0 100 0 80 {}
B 5 57.5 -2.5 62.5 2.5 {name=TOP dir=inout}
B 5 -62.5 -62.5 -57.5 -57.5 {name=A dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=B dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=C dir=inout}
B 5 -62.5 57.5 -57.5 62.5 {name=D dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {TOP} 35 -5 0 1 0.2 0.2 {}
T {A} -35 -65 0 0 0.2 0.2 {}
T {B} -35 -25 0 0 0.2 0.2 {}
T {C} -35 15 0 0 0.2 0.2 {}
T {D} -35 55 0 0 0.2 0.2 {}
T {VSS} -10 60 0 0 0.2 0.2 {}
T {@symname} -35 -100 0 0 0.2 0.2 {}
T {@name} 45 -100 0 0 0.2 0.2 {}
