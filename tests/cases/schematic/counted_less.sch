v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {nfet.sym} 0 0 0 0 {name=M1 role=switch_n table=integrator1 count="clock_load p1_switch_n less 2"}
C {iopin.sym} 20 -30 0 0 {name=p1 lab=D}
C {iopin.sym} -20 0 0 1 {name=p2 lab=G}
C {iopin.sym} 20 30 0 0 {name=p3 lab=S}
C {iopin.sym} 20 0 0 0 {name=p4 lab=B}
