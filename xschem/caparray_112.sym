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
L 4 -40 -60 40 -60 {}
L 4 -40 60 40 60 {}
L 4 -40 -60 -40 60 {}
L 4 40 -60 40 60 {}
L 4 60 0 40 0 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 0 -40 0 {}
L 4 -60 40 -40 40 {}
L 4 0 80 0 60 {}
B 5 57.5 -2.5 62.5 2.5 {name=TOP dir=inout}
B 5 -62.5 -42.5 -57.5 -37.5 {name=A dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=B dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=C dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {TOP} 35 -5 0 1 0.2 0.2 {}
T {A} -35 -45 0 0 0.2 0.2 {}
T {B} -35 -5 0 0 0.2 0.2 {}
T {C} -35 35 0 0 0.2 0.2 {}
T {VSS} -10 40 0 0 0.2 0.2 {}
T {@symname} -35 -80 0 0 0.2 0.2 {}
T {@name} 45 -80 0 0 0.2 0.2 {}
