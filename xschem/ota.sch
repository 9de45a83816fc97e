v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded cascode OTA. Sizes come from the ota dictionary of the kit's sizing table by role.} -400 -520 0 0 0.4 0.4 {}
T {Dummies: one finger each, at the row ends and between the input pair's drains} 1200 -520 0 0 0.4 0.4 {}
C {pfet.sym} 0 -360 0 0 {name=M3 role=psource}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=F1}
C {lab_pin.sym} -20 -360 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -390 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -360 0 1 {name=l4 lab=VDD}
C {pfet.sym} 300 -360 0 0 {name=M4 role=psource}
C {lab_pin.sym} 320 -330 0 1 {name=l5 lab=F2}
C {lab_pin.sym} 280 -360 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 320 -390 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -360 0 1 {name=l8 lab=VDD}
C {pfet.sym} 0 -200 0 0 {name=M9 role=pcasc}
C {lab_pin.sym} 20 -170 0 1 {name=l9 lab=OUTN}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=VCP}
C {lab_pin.sym} 20 -230 0 1 {name=l11 lab=F1}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=VDD}
C {pfet.sym} 300 -200 0 0 {name=M10 role=pcasc}
C {lab_pin.sym} 320 -170 0 1 {name=l13 lab=OUTP}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=VCP}
C {lab_pin.sym} 320 -230 0 1 {name=l15 lab=F2}
C {lab_pin.sym} 320 -200 0 1 {name=l16 lab=VDD}
C {nfet.sym} 0 200 0 0 {name=M7 role=ncasc}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=OUTN}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=VCN}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=N5}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
C {nfet.sym} 300 200 0 0 {name=M8 role=ncasc}
C {lab_pin.sym} 320 170 0 1 {name=l21 lab=OUTP}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=VCN}
C {lab_pin.sym} 320 230 0 1 {name=l23 lab=N6}
C {lab_pin.sym} 320 200 0 1 {name=l24 lab=VSS}
C {nfet.sym} 0 360 0 0 {name=M5 role=nsink}
C {lab_pin.sym} 20 330 0 1 {name=l25 lab=N5}
C {lab_pin.sym} -20 360 0 0 {name=l26 lab=CMC}
C {lab_pin.sym} 20 390 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 360 0 1 {name=l28 lab=VSS}
C {nfet.sym} 300 360 0 0 {name=M6 role=nsink}
C {lab_pin.sym} 320 330 0 1 {name=l29 lab=N6}
C {lab_pin.sym} 280 360 0 0 {name=l30 lab=CMC}
C {lab_pin.sym} 320 390 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 320 360 0 1 {name=l32 lab=VSS}
C {nfet.sym} 600 -40 0 0 {name=M1 role=input}
C {lab_pin.sym} 620 -70 0 1 {name=l33 lab=F1}
C {lab_pin.sym} 580 -40 0 0 {name=l34 lab=INP}
C {lab_pin.sym} 620 -10 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 620 -40 0 1 {name=l36 lab=VSS}
C {nfet.sym} 900 -40 0 0 {name=M2 role=input}
C {lab_pin.sym} 920 -70 0 1 {name=l37 lab=F2}
C {lab_pin.sym} 880 -40 0 0 {name=l38 lab=INN}
C {lab_pin.sym} 920 -10 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 920 -40 0 1 {name=l40 lab=VSS}
C {nfet.sym} 750 120 0 0 {name=M0 role=tail}
C {lab_pin.sym} 770 90 0 1 {name=l41 lab=TAIL}
C {lab_pin.sym} 730 120 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 770 150 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 770 120 0 1 {name=l44 lab=VSS}
C {pfet.sym} 1200 -400 0 0 {name=DP1 role=pcasc dummy=true}
C {lab_pin.sym} 1220 -370 0 1 {name=l45 lab=OUTN}
C {lab_pin.sym} 1180 -400 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 1220 -430 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1220 -400 0 1 {name=l48 lab=VDD}
C {pfet.sym} 1400 -400 0 0 {name=DP2 role=pcasc dummy=true}
C {lab_pin.sym} 1420 -370 0 1 {name=l49 lab=OUTN}
C {lab_pin.sym} 1380 -400 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1420 -430 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1420 -400 0 1 {name=l52 lab=VDD}
C {nfet.sym} 1200 -240 0 0 {name=DN1 role=ncasc dummy=true}
C {lab_pin.sym} 1220 -270 0 1 {name=l53 lab=OUTN}
C {lab_pin.sym} 1180 -240 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1220 -210 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 -240 0 1 {name=l56 lab=VSS}
C {nfet.sym} 1400 -240 0 0 {name=DN2 role=ncasc dummy=true}
C {lab_pin.sym} 1420 -270 0 1 {name=l57 lab=OUTN}
C {lab_pin.sym} 1380 -240 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1420 -210 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1420 -240 0 1 {name=l60 lab=VSS}
C {nfet.sym} 1200 -80 0 0 {name=DA1 role=input dummy=true}
C {lab_pin.sym} 1220 -110 0 1 {name=l61 lab=TAIL}
C {lab_pin.sym} 1180 -80 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1220 -50 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 -80 0 1 {name=l64 lab=VSS}
C {nfet.sym} 1400 -80 0 0 {name=DA2 role=input dummy=true}
C {lab_pin.sym} 1420 -110 0 1 {name=l65 lab=TAIL}
C {lab_pin.sym} 1380 -80 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1420 -50 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1420 -80 0 1 {name=l68 lab=VSS}
C {nfet.sym} 1600 -80 0 0 {name=DA3 role=input dummy=true}
C {lab_pin.sym} 1620 -110 0 1 {name=l69 lab=TAIL}
C {lab_pin.sym} 1580 -80 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1620 -50 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 -80 0 1 {name=l72 lab=VSS}
C {nfet.sym} 1800 -80 0 0 {name=DA4 role=input dummy=true}
C {lab_pin.sym} 1820 -110 0 1 {name=l73 lab=TAIL}
C {lab_pin.sym} 1780 -80 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1820 -50 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1820 -80 0 1 {name=l76 lab=VSS}
C {nfet.sym} 1200 80 0 0 {name=DI1 role=input dummy=true}
C {lab_pin.sym} 1220 50 0 1 {name=l85 lab=F1}
C {lab_pin.sym} 1180 80 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1220 110 0 1 {name=l87 lab=F2}
C {lab_pin.sym} 1220 80 0 1 {name=l88 lab=VSS}
C {nfet.sym} 1400 80 0 0 {name=DI2 role=input dummy=true}
C {lab_pin.sym} 1420 50 0 1 {name=l89 lab=F1}
C {lab_pin.sym} 1380 80 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1420 110 0 1 {name=l91 lab=F2}
C {lab_pin.sym} 1420 80 0 1 {name=l92 lab=VSS}
C {nfet.sym} 1600 80 0 0 {name=DI3 role=input dummy=true}
C {lab_pin.sym} 1620 50 0 1 {name=l93 lab=F1}
C {lab_pin.sym} 1580 80 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1620 110 0 1 {name=l95 lab=F2}
C {lab_pin.sym} 1620 80 0 1 {name=l96 lab=VSS}
C {nfet.sym} 1800 80 0 0 {name=DI4 role=input dummy=true}
C {lab_pin.sym} 1820 50 0 1 {name=l97 lab=F1}
C {lab_pin.sym} 1780 80 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1820 110 0 1 {name=l99 lab=F2}
C {lab_pin.sym} 1820 80 0 1 {name=l100 lab=VSS}
C {nfet.sym} 1200 240 0 0 {name=DT1 role=tail dummy=true}
C {lab_pin.sym} 1220 210 0 1 {name=l77 lab=TAIL}
C {lab_pin.sym} 1180 240 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1220 270 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 240 0 1 {name=l80 lab=VSS}
C {nfet.sym} 1400 240 0 0 {name=DT2 role=tail dummy=true}
C {lab_pin.sym} 1420 210 0 1 {name=l81 lab=TAIL}
C {lab_pin.sym} 1380 240 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1420 270 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1420 240 0 1 {name=l84 lab=VSS}
C {ipin.sym} -300 -360 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -320 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -280 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 -240 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -300 -200 0 0 {name=p5 lab=CMC}
C {ipin.sym} -300 -160 0 0 {name=p6 lab=VBN}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=VBP}
C {ipin.sym} -300 -80 0 0 {name=p8 lab=VCN}
C {ipin.sym} -300 -40 0 0 {name=p9 lab=VCP}
C {iopin.sym} -300 0 0 0 {name=p10 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p11 lab=VSS}
