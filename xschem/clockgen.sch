v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock generator: a cross-coupled NOR pair with a delay line on each side. Sizes come from the clockgen dictionary of the sizing table by role.} -400 -640 0 0 0.4 0.4 {}
T {Clock inverter and NOR pair, with the feedback input next to the output} 0 -540 0 0 0.3 0.3 {}
C {pfet.sym} 0 -440 0 0 {name=CKP role=clock_p}
C {lab_pin.sym} 20 -410 0 1 {name=l1 lab=CLKB}
C {lab_pin.sym} -20 -440 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -470 0 1 {name=l3 lab=DVDD}
C {lab_pin.sym} 20 -440 0 1 {name=l4 lab=DVDD}
C {nfet.sym} 0 -300 0 0 {name=CKN role=clock_n}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=CLKB}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=VSS}
C {pfet.sym} 200 -440 0 0 {name=R1PA role=nor_p}
C {lab_pin.sym} 220 -410 0 1 {name=l9 lab=M1}
C {lab_pin.sym} 180 -440 0 0 {name=l10 lab=CLKB}
C {lab_pin.sym} 220 -470 0 1 {name=l11 lab=DVDD}
C {lab_pin.sym} 220 -440 0 1 {name=l12 lab=DVDD}
C {pfet.sym} 400 -440 0 0 {name=R1PB role=nor_p}
C {lab_pin.sym} 420 -410 0 1 {name=l13 lab=N1}
C {lab_pin.sym} 380 -440 0 0 {name=l14 lab=F2}
C {lab_pin.sym} 420 -470 0 1 {name=l15 lab=M1}
C {lab_pin.sym} 420 -440 0 1 {name=l16 lab=DVDD}
C {nfet.sym} 200 -300 0 0 {name=R1NA role=nor_n}
C {lab_pin.sym} 220 -330 0 1 {name=l17 lab=N1}
C {lab_pin.sym} 180 -300 0 0 {name=l18 lab=CLKB}
C {lab_pin.sym} 220 -270 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 -300 0 1 {name=l20 lab=VSS}
C {nfet.sym} 400 -300 0 0 {name=R1NB role=nor_n}
C {lab_pin.sym} 420 -330 0 1 {name=l21 lab=N1}
C {lab_pin.sym} 380 -300 0 0 {name=l22 lab=F2}
C {lab_pin.sym} 420 -270 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 -300 0 1 {name=l24 lab=VSS}
C {pfet.sym} 600 -440 0 0 {name=R2PA role=nor_p}
C {lab_pin.sym} 620 -410 0 1 {name=l25 lab=M2}
C {lab_pin.sym} 580 -440 0 0 {name=l26 lab=CLK}
C {lab_pin.sym} 620 -470 0 1 {name=l27 lab=DVDD}
C {lab_pin.sym} 620 -440 0 1 {name=l28 lab=DVDD}
C {pfet.sym} 800 -440 0 0 {name=R2PB role=nor_p}
C {lab_pin.sym} 820 -410 0 1 {name=l29 lab=N2}
C {lab_pin.sym} 780 -440 0 0 {name=l30 lab=F1}
C {lab_pin.sym} 820 -470 0 1 {name=l31 lab=M2}
C {lab_pin.sym} 820 -440 0 1 {name=l32 lab=DVDD}
C {nfet.sym} 600 -300 0 0 {name=R2NA role=nor_n}
C {lab_pin.sym} 620 -330 0 1 {name=l33 lab=N2}
C {lab_pin.sym} 580 -300 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 620 -270 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 620 -300 0 1 {name=l36 lab=VSS}
C {nfet.sym} 800 -300 0 0 {name=R2NB role=nor_n}
C {lab_pin.sym} 820 -330 0 1 {name=l37 lab=N2}
C {lab_pin.sym} 780 -300 0 0 {name=l38 lab=F1}
C {lab_pin.sym} 820 -270 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 820 -300 0 1 {name=l40 lab=VSS}
T {Delay lines: each stage is slow only where its output rises} 0 -180 0 0 0.3 0.3 {}
C {pfet.sym} 0 -80 0 0 {name=DL1AP role=delay_p}
C {lab_pin.sym} 20 -50 0 1 {name=l41 lab=DL1A}
C {lab_pin.sym} -20 -80 0 0 {name=l42 lab=N1}
C {lab_pin.sym} 20 -110 0 1 {name=l43 lab=DVDD}
C {lab_pin.sym} 20 -80 0 1 {name=l44 lab=DVDD}
C {nfet.sym} 0 60 0 0 {name=DL1AN role=delay_n}
C {lab_pin.sym} 20 30 0 1 {name=l45 lab=DL1A}
C {lab_pin.sym} -20 60 0 0 {name=l46 lab=N1}
C {lab_pin.sym} 20 90 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l48 lab=VSS}
C {pfet.sym} 200 -80 0 0 {name=DL1BP role=delay_p}
C {lab_pin.sym} 220 -50 0 1 {name=l49 lab=DL1B}
C {lab_pin.sym} 180 -80 0 0 {name=l50 lab=DL1A}
C {lab_pin.sym} 220 -110 0 1 {name=l51 lab=DVDD}
C {lab_pin.sym} 220 -80 0 1 {name=l52 lab=DVDD}
C {nfet.sym} 200 60 0 0 {name=DL1BN role=delay_n}
C {lab_pin.sym} 220 30 0 1 {name=l53 lab=DL1B}
C {lab_pin.sym} 180 60 0 0 {name=l54 lab=DL1A}
C {lab_pin.sym} 220 90 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 220 60 0 1 {name=l56 lab=VSS}
C {pfet.sym} 400 -80 0 0 {name=DL1CP role=delay_p}
C {lab_pin.sym} 420 -50 0 1 {name=l57 lab=DL1C}
C {lab_pin.sym} 380 -80 0 0 {name=l58 lab=DL1B}
C {lab_pin.sym} 420 -110 0 1 {name=l59 lab=DVDD}
C {lab_pin.sym} 420 -80 0 1 {name=l60 lab=DVDD}
C {nfet.sym} 400 60 0 0 {name=DL1CN role=delay_n}
C {lab_pin.sym} 420 30 0 1 {name=l61 lab=DL1C}
C {lab_pin.sym} 380 60 0 0 {name=l62 lab=DL1B}
C {lab_pin.sym} 420 90 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 420 60 0 1 {name=l64 lab=VSS}
C {pfet.sym} 600 -80 0 0 {name=DL1DP role=delay_p}
C {lab_pin.sym} 620 -50 0 1 {name=l65 lab=DL1D}
C {lab_pin.sym} 580 -80 0 0 {name=l66 lab=DL1C}
C {lab_pin.sym} 620 -110 0 1 {name=l67 lab=DVDD}
C {lab_pin.sym} 620 -80 0 1 {name=l68 lab=DVDD}
C {nfet.sym} 600 60 0 0 {name=DL1DN role=delay_n}
C {lab_pin.sym} 620 30 0 1 {name=l69 lab=DL1D}
C {lab_pin.sym} 580 60 0 0 {name=l70 lab=DL1C}
C {lab_pin.sym} 620 90 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 620 60 0 1 {name=l72 lab=VSS}
C {pfet.sym} 1000 -80 0 0 {name=DL2AP role=delay_p}
C {lab_pin.sym} 1020 -50 0 1 {name=l73 lab=DL2A}
C {lab_pin.sym} 980 -80 0 0 {name=l74 lab=N2}
C {lab_pin.sym} 1020 -110 0 1 {name=l75 lab=DVDD}
C {lab_pin.sym} 1020 -80 0 1 {name=l76 lab=DVDD}
C {nfet.sym} 1000 60 0 0 {name=DL2AN role=delay_n}
C {lab_pin.sym} 1020 30 0 1 {name=l77 lab=DL2A}
C {lab_pin.sym} 980 60 0 0 {name=l78 lab=N2}
C {lab_pin.sym} 1020 90 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1020 60 0 1 {name=l80 lab=VSS}
C {pfet.sym} 1200 -80 0 0 {name=DL2BP role=delay_p}
C {lab_pin.sym} 1220 -50 0 1 {name=l81 lab=DL2B}
C {lab_pin.sym} 1180 -80 0 0 {name=l82 lab=DL2A}
C {lab_pin.sym} 1220 -110 0 1 {name=l83 lab=DVDD}
C {lab_pin.sym} 1220 -80 0 1 {name=l84 lab=DVDD}
C {nfet.sym} 1200 60 0 0 {name=DL2BN role=delay_n}
C {lab_pin.sym} 1220 30 0 1 {name=l85 lab=DL2B}
C {lab_pin.sym} 1180 60 0 0 {name=l86 lab=DL2A}
C {lab_pin.sym} 1220 90 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 60 0 1 {name=l88 lab=VSS}
C {pfet.sym} 1400 -80 0 0 {name=DL2CP role=delay_p}
C {lab_pin.sym} 1420 -50 0 1 {name=l89 lab=DL2C}
C {lab_pin.sym} 1380 -80 0 0 {name=l90 lab=DL2B}
C {lab_pin.sym} 1420 -110 0 1 {name=l91 lab=DVDD}
C {lab_pin.sym} 1420 -80 0 1 {name=l92 lab=DVDD}
C {nfet.sym} 1400 60 0 0 {name=DL2CN role=delay_n}
C {lab_pin.sym} 1420 30 0 1 {name=l93 lab=DL2C}
C {lab_pin.sym} 1380 60 0 0 {name=l94 lab=DL2B}
C {lab_pin.sym} 1420 90 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1420 60 0 1 {name=l96 lab=VSS}
C {pfet.sym} 1600 -80 0 0 {name=DL2DP role=delay_p}
C {lab_pin.sym} 1620 -50 0 1 {name=l97 lab=DL2D}
C {lab_pin.sym} 1580 -80 0 0 {name=l98 lab=DL2C}
C {lab_pin.sym} 1620 -110 0 1 {name=l99 lab=DVDD}
C {lab_pin.sym} 1620 -80 0 1 {name=l100 lab=DVDD}
C {nfet.sym} 1600 60 0 0 {name=DL2DN role=delay_n}
C {lab_pin.sym} 1620 30 0 1 {name=l101 lab=DL2D}
C {lab_pin.sym} 1580 60 0 0 {name=l102 lab=DL2C}
C {lab_pin.sym} 1620 90 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1620 60 0 1 {name=l104 lab=VSS}
T {Phase buffers from the second stage} 0 180 0 0 0.3 0.3 {}
C {pfet.sym} 0 280 0 0 {name=SH1P role=shaper_p}
C {lab_pin.sym} 20 310 0 1 {name=l105 lab=X1}
C {lab_pin.sym} -20 280 0 0 {name=l106 lab=DL1B}
C {lab_pin.sym} 20 250 0 1 {name=l107 lab=DVDD}
C {lab_pin.sym} 20 280 0 1 {name=l108 lab=DVDD}
C {nfet.sym} 0 420 0 0 {name=SH1N role=shaper_n}
C {lab_pin.sym} 20 390 0 1 {name=l109 lab=X1}
C {lab_pin.sym} -20 420 0 0 {name=l110 lab=DL1B}
C {lab_pin.sym} 20 450 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 20 420 0 1 {name=l112 lab=VSS}
C {pfet.sym} 200 280 0 0 {name=BF1P role=buffer_p}
C {lab_pin.sym} 220 310 0 1 {name=l113 lab=Y1}
C {lab_pin.sym} 180 280 0 0 {name=l114 lab=X1}
C {lab_pin.sym} 220 250 0 1 {name=l115 lab=DVDD}
C {lab_pin.sym} 220 280 0 1 {name=l116 lab=DVDD}
C {nfet.sym} 200 420 0 0 {name=BF1N role=buffer_n}
C {lab_pin.sym} 220 390 0 1 {name=l117 lab=Y1}
C {lab_pin.sym} 180 420 0 0 {name=l118 lab=X1}
C {lab_pin.sym} 220 450 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 220 420 0 1 {name=l120 lab=VSS}
C {pfet.sym} 400 280 0 0 {name=DR1P role=drive_p}
C {lab_pin.sym} 420 310 0 1 {name=l121 lab=P1}
C {lab_pin.sym} 380 280 0 0 {name=l122 lab=X1}
C {lab_pin.sym} 420 250 0 1 {name=l123 lab=DVDD}
C {lab_pin.sym} 420 280 0 1 {name=l124 lab=DVDD}
C {nfet.sym} 400 420 0 0 {name=DR1N role=drive_n}
C {lab_pin.sym} 420 390 0 1 {name=l125 lab=P1}
C {lab_pin.sym} 380 420 0 0 {name=l126 lab=X1}
C {lab_pin.sym} 420 450 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 420 420 0 1 {name=l128 lab=VSS}
C {pfet.sym} 600 280 0 0 {name=DR1BP role=drive_p}
C {lab_pin.sym} 620 310 0 1 {name=l129 lab=P1B}
C {lab_pin.sym} 580 280 0 0 {name=l130 lab=Y1}
C {lab_pin.sym} 620 250 0 1 {name=l131 lab=DVDD}
C {lab_pin.sym} 620 280 0 1 {name=l132 lab=DVDD}
C {nfet.sym} 600 420 0 0 {name=DR1BN role=drive_n}
C {lab_pin.sym} 620 390 0 1 {name=l133 lab=P1B}
C {lab_pin.sym} 580 420 0 0 {name=l134 lab=Y1}
C {lab_pin.sym} 620 450 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 620 420 0 1 {name=l136 lab=VSS}
C {pfet.sym} 1000 280 0 0 {name=SH2P role=shaper_p}
C {lab_pin.sym} 1020 310 0 1 {name=l137 lab=X2}
C {lab_pin.sym} 980 280 0 0 {name=l138 lab=DL2B}
C {lab_pin.sym} 1020 250 0 1 {name=l139 lab=DVDD}
C {lab_pin.sym} 1020 280 0 1 {name=l140 lab=DVDD}
C {nfet.sym} 1000 420 0 0 {name=SH2N role=shaper_n}
C {lab_pin.sym} 1020 390 0 1 {name=l141 lab=X2}
C {lab_pin.sym} 980 420 0 0 {name=l142 lab=DL2B}
C {lab_pin.sym} 1020 450 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1020 420 0 1 {name=l144 lab=VSS}
C {pfet.sym} 1200 280 0 0 {name=BF2P role=buffer_p}
C {lab_pin.sym} 1220 310 0 1 {name=l145 lab=Y2}
C {lab_pin.sym} 1180 280 0 0 {name=l146 lab=X2}
C {lab_pin.sym} 1220 250 0 1 {name=l147 lab=DVDD}
C {lab_pin.sym} 1220 280 0 1 {name=l148 lab=DVDD}
C {nfet.sym} 1200 420 0 0 {name=BF2N role=buffer_n}
C {lab_pin.sym} 1220 390 0 1 {name=l149 lab=Y2}
C {lab_pin.sym} 1180 420 0 0 {name=l150 lab=X2}
C {lab_pin.sym} 1220 450 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 1220 420 0 1 {name=l152 lab=VSS}
C {pfet.sym} 1400 280 0 0 {name=DR2P role=drive_p}
C {lab_pin.sym} 1420 310 0 1 {name=l153 lab=P2}
C {lab_pin.sym} 1380 280 0 0 {name=l154 lab=X2}
C {lab_pin.sym} 1420 250 0 1 {name=l155 lab=DVDD}
C {lab_pin.sym} 1420 280 0 1 {name=l156 lab=DVDD}
C {nfet.sym} 1400 420 0 0 {name=DR2N role=drive_n}
C {lab_pin.sym} 1420 390 0 1 {name=l157 lab=P2}
C {lab_pin.sym} 1380 420 0 0 {name=l158 lab=X2}
C {lab_pin.sym} 1420 450 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1420 420 0 1 {name=l160 lab=VSS}
C {pfet.sym} 1600 280 0 0 {name=DR2BP role=drive_p}
C {lab_pin.sym} 1620 310 0 1 {name=l161 lab=P2B}
C {lab_pin.sym} 1580 280 0 0 {name=l162 lab=Y2}
C {lab_pin.sym} 1620 250 0 1 {name=l163 lab=DVDD}
C {lab_pin.sym} 1620 280 0 1 {name=l164 lab=DVDD}
C {nfet.sym} 1600 420 0 0 {name=DR2BN role=drive_n}
C {lab_pin.sym} 1620 390 0 1 {name=l165 lab=P2B}
C {lab_pin.sym} 1580 420 0 0 {name=l166 lab=Y2}
C {lab_pin.sym} 1620 450 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1620 420 0 1 {name=l168 lab=VSS}
T {Delayed-phase buffers from the fourth stage, and the feedback F1, F2 to the other NOR} 0 540 0 0 0.3 0.3 {}
C {pfet.sym} 0 640 0 0 {name=SH1DP role=shaper_p}
C {lab_pin.sym} 20 670 0 1 {name=l169 lab=XD1}
C {lab_pin.sym} -20 640 0 0 {name=l170 lab=DL1D}
C {lab_pin.sym} 20 610 0 1 {name=l171 lab=DVDD}
C {lab_pin.sym} 20 640 0 1 {name=l172 lab=DVDD}
C {nfet.sym} 0 780 0 0 {name=SH1DN role=shaper_n}
C {lab_pin.sym} 20 750 0 1 {name=l173 lab=XD1}
C {lab_pin.sym} -20 780 0 0 {name=l174 lab=DL1D}
C {lab_pin.sym} 20 810 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l176 lab=VSS}
C {pfet.sym} 200 640 0 0 {name=BF1DP role=buffer_p}
C {lab_pin.sym} 220 670 0 1 {name=l177 lab=F1}
C {lab_pin.sym} 180 640 0 0 {name=l178 lab=XD1}
C {lab_pin.sym} 220 610 0 1 {name=l179 lab=DVDD}
C {lab_pin.sym} 220 640 0 1 {name=l180 lab=DVDD}
C {nfet.sym} 200 780 0 0 {name=BF1DN role=buffer_n}
C {lab_pin.sym} 220 750 0 1 {name=l181 lab=F1}
C {lab_pin.sym} 180 780 0 0 {name=l182 lab=XD1}
C {lab_pin.sym} 220 810 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 220 780 0 1 {name=l184 lab=VSS}
C {pfet.sym} 400 640 0 0 {name=DR1DP role=drive_p}
C {lab_pin.sym} 420 670 0 1 {name=l185 lab=P1D}
C {lab_pin.sym} 380 640 0 0 {name=l186 lab=XD1}
C {lab_pin.sym} 420 610 0 1 {name=l187 lab=DVDD}
C {lab_pin.sym} 420 640 0 1 {name=l188 lab=DVDD}
C {nfet.sym} 400 780 0 0 {name=DR1DN role=drive_n}
C {lab_pin.sym} 420 750 0 1 {name=l189 lab=P1D}
C {lab_pin.sym} 380 780 0 0 {name=l190 lab=XD1}
C {lab_pin.sym} 420 810 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 420 780 0 1 {name=l192 lab=VSS}
C {pfet.sym} 600 640 0 0 {name=DR1DBP role=drive_p}
C {lab_pin.sym} 620 670 0 1 {name=l193 lab=P1DB}
C {lab_pin.sym} 580 640 0 0 {name=l194 lab=F1}
C {lab_pin.sym} 620 610 0 1 {name=l195 lab=DVDD}
C {lab_pin.sym} 620 640 0 1 {name=l196 lab=DVDD}
C {nfet.sym} 600 780 0 0 {name=DR1DBN role=drive_n}
C {lab_pin.sym} 620 750 0 1 {name=l197 lab=P1DB}
C {lab_pin.sym} 580 780 0 0 {name=l198 lab=F1}
C {lab_pin.sym} 620 810 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 620 780 0 1 {name=l200 lab=VSS}
C {pfet.sym} 1000 640 0 0 {name=SH2DP role=shaper_p}
C {lab_pin.sym} 1020 670 0 1 {name=l201 lab=XD2}
C {lab_pin.sym} 980 640 0 0 {name=l202 lab=DL2D}
C {lab_pin.sym} 1020 610 0 1 {name=l203 lab=DVDD}
C {lab_pin.sym} 1020 640 0 1 {name=l204 lab=DVDD}
C {nfet.sym} 1000 780 0 0 {name=SH2DN role=shaper_n}
C {lab_pin.sym} 1020 750 0 1 {name=l205 lab=XD2}
C {lab_pin.sym} 980 780 0 0 {name=l206 lab=DL2D}
C {lab_pin.sym} 1020 810 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1020 780 0 1 {name=l208 lab=VSS}
C {pfet.sym} 1200 640 0 0 {name=BF2DP role=buffer_p}
C {lab_pin.sym} 1220 670 0 1 {name=l209 lab=F2}
C {lab_pin.sym} 1180 640 0 0 {name=l210 lab=XD2}
C {lab_pin.sym} 1220 610 0 1 {name=l211 lab=DVDD}
C {lab_pin.sym} 1220 640 0 1 {name=l212 lab=DVDD}
C {nfet.sym} 1200 780 0 0 {name=BF2DN role=buffer_n}
C {lab_pin.sym} 1220 750 0 1 {name=l213 lab=F2}
C {lab_pin.sym} 1180 780 0 0 {name=l214 lab=XD2}
C {lab_pin.sym} 1220 810 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 1220 780 0 1 {name=l216 lab=VSS}
C {pfet.sym} 1400 640 0 0 {name=DR2DP role=drive_p}
C {lab_pin.sym} 1420 670 0 1 {name=l217 lab=P2D}
C {lab_pin.sym} 1380 640 0 0 {name=l218 lab=XD2}
C {lab_pin.sym} 1420 610 0 1 {name=l219 lab=DVDD}
C {lab_pin.sym} 1420 640 0 1 {name=l220 lab=DVDD}
C {nfet.sym} 1400 780 0 0 {name=DR2DN role=drive_n}
C {lab_pin.sym} 1420 750 0 1 {name=l221 lab=P2D}
C {lab_pin.sym} 1380 780 0 0 {name=l222 lab=XD2}
C {lab_pin.sym} 1420 810 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 1420 780 0 1 {name=l224 lab=VSS}
C {pfet.sym} 1600 640 0 0 {name=DR2DBP role=drive_p}
C {lab_pin.sym} 1620 670 0 1 {name=l225 lab=P2DB}
C {lab_pin.sym} 1580 640 0 0 {name=l226 lab=F2}
C {lab_pin.sym} 1620 610 0 1 {name=l227 lab=DVDD}
C {lab_pin.sym} 1620 640 0 1 {name=l228 lab=DVDD}
C {nfet.sym} 1600 780 0 0 {name=DR2DBN role=drive_n}
C {lab_pin.sym} 1620 750 0 1 {name=l229 lab=P2DB}
C {lab_pin.sym} 1580 780 0 0 {name=l230 lab=F2}
C {lab_pin.sym} 1620 810 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 1620 780 0 1 {name=l232 lab=VSS}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=CLK}
C {opin.sym} -400 -400 0 0 {name=p2 lab=P1}
C {opin.sym} -400 -360 0 0 {name=p3 lab=P1B}
C {opin.sym} -400 -320 0 0 {name=p4 lab=P1D}
C {opin.sym} -400 -280 0 0 {name=p5 lab=P1DB}
C {opin.sym} -400 -240 0 0 {name=p6 lab=P2}
C {opin.sym} -400 -200 0 0 {name=p7 lab=P2B}
C {opin.sym} -400 -160 0 0 {name=p8 lab=P2D}
C {opin.sym} -400 -120 0 0 {name=p9 lab=P2DB}
C {iopin.sym} -400 -80 0 0 {name=p10 lab=DVDD}
C {iopin.sym} -400 -40 0 0 {name=p11 lab=VSS}
