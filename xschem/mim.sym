v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=capacitor
format="@tcleval([ara::prefix])@name @pinlist @tcleval([ara::mim])"
template="name=C1"
}
V {}
S {}
E {}
L 4 0 -30 0 -5 {}
L 4 0 5 0 30 {}
L 4 -15 -5 15 -5 {}
L 4 -15 5 15 5 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=top dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=bottom dir=inout}
T {@name} 20 -25 0 0 0.2 0.2 {}
T {@role} 20 10 0 0 0.2 0.2 {}
