v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {nfet.sym} 0 0 0 0 {name=M1 role=tail table=ota apart=yes}
C {iopin.sym} 20 -30 0 0 {name=p1 lab=D}
C {iopin.sym} -20 0 0 1 {name=p2 lab=G}
C {iopin.sym} 20 30 0 0 {name=p3 lab=S}
C {iopin.sym} 20 0 0 0 {name=p4 lab=B}
C {pfet.sym} 200 0 0 0 {name=M2 role=psource table=ota}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=D}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=S}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=B}
