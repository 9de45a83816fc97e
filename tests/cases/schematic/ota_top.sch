v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ota.sym} 0 0 0 0 {name=x1}
C {iopin.sym} -100 -90 0 0 {name=p1 lab=INP}
C {iopin.sym} -100 -60 0 0 {name=p2 lab=INN}
C {iopin.sym} 100 -30 0 1 {name=p3 lab=OUTP}
C {iopin.sym} 100 30 0 1 {name=p4 lab=OUTN}
C {iopin.sym} -100 -30 0 0 {name=p5 lab=CMC}
C {iopin.sym} -100 0 0 0 {name=p6 lab=VBN}
C {iopin.sym} -100 30 0 0 {name=p7 lab=VBP}
C {iopin.sym} -100 60 0 0 {name=p8 lab=VCN}
C {iopin.sym} -100 90 0 0 {name=p9 lab=VCP}
C {iopin.sym} 0 -140 0 1 {name=p10 lab=VDD}
C {iopin.sym} 0 140 0 1 {name=p11 lab=VSS}
