v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Quantizer with the preamp offset stored on C1 and C2 in p2. Sizes come from the quantizer dictionary of the sizing table by role.} -400 -640 0 0 0.4 0.4 {}
T {Input and VCM switches} 0 -540 0 0 0.3 0.3 {}
C {nfet.sym} 0 -440 0 0 {name=S1N role=switch_n}
C {lab_pin.sym} 20 -470 0 1 {name=l1 lab=A1}
C {lab_pin.sym} -20 -440 0 0 {name=l2 lab=P1}
C {lab_pin.sym} 20 -410 0 1 {name=l3 lab=INP}
C {lab_pin.sym} 20 -440 0 1 {name=l4 lab=VSS}
C {nfet.sym} 200 -440 0 0 {name=S2N role=switch_n}
C {lab_pin.sym} 220 -470 0 1 {name=l5 lab=A2}
C {lab_pin.sym} 180 -440 0 0 {name=l6 lab=P1}
C {lab_pin.sym} 220 -410 0 1 {name=l7 lab=INN}
C {lab_pin.sym} 220 -440 0 1 {name=l8 lab=VSS}
C {nfet.sym} 400 -440 0 0 {name=S3N role=switch_n}
C {lab_pin.sym} 420 -470 0 1 {name=l9 lab=A1}
C {lab_pin.sym} 380 -440 0 0 {name=l10 lab=P2}
C {lab_pin.sym} 420 -410 0 1 {name=l11 lab=VCM}
C {lab_pin.sym} 420 -440 0 1 {name=l12 lab=VSS}
C {nfet.sym} 600 -440 0 0 {name=S4N role=switch_n}
C {lab_pin.sym} 620 -470 0 1 {name=l13 lab=A2}
C {lab_pin.sym} 580 -440 0 0 {name=l14 lab=P2}
C {lab_pin.sym} 620 -410 0 1 {name=l15 lab=VCM}
C {lab_pin.sym} 620 -440 0 1 {name=l16 lab=VSS}
C {pfet.sym} 0 -300 0 0 {name=S1P role=switch_p}
C {lab_pin.sym} 20 -270 0 1 {name=l17 lab=A1}
C {lab_pin.sym} -20 -300 0 0 {name=l18 lab=P1B}
C {lab_pin.sym} 20 -330 0 1 {name=l19 lab=INP}
C {lab_pin.sym} 20 -300 0 1 {name=l20 lab=AVDD}
C {pfet.sym} 200 -300 0 0 {name=S2P role=switch_p}
C {lab_pin.sym} 220 -270 0 1 {name=l21 lab=A2}
C {lab_pin.sym} 180 -300 0 0 {name=l22 lab=P1B}
C {lab_pin.sym} 220 -330 0 1 {name=l23 lab=INN}
C {lab_pin.sym} 220 -300 0 1 {name=l24 lab=AVDD}
C {pfet.sym} 400 -300 0 0 {name=S3P role=switch_p}
C {lab_pin.sym} 420 -270 0 1 {name=l25 lab=A1}
C {lab_pin.sym} 380 -300 0 0 {name=l26 lab=P2B}
C {lab_pin.sym} 420 -330 0 1 {name=l27 lab=VCM}
C {lab_pin.sym} 420 -300 0 1 {name=l28 lab=AVDD}
C {pfet.sym} 600 -300 0 0 {name=S4P role=switch_p}
C {lab_pin.sym} 620 -270 0 1 {name=l29 lab=A2}
C {lab_pin.sym} 580 -300 0 0 {name=l30 lab=P2B}
C {lab_pin.sym} 620 -330 0 1 {name=l31 lab=VCM}
C {lab_pin.sym} 620 -300 0 1 {name=l32 lab=AVDD}
T {Input capacitors and preamp; each input device is closed gate to drain in p2} 0 -180 0 0 0.3 0.3 {}
C {mim.sym} 20 -80 0 0 {name=C1 role=cap_unit}
C {lab_pin.sym} 20 -110 0 1 {name=l33 lab=G1}
C {lab_pin.sym} 20 -50 0 1 {name=l34 lab=A1}
C {mim.sym} 220 -80 0 0 {name=C2 role=cap_unit}
C {lab_pin.sym} 220 -110 0 1 {name=l35 lab=G2}
C {lab_pin.sym} 220 -50 0 1 {name=l36 lab=A2}
C {nfet.sym} 400 -80 0 0 {name=M1 role=input}
C {lab_pin.sym} 420 -110 0 1 {name=l37 lab=ON}
C {lab_pin.sym} 380 -80 0 0 {name=l38 lab=G1}
C {lab_pin.sym} 420 -50 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 420 -80 0 1 {name=l40 lab=VSS}
C {nfet.sym} 600 -80 0 0 {name=M2 role=input}
C {lab_pin.sym} 620 -110 0 1 {name=l41 lab=OP}
C {lab_pin.sym} 580 -80 0 0 {name=l42 lab=G2}
C {lab_pin.sym} 620 -50 0 1 {name=l43 lab=TAIL}
C {lab_pin.sym} 620 -80 0 1 {name=l44 lab=VSS}
C {nfet.sym} 800 -80 0 0 {name=F1 role=feedback}
C {lab_pin.sym} 820 -110 0 1 {name=l45 lab=G1}
C {lab_pin.sym} 780 -80 0 0 {name=l46 lab=P2}
C {lab_pin.sym} 820 -50 0 1 {name=l47 lab=ON}
C {lab_pin.sym} 820 -80 0 1 {name=l48 lab=VSS}
C {nfet.sym} 1000 -80 0 0 {name=F2 role=feedback}
C {lab_pin.sym} 1020 -110 0 1 {name=l49 lab=G2}
C {lab_pin.sym} 980 -80 0 0 {name=l50 lab=P2}
C {lab_pin.sym} 1020 -50 0 1 {name=l51 lab=OP}
C {lab_pin.sym} 1020 -80 0 1 {name=l52 lab=VSS}
C {nfet.sym} 1200 -80 0 0 {name=MT role=tail}
C {lab_pin.sym} 1220 -110 0 1 {name=l53 lab=TAIL}
C {lab_pin.sym} 1180 -80 0 0 {name=l54 lab=VBNQ}
C {lab_pin.sym} 1220 -50 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 -80 0 1 {name=l56 lab=VSS}
T {Diode and cross-coupled loads} 0 40 0 0 0.3 0.3 {}
C {pfet.sym} 0 140 0 0 {name=MD1 role=diode}
C {lab_pin.sym} 20 170 0 1 {name=l57 lab=ON}
C {lab_pin.sym} -20 140 0 0 {name=l58 lab=ON}
C {lab_pin.sym} 20 110 0 1 {name=l59 lab=AVDD}
C {lab_pin.sym} 20 140 0 1 {name=l60 lab=AVDD}
C {pfet.sym} 200 140 0 0 {name=MD2 role=diode}
C {lab_pin.sym} 220 170 0 1 {name=l61 lab=OP}
C {lab_pin.sym} 180 140 0 0 {name=l62 lab=OP}
C {lab_pin.sym} 220 110 0 1 {name=l63 lab=AVDD}
C {lab_pin.sym} 220 140 0 1 {name=l64 lab=AVDD}
C {pfet.sym} 400 140 0 0 {name=MC1 role=cross}
C {lab_pin.sym} 420 170 0 1 {name=l65 lab=ON}
C {lab_pin.sym} 380 140 0 0 {name=l66 lab=OP}
C {lab_pin.sym} 420 110 0 1 {name=l67 lab=AVDD}
C {lab_pin.sym} 420 140 0 1 {name=l68 lab=AVDD}
C {pfet.sym} 600 140 0 0 {name=MC2 role=cross}
C {lab_pin.sym} 620 170 0 1 {name=l69 lab=OP}
C {lab_pin.sym} 580 140 0 0 {name=l70 lab=ON}
C {lab_pin.sym} 620 110 0 1 {name=l71 lab=AVDD}
C {lab_pin.sym} 620 140 0 1 {name=l72 lab=AVDD}
T {Dynamic latch: precharged in p1, decides when p1 falls} 0 260 0 0 0.3 0.3 {}
C {nfet.sym} 0 360 0 0 {name=LT role=latch_tail}
C {lab_pin.sym} 20 330 0 1 {name=l73 lab=LT}
C {lab_pin.sym} -20 360 0 0 {name=l74 lab=P1B}
C {lab_pin.sym} 20 390 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 360 0 1 {name=l76 lab=VSS}
C {nfet.sym} 200 360 0 0 {name=LI1 role=latch_in}
C {lab_pin.sym} 220 330 0 1 {name=l77 lab=X1}
C {lab_pin.sym} 180 360 0 0 {name=l78 lab=OP}
C {lab_pin.sym} 220 390 0 1 {name=l79 lab=LT}
C {lab_pin.sym} 220 360 0 1 {name=l80 lab=VSS}
C {nfet.sym} 400 360 0 0 {name=LI2 role=latch_in}
C {lab_pin.sym} 420 330 0 1 {name=l81 lab=X2}
C {lab_pin.sym} 380 360 0 0 {name=l82 lab=ON}
C {lab_pin.sym} 420 390 0 1 {name=l83 lab=LT}
C {lab_pin.sym} 420 360 0 1 {name=l84 lab=VSS}
C {nfet.sym} 600 360 0 0 {name=LN1 role=latch_n}
C {lab_pin.sym} 620 330 0 1 {name=l85 lab=LA}
C {lab_pin.sym} 580 360 0 0 {name=l86 lab=LB}
C {lab_pin.sym} 620 390 0 1 {name=l87 lab=X1}
C {lab_pin.sym} 620 360 0 1 {name=l88 lab=VSS}
C {nfet.sym} 800 360 0 0 {name=LN2 role=latch_n}
C {lab_pin.sym} 820 330 0 1 {name=l89 lab=LB}
C {lab_pin.sym} 780 360 0 0 {name=l90 lab=LA}
C {lab_pin.sym} 820 390 0 1 {name=l91 lab=X2}
C {lab_pin.sym} 820 360 0 1 {name=l92 lab=VSS}
C {pfet.sym} 1000 360 0 0 {name=LP1 role=latch_p}
C {lab_pin.sym} 1020 390 0 1 {name=l93 lab=LA}
C {lab_pin.sym} 980 360 0 0 {name=l94 lab=LB}
C {lab_pin.sym} 1020 330 0 1 {name=l95 lab=DVDD}
C {lab_pin.sym} 1020 360 0 1 {name=l96 lab=DVDD}
C {pfet.sym} 1200 360 0 0 {name=LP2 role=latch_p}
C {lab_pin.sym} 1220 390 0 1 {name=l97 lab=LB}
C {lab_pin.sym} 1180 360 0 0 {name=l98 lab=LA}
C {lab_pin.sym} 1220 330 0 1 {name=l99 lab=DVDD}
C {lab_pin.sym} 1220 360 0 1 {name=l100 lab=DVDD}
C {pfet.sym} 0 500 0 0 {name=LR1 role=precharge}
C {lab_pin.sym} 20 530 0 1 {name=l101 lab=LA}
C {lab_pin.sym} -20 500 0 0 {name=l102 lab=P1B}
C {lab_pin.sym} 20 470 0 1 {name=l103 lab=DVDD}
C {lab_pin.sym} 20 500 0 1 {name=l104 lab=DVDD}
C {pfet.sym} 200 500 0 0 {name=LR2 role=precharge}
C {lab_pin.sym} 220 530 0 1 {name=l105 lab=LB}
C {lab_pin.sym} 180 500 0 0 {name=l106 lab=P1B}
C {lab_pin.sym} 220 470 0 1 {name=l107 lab=DVDD}
C {lab_pin.sym} 220 500 0 1 {name=l108 lab=DVDD}
C {pfet.sym} 400 500 0 0 {name=LR3 role=precharge}
C {lab_pin.sym} 420 530 0 1 {name=l109 lab=X1}
C {lab_pin.sym} 380 500 0 0 {name=l110 lab=P1B}
C {lab_pin.sym} 420 470 0 1 {name=l111 lab=DVDD}
C {lab_pin.sym} 420 500 0 1 {name=l112 lab=DVDD}
C {pfet.sym} 600 500 0 0 {name=LR4 role=precharge}
C {lab_pin.sym} 620 530 0 1 {name=l113 lab=X2}
C {lab_pin.sym} 580 500 0 0 {name=l114 lab=P1B}
C {lab_pin.sym} 620 470 0 1 {name=l115 lab=DVDD}
C {lab_pin.sym} 620 500 0 1 {name=l116 lab=DVDD}
T {Static latch: cross-coupled NAND pair} 0 620 0 0 0.3 0.3 {}
C {pfet.sym} 0 720 0 0 {name=A1 role=nand_p}
C {lab_pin.sym} 20 750 0 1 {name=l117 lab=DOUT}
C {lab_pin.sym} -20 720 0 0 {name=l118 lab=LA2}
C {lab_pin.sym} 20 690 0 1 {name=l119 lab=DVDD}
C {lab_pin.sym} 20 720 0 1 {name=l120 lab=DVDD}
C {pfet.sym} 200 720 0 0 {name=A2 role=nand_p}
C {lab_pin.sym} 220 750 0 1 {name=l121 lab=DOUT}
C {lab_pin.sym} 180 720 0 0 {name=l122 lab=DOUTB}
C {lab_pin.sym} 220 690 0 1 {name=l123 lab=DVDD}
C {lab_pin.sym} 220 720 0 1 {name=l124 lab=DVDD}
C {pfet.sym} 400 720 0 0 {name=B1 role=nand_p}
C {lab_pin.sym} 420 750 0 1 {name=l125 lab=DOUTB}
C {lab_pin.sym} 380 720 0 0 {name=l126 lab=LB2}
C {lab_pin.sym} 420 690 0 1 {name=l127 lab=DVDD}
C {lab_pin.sym} 420 720 0 1 {name=l128 lab=DVDD}
C {pfet.sym} 600 720 0 0 {name=B2 role=nand_p}
C {lab_pin.sym} 620 750 0 1 {name=l129 lab=DOUTB}
C {lab_pin.sym} 580 720 0 0 {name=l130 lab=DOUT}
C {lab_pin.sym} 620 690 0 1 {name=l131 lab=DVDD}
C {lab_pin.sym} 620 720 0 1 {name=l132 lab=DVDD}
C {nfet.sym} 0 860 0 0 {name=A3 role=nand_n}
C {lab_pin.sym} 20 830 0 1 {name=l133 lab=DOUT}
C {lab_pin.sym} -20 860 0 0 {name=l134 lab=LA2}
C {lab_pin.sym} 20 890 0 1 {name=l135 lab=NA}
C {lab_pin.sym} 20 860 0 1 {name=l136 lab=VSS}
C {nfet.sym} 200 860 0 0 {name=A4 role=nand_n}
C {lab_pin.sym} 220 830 0 1 {name=l137 lab=NA}
C {lab_pin.sym} 180 860 0 0 {name=l138 lab=DOUTB}
C {lab_pin.sym} 220 890 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 220 860 0 1 {name=l140 lab=VSS}
C {nfet.sym} 400 860 0 0 {name=B3 role=nand_n}
C {lab_pin.sym} 420 830 0 1 {name=l141 lab=DOUTB}
C {lab_pin.sym} 380 860 0 0 {name=l142 lab=LB2}
C {lab_pin.sym} 420 890 0 1 {name=l143 lab=NB}
C {lab_pin.sym} 420 860 0 1 {name=l144 lab=VSS}
C {nfet.sym} 600 860 0 0 {name=B4 role=nand_n}
C {lab_pin.sym} 620 830 0 1 {name=l145 lab=NB}
C {lab_pin.sym} 580 860 0 0 {name=l146 lab=DOUT}
C {lab_pin.sym} 620 890 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 620 860 0 1 {name=l148 lab=VSS}
T {Dummies: one finger each} 1600 -540 0 0 0.3 0.3 {}
C {nfet.sym} 1600 -440 0 0 {name=DI1 role=input dummy=true}
C {lab_pin.sym} 1620 -470 0 1 {name=l149 lab=ON}
C {lab_pin.sym} 1580 -440 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 1620 -410 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 1620 -440 0 1 {name=l152 lab=VSS}
C {nfet.sym} 1800 -440 0 0 {name=DI2 role=input dummy=true}
C {lab_pin.sym} 1820 -470 0 1 {name=l153 lab=OP}
C {lab_pin.sym} 1780 -440 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 1820 -410 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1820 -440 0 1 {name=l156 lab=VSS}
C {nfet.sym} 2000 -440 0 0 {name=DT1 role=tail dummy=true}
C {lab_pin.sym} 2020 -470 0 1 {name=l157 lab=TAIL}
C {lab_pin.sym} 1980 -440 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 2020 -410 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 2020 -440 0 1 {name=l160 lab=VSS}
C {nfet.sym} 2600 -440 0 0 {name=DT2 role=tail dummy=true}
C {lab_pin.sym} 2620 -470 0 1 {name=l417 lab=TAIL}
C {lab_pin.sym} 2580 -440 0 0 {name=l418 lab=VSS}
C {lab_pin.sym} 2620 -410 0 1 {name=l419 lab=VSS}
C {lab_pin.sym} 2620 -440 0 1 {name=l420 lab=VSS}
C {pfet.sym} 1600 -300 0 0 {name=DD1 role=diode dummy=true}
C {lab_pin.sym} 1620 -270 0 1 {name=l161 lab=ON}
C {lab_pin.sym} 1580 -300 0 0 {name=l162 lab=AVDD}
C {lab_pin.sym} 1620 -330 0 1 {name=l163 lab=AVDD}
C {lab_pin.sym} 1620 -300 0 1 {name=l164 lab=AVDD}
C {pfet.sym} 1800 -300 0 0 {name=DD2 role=diode dummy=true}
C {lab_pin.sym} 1820 -270 0 1 {name=l165 lab=OP}
C {lab_pin.sym} 1780 -300 0 0 {name=l166 lab=AVDD}
C {lab_pin.sym} 1820 -330 0 1 {name=l167 lab=AVDD}
C {lab_pin.sym} 1820 -300 0 1 {name=l168 lab=AVDD}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -400 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=VCM}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=P1}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=P1B}
C {ipin.sym} -400 -240 0 0 {name=p6 lab=P2}
C {ipin.sym} -400 -200 0 0 {name=p7 lab=P2B}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=VBNQ}
C {opin.sym} -400 -120 0 0 {name=p9 lab=DOUT}
C {opin.sym} -400 -80 0 0 {name=p10 lab=DOUTB}
C {iopin.sym} -400 -40 0 0 {name=p11 lab=AVDD}
C {iopin.sym} -400 0 0 0 {name=p12 lab=DVDD}
C {iopin.sym} -400 40 0 0 {name=p13 lab=VSS}
T {Buffers between the dynamic latch and the NAND latch} 800 620 0 0 0.3 0.3 {}
C {pfet.sym} 800 720 0 0 {name=I1P role=buffer_p}
C {lab_pin.sym} 820 750 0 1 {name=l301 lab=LA1}
C {lab_pin.sym} 780 720 0 0 {name=l302 lab=LA}
C {lab_pin.sym} 820 690 0 1 {name=l303 lab=DVDD}
C {lab_pin.sym} 820 720 0 1 {name=l304 lab=DVDD}
C {nfet.sym} 800 860 0 0 {name=I1N role=buffer_n}
C {lab_pin.sym} 820 830 0 1 {name=l305 lab=LA1}
C {lab_pin.sym} 780 860 0 0 {name=l306 lab=LA}
C {lab_pin.sym} 820 890 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 820 860 0 1 {name=l308 lab=VSS}
C {pfet.sym} 1000 720 0 0 {name=I2P role=buffer_p}
C {lab_pin.sym} 1020 750 0 1 {name=l309 lab=LA2}
C {lab_pin.sym} 980 720 0 0 {name=l310 lab=LA1}
C {lab_pin.sym} 1020 690 0 1 {name=l311 lab=DVDD}
C {lab_pin.sym} 1020 720 0 1 {name=l312 lab=DVDD}
C {nfet.sym} 1000 860 0 0 {name=I2N role=buffer_n}
C {lab_pin.sym} 1020 830 0 1 {name=l313 lab=LA2}
C {lab_pin.sym} 980 860 0 0 {name=l314 lab=LA1}
C {lab_pin.sym} 1020 890 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 1020 860 0 1 {name=l316 lab=VSS}
C {pfet.sym} 1200 720 0 0 {name=I3P role=buffer_p}
C {lab_pin.sym} 1220 750 0 1 {name=l317 lab=LB1}
C {lab_pin.sym} 1180 720 0 0 {name=l318 lab=LB}
C {lab_pin.sym} 1220 690 0 1 {name=l319 lab=DVDD}
C {lab_pin.sym} 1220 720 0 1 {name=l320 lab=DVDD}
C {nfet.sym} 1200 860 0 0 {name=I3N role=buffer_n}
C {lab_pin.sym} 1220 830 0 1 {name=l321 lab=LB1}
C {lab_pin.sym} 1180 860 0 0 {name=l322 lab=LB}
C {lab_pin.sym} 1220 890 0 1 {name=l323 lab=VSS}
C {lab_pin.sym} 1220 860 0 1 {name=l324 lab=VSS}
C {pfet.sym} 1400 720 0 0 {name=I4P role=buffer_p}
C {lab_pin.sym} 1420 750 0 1 {name=l325 lab=LB2}
C {lab_pin.sym} 1380 720 0 0 {name=l326 lab=LB1}
C {lab_pin.sym} 1420 690 0 1 {name=l327 lab=DVDD}
C {lab_pin.sym} 1420 720 0 1 {name=l328 lab=DVDD}
C {nfet.sym} 1400 860 0 0 {name=I4N role=buffer_n}
C {lab_pin.sym} 1420 830 0 1 {name=l329 lab=LB2}
C {lab_pin.sym} 1380 860 0 0 {name=l330 lab=LB1}
C {lab_pin.sym} 1420 890 0 1 {name=l331 lab=VSS}
C {lab_pin.sym} 1420 860 0 1 {name=l332 lab=VSS}
C {nfet.sym} 2200 -440 0 0 {name=DI3 role=input dummy=true}
C {lab_pin.sym} 2220 -470 0 1 {name=l333 lab=ON}
C {lab_pin.sym} 2180 -440 0 0 {name=l334 lab=VSS}
C {lab_pin.sym} 2220 -410 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 2220 -440 0 1 {name=l336 lab=VSS}
C {nfet.sym} 2400 -440 0 0 {name=DI4 role=input dummy=true}
C {lab_pin.sym} 2420 -470 0 1 {name=l337 lab=OP}
C {lab_pin.sym} 2380 -440 0 0 {name=l338 lab=VSS}
C {lab_pin.sym} 2420 -410 0 1 {name=l339 lab=VSS}
C {lab_pin.sym} 2420 -440 0 1 {name=l340 lab=VSS}
C {pfet.sym} 2000 -300 0 0 {name=DC1 role=cross dummy=true}
C {lab_pin.sym} 2020 -270 0 1 {name=l341 lab=ON}
C {lab_pin.sym} 1980 -300 0 0 {name=l342 lab=AVDD}
C {lab_pin.sym} 2020 -330 0 1 {name=l343 lab=AVDD}
C {lab_pin.sym} 2020 -300 0 1 {name=l344 lab=AVDD}
C {pfet.sym} 2200 -300 0 0 {name=DC2 role=cross dummy=true}
C {lab_pin.sym} 2220 -270 0 1 {name=l345 lab=OP}
C {lab_pin.sym} 2180 -300 0 0 {name=l346 lab=AVDD}
C {lab_pin.sym} 2220 -330 0 1 {name=l347 lab=AVDD}
C {lab_pin.sym} 2220 -300 0 1 {name=l348 lab=AVDD}
C {pfet.sym} 2400 -300 0 0 {name=DD3 role=diode dummy=true}
C {lab_pin.sym} 2420 -270 0 1 {name=l401 lab=ON}
C {lab_pin.sym} 2380 -300 0 0 {name=l402 lab=AVDD}
C {lab_pin.sym} 2420 -330 0 1 {name=l403 lab=AVDD}
C {lab_pin.sym} 2420 -300 0 1 {name=l404 lab=AVDD}
C {pfet.sym} 2600 -300 0 0 {name=DD4 role=diode dummy=true}
C {lab_pin.sym} 2620 -270 0 1 {name=l405 lab=OP}
C {lab_pin.sym} 2580 -300 0 0 {name=l406 lab=AVDD}
C {lab_pin.sym} 2620 -330 0 1 {name=l407 lab=AVDD}
C {lab_pin.sym} 2620 -300 0 1 {name=l408 lab=AVDD}
C {pfet.sym} 2800 -300 0 0 {name=DC3 role=cross dummy=true}
C {lab_pin.sym} 2820 -270 0 1 {name=l409 lab=ON}
C {lab_pin.sym} 2780 -300 0 0 {name=l410 lab=AVDD}
C {lab_pin.sym} 2820 -330 0 1 {name=l411 lab=AVDD}
C {lab_pin.sym} 2820 -300 0 1 {name=l412 lab=AVDD}
C {pfet.sym} 3000 -300 0 0 {name=DC4 role=cross dummy=true}
C {lab_pin.sym} 3020 -270 0 1 {name=l413 lab=OP}
C {lab_pin.sym} 2980 -300 0 0 {name=l414 lab=AVDD}
C {lab_pin.sym} 3020 -330 0 1 {name=l415 lab=AVDD}
C {lab_pin.sym} 3020 -300 0 1 {name=l416 lab=AVDD}
