v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias cell. Sizes come from the bias dictionary of the sizing table by role; each column is one series stack.} -400 -760 0 0 0.4 0.4 {}
C {nfet.sym} 0 -460 0 0 {name=MPASS role=pass}
C {lab_pin.sym} 20 -490 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 -460 0 0 {name=l2 lab=AVDD}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=VBN}
C {lab_pin.sym} 20 -460 0 1 {name=l4 lab=VSS}
T {Pass device} -40 -640 0 0 0.3 0.3 {}
T {IBIAS diode} 160 -640 0 0 0.3 0.3 {}
C {nfet.sym} 200 -460 0 0 {name=MREF1 role=ref}
C {lab_pin.sym} 220 -490 0 1 {name=l5 lab=VBN}
C {lab_pin.sym} 180 -460 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 220 -430 0 1 {name=l7 lab=REF1}
C {lab_pin.sym} 220 -460 0 1 {name=l8 lab=VSS}
C {nfet.sym} 200 -360 0 0 {name=MREF2 role=ref}
C {lab_pin.sym} 220 -390 0 1 {name=l9 lab=REF1}
C {lab_pin.sym} 180 -360 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 220 -330 0 1 {name=l11 lab=REF2}
C {lab_pin.sym} 220 -360 0 1 {name=l12 lab=VSS}
C {nfet.sym} 200 -260 0 0 {name=MREF3 role=ref}
C {lab_pin.sym} 220 -290 0 1 {name=l13 lab=REF2}
C {lab_pin.sym} 180 -260 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 220 -230 0 1 {name=l15 lab=REF3}
C {lab_pin.sym} 220 -260 0 1 {name=l16 lab=VSS}
C {nfet.sym} 200 -160 0 0 {name=MREF4 role=ref}
C {lab_pin.sym} 220 -190 0 1 {name=l17 lab=REF3}
C {lab_pin.sym} 180 -160 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 220 -130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 -160 0 1 {name=l20 lab=VSS}
T {VBP sink} 360 -640 0 0 0.3 0.3 {}
C {nfet.sym} 400 -460 0 0 {name=MSP1 role=nsource}
C {lab_pin.sym} 420 -490 0 1 {name=l21 lab=VBP}
C {lab_pin.sym} 380 -460 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 420 -430 0 1 {name=l23 lab=SP1}
C {lab_pin.sym} 420 -460 0 1 {name=l24 lab=VSS}
C {nfet.sym} 400 -360 0 0 {name=MSP2 role=nsource}
C {lab_pin.sym} 420 -390 0 1 {name=l25 lab=SP1}
C {lab_pin.sym} 380 -360 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 420 -330 0 1 {name=l27 lab=SP2}
C {lab_pin.sym} 420 -360 0 1 {name=l28 lab=VSS}
C {nfet.sym} 400 -260 0 0 {name=MSP3 role=nsource}
C {lab_pin.sym} 420 -290 0 1 {name=l29 lab=SP2}
C {lab_pin.sym} 380 -260 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 420 -230 0 1 {name=l31 lab=SP3}
C {lab_pin.sym} 420 -260 0 1 {name=l32 lab=VSS}
C {nfet.sym} 400 -160 0 0 {name=MSP4 role=nsource}
C {lab_pin.sym} 420 -190 0 1 {name=l33 lab=SP3}
C {lab_pin.sym} 380 -160 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 420 -130 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 420 -160 0 1 {name=l36 lab=VSS}
T {VCP sink} 560 -640 0 0 0.3 0.3 {}
C {nfet.sym} 600 -460 0 0 {name=MSC1 role=nsource}
C {lab_pin.sym} 620 -490 0 1 {name=l37 lab=VCP}
C {lab_pin.sym} 580 -460 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 620 -430 0 1 {name=l39 lab=SC1}
C {lab_pin.sym} 620 -460 0 1 {name=l40 lab=VSS}
C {nfet.sym} 600 -360 0 0 {name=MSC2 role=nsource}
C {lab_pin.sym} 620 -390 0 1 {name=l41 lab=SC1}
C {lab_pin.sym} 580 -360 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 620 -330 0 1 {name=l43 lab=SC2}
C {lab_pin.sym} 620 -360 0 1 {name=l44 lab=VSS}
C {nfet.sym} 600 -260 0 0 {name=MSC3 role=nsource}
C {lab_pin.sym} 620 -290 0 1 {name=l45 lab=SC2}
C {lab_pin.sym} 580 -260 0 0 {name=l46 lab=VBN}
C {lab_pin.sym} 620 -230 0 1 {name=l47 lab=SC3}
C {lab_pin.sym} 620 -260 0 1 {name=l48 lab=VSS}
C {nfet.sym} 600 -160 0 0 {name=MSC4 role=nsource}
C {lab_pin.sym} 620 -190 0 1 {name=l49 lab=SC3}
C {lab_pin.sym} 580 -160 0 0 {name=l50 lab=VBN}
C {lab_pin.sym} 620 -130 0 1 {name=l51 lab=SC4}
C {lab_pin.sym} 620 -160 0 1 {name=l52 lab=VSS}
C {nfet.sym} 600 -60 0 0 {name=MSC5 role=nsource}
C {lab_pin.sym} 620 -90 0 1 {name=l53 lab=SC4}
C {lab_pin.sym} 580 -60 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} 620 -30 0 1 {name=l55 lab=SC5}
C {lab_pin.sym} 620 -60 0 1 {name=l56 lab=VSS}
C {nfet.sym} 600 40 0 0 {name=MSC6 role=nsource}
C {lab_pin.sym} 620 10 0 1 {name=l57 lab=SC5}
C {lab_pin.sym} 580 40 0 0 {name=l58 lab=VBN}
C {lab_pin.sym} 620 70 0 1 {name=l59 lab=SC6}
C {lab_pin.sym} 620 40 0 1 {name=l60 lab=VSS}
C {nfet.sym} 600 140 0 0 {name=MSC7 role=nsource}
C {lab_pin.sym} 620 110 0 1 {name=l61 lab=SC6}
C {lab_pin.sym} 580 140 0 0 {name=l62 lab=VBN}
C {lab_pin.sym} 620 170 0 1 {name=l63 lab=SC7}
C {lab_pin.sym} 620 140 0 1 {name=l64 lab=VSS}
C {nfet.sym} 600 240 0 0 {name=MSC8 role=nsource}
C {lab_pin.sym} 620 210 0 1 {name=l65 lab=SC7}
C {lab_pin.sym} 580 240 0 0 {name=l66 lab=VBN}
C {lab_pin.sym} 620 270 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 620 240 0 1 {name=l68 lab=VSS}
T {VCN diode} 760 -640 0 0 0.3 0.3 {}
C {nfet.sym} 800 -460 0 0 {name=MDN1 role=vcn_diode}
C {lab_pin.sym} 820 -490 0 1 {name=l69 lab=VCN}
C {lab_pin.sym} 780 -460 0 0 {name=l70 lab=VCN}
C {lab_pin.sym} 820 -430 0 1 {name=l71 lab=DN1}
C {lab_pin.sym} 820 -460 0 1 {name=l72 lab=VSS}
C {nfet.sym} 800 -360 0 0 {name=MDN2 role=vcn_diode}
C {lab_pin.sym} 820 -390 0 1 {name=l73 lab=DN1}
C {lab_pin.sym} 780 -360 0 0 {name=l74 lab=VCN}
C {lab_pin.sym} 820 -330 0 1 {name=l75 lab=DN2}
C {lab_pin.sym} 820 -360 0 1 {name=l76 lab=VSS}
C {nfet.sym} 800 -260 0 0 {name=MDN3 role=vcn_diode}
C {lab_pin.sym} 820 -290 0 1 {name=l77 lab=DN2}
C {lab_pin.sym} 780 -260 0 0 {name=l78 lab=VCN}
C {lab_pin.sym} 820 -230 0 1 {name=l79 lab=DN3}
C {lab_pin.sym} 820 -260 0 1 {name=l80 lab=VSS}
C {nfet.sym} 800 -160 0 0 {name=MDN4 role=vcn_diode}
C {lab_pin.sym} 820 -190 0 1 {name=l81 lab=DN3}
C {lab_pin.sym} 780 -160 0 0 {name=l82 lab=VCN}
C {lab_pin.sym} 820 -130 0 1 {name=l83 lab=DN4}
C {lab_pin.sym} 820 -160 0 1 {name=l84 lab=VSS}
C {nfet.sym} 800 -60 0 0 {name=MDN5 role=vcn_diode}
C {lab_pin.sym} 820 -90 0 1 {name=l85 lab=DN4}
C {lab_pin.sym} 780 -60 0 0 {name=l86 lab=VCN}
C {lab_pin.sym} 820 -30 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 820 -60 0 1 {name=l88 lab=VSS}
T {CMREF diode} 960 -640 0 0 0.3 0.3 {}
C {nfet.sym} 1000 -460 0 0 {name=MDM1 role=cmref_diode}
C {lab_pin.sym} 1020 -490 0 1 {name=l89 lab=CMREF}
C {lab_pin.sym} 980 -460 0 0 {name=l90 lab=CMREF}
C {lab_pin.sym} 1020 -430 0 1 {name=l91 lab=DM1}
C {lab_pin.sym} 1020 -460 0 1 {name=l92 lab=VSS}
C {nfet.sym} 1000 -360 0 0 {name=MDM2 role=cmref_diode}
C {lab_pin.sym} 1020 -390 0 1 {name=l93 lab=DM1}
C {lab_pin.sym} 980 -360 0 0 {name=l94 lab=CMREF}
C {lab_pin.sym} 1020 -330 0 1 {name=l95 lab=DM2}
C {lab_pin.sym} 1020 -360 0 1 {name=l96 lab=VSS}
C {nfet.sym} 1000 -260 0 0 {name=MDM3 role=cmref_diode}
C {lab_pin.sym} 1020 -290 0 1 {name=l97 lab=DM2}
C {lab_pin.sym} 980 -260 0 0 {name=l98 lab=CMREF}
C {lab_pin.sym} 1020 -230 0 1 {name=l99 lab=DM3}
C {lab_pin.sym} 1020 -260 0 1 {name=l100 lab=VSS}
C {nfet.sym} 1000 -160 0 0 {name=MDM4 role=cmref_diode}
C {lab_pin.sym} 1020 -190 0 1 {name=l101 lab=DM3}
C {lab_pin.sym} 980 -160 0 0 {name=l102 lab=CMREF}
C {lab_pin.sym} 1020 -130 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1020 -160 0 1 {name=l104 lab=VSS}
T {VBNQ diode} 1160 -640 0 0 0.3 0.3 {}
C {nfet.sym} 1200 -460 0 0 {name=MDQ1 role=vbnq_diode}
C {lab_pin.sym} 1220 -490 0 1 {name=l105 lab=VBNQ}
C {lab_pin.sym} 1180 -460 0 0 {name=l106 lab=VBNQ}
C {lab_pin.sym} 1220 -430 0 1 {name=l107 lab=DQ1}
C {lab_pin.sym} 1220 -460 0 1 {name=l108 lab=VSS}
C {nfet.sym} 1200 -360 0 0 {name=MDQ2 role=vbnq_diode}
C {lab_pin.sym} 1220 -390 0 1 {name=l109 lab=DQ1}
C {lab_pin.sym} 1180 -360 0 0 {name=l110 lab=VBNQ}
C {lab_pin.sym} 1220 -330 0 1 {name=l111 lab=DQ2}
C {lab_pin.sym} 1220 -360 0 1 {name=l112 lab=VSS}
C {nfet.sym} 1200 -260 0 0 {name=MDQ3 role=vbnq_diode}
C {lab_pin.sym} 1220 -290 0 1 {name=l113 lab=DQ2}
C {lab_pin.sym} 1180 -260 0 0 {name=l114 lab=VBNQ}
C {lab_pin.sym} 1220 -230 0 1 {name=l115 lab=DQ3}
C {lab_pin.sym} 1220 -260 0 1 {name=l116 lab=VSS}
C {nfet.sym} 1200 -160 0 0 {name=MDQ4 role=vbnq_diode}
C {lab_pin.sym} 1220 -190 0 1 {name=l117 lab=DQ3}
C {lab_pin.sym} 1180 -160 0 0 {name=l118 lab=VBNQ}
C {lab_pin.sym} 1220 -130 0 1 {name=l119 lab=DQ4}
C {lab_pin.sym} 1220 -160 0 1 {name=l120 lab=VSS}
C {nfet.sym} 1200 -60 0 0 {name=MDQ5 role=vbnq_diode}
C {lab_pin.sym} 1220 -90 0 1 {name=l121 lab=DQ4}
C {lab_pin.sym} 1180 -60 0 0 {name=l122 lab=VBNQ}
C {lab_pin.sym} 1220 -30 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1220 -60 0 1 {name=l124 lab=VSS}
T {VBP diode} 160 -1540 0 0 0.3 0.3 {}
C {pfet.sym} 200 -1460 0 0 {name=MDP5 role=vbp_diode}
C {lab_pin.sym} 220 -1490 0 1 {name=l125 lab=AVDD}
C {lab_pin.sym} 180 -1460 0 0 {name=l126 lab=VBP}
C {lab_pin.sym} 220 -1430 0 1 {name=l127 lab=DP4}
C {lab_pin.sym} 220 -1460 0 1 {name=l128 lab=AVDD}
C {pfet.sym} 200 -1360 0 0 {name=MDP4 role=vbp_diode}
C {lab_pin.sym} 220 -1390 0 1 {name=l129 lab=DP4}
C {lab_pin.sym} 180 -1360 0 0 {name=l130 lab=VBP}
C {lab_pin.sym} 220 -1330 0 1 {name=l131 lab=DP3}
C {lab_pin.sym} 220 -1360 0 1 {name=l132 lab=AVDD}
C {pfet.sym} 200 -1260 0 0 {name=MDP3 role=vbp_diode}
C {lab_pin.sym} 220 -1290 0 1 {name=l133 lab=DP3}
C {lab_pin.sym} 180 -1260 0 0 {name=l134 lab=VBP}
C {lab_pin.sym} 220 -1230 0 1 {name=l135 lab=DP2}
C {lab_pin.sym} 220 -1260 0 1 {name=l136 lab=AVDD}
C {pfet.sym} 200 -1160 0 0 {name=MDP2 role=vbp_diode}
C {lab_pin.sym} 220 -1190 0 1 {name=l137 lab=DP2}
C {lab_pin.sym} 180 -1160 0 0 {name=l138 lab=VBP}
C {lab_pin.sym} 220 -1130 0 1 {name=l139 lab=DP1}
C {lab_pin.sym} 220 -1160 0 1 {name=l140 lab=AVDD}
C {pfet.sym} 200 -1060 0 0 {name=MDP1 role=vbp_diode}
C {lab_pin.sym} 220 -1090 0 1 {name=l141 lab=DP1}
C {lab_pin.sym} 180 -1060 0 0 {name=l142 lab=VBP}
C {lab_pin.sym} 220 -1030 0 1 {name=l143 lab=VBP}
C {lab_pin.sym} 220 -1060 0 1 {name=l144 lab=AVDD}
T {VCP diode} 360 -1540 0 0 0.3 0.3 {}
C {pfet.sym} 400 -1460 0 0 {name=MDC4 role=vcp_unit}
C {lab_pin.sym} 420 -1490 0 1 {name=l145 lab=AVDD}
C {lab_pin.sym} 380 -1460 0 0 {name=l146 lab=VCP}
C {lab_pin.sym} 420 -1430 0 1 {name=l147 lab=DC3}
C {lab_pin.sym} 420 -1460 0 1 {name=l148 lab=AVDD}
C {pfet.sym} 400 -1360 0 0 {name=MDC3 role=vcp_unit}
C {lab_pin.sym} 420 -1390 0 1 {name=l149 lab=DC3}
C {lab_pin.sym} 380 -1360 0 0 {name=l150 lab=VCP}
C {lab_pin.sym} 420 -1330 0 1 {name=l151 lab=DC2}
C {lab_pin.sym} 420 -1360 0 1 {name=l152 lab=AVDD}
C {pfet.sym} 400 -1260 0 0 {name=MDC2 role=vcp_unit}
C {lab_pin.sym} 420 -1290 0 1 {name=l153 lab=DC2}
C {lab_pin.sym} 380 -1260 0 0 {name=l154 lab=VCP}
C {lab_pin.sym} 420 -1230 0 1 {name=l155 lab=DC1}
C {lab_pin.sym} 420 -1260 0 1 {name=l156 lab=AVDD}
C {pfet.sym} 400 -1160 0 0 {name=MDC1 role=vcp_unit}
C {lab_pin.sym} 420 -1190 0 1 {name=l157 lab=DC1}
C {lab_pin.sym} 380 -1160 0 0 {name=l158 lab=VCP}
C {lab_pin.sym} 420 -1130 0 1 {name=l159 lab=VCP}
C {lab_pin.sym} 420 -1160 0 1 {name=l160 lab=AVDD}
T {VBNQ current} 560 -1540 0 0 0.3 0.3 {}
C {pfet.sym} 600 -1460 0 0 {name=MFQ4 role=vcp_unit}
C {lab_pin.sym} 620 -1490 0 1 {name=l161 lab=AVDD}
C {lab_pin.sym} 580 -1460 0 0 {name=l162 lab=VCP}
C {lab_pin.sym} 620 -1430 0 1 {name=l163 lab=FQ3}
C {lab_pin.sym} 620 -1460 0 1 {name=l164 lab=AVDD}
C {pfet.sym} 600 -1360 0 0 {name=MFQ3 role=vcp_unit}
C {lab_pin.sym} 620 -1390 0 1 {name=l165 lab=FQ3}
C {lab_pin.sym} 580 -1360 0 0 {name=l166 lab=VCP}
C {lab_pin.sym} 620 -1330 0 1 {name=l167 lab=FQ2}
C {lab_pin.sym} 620 -1360 0 1 {name=l168 lab=AVDD}
C {pfet.sym} 600 -1260 0 0 {name=MFQ2 role=vcp_unit}
C {lab_pin.sym} 620 -1290 0 1 {name=l285 lab=FQ2}
C {lab_pin.sym} 580 -1260 0 0 {name=l286 lab=VCP}
C {lab_pin.sym} 620 -1230 0 1 {name=l287 lab=FQ1}
C {lab_pin.sym} 620 -1260 0 1 {name=l288 lab=AVDD}
C {pfet.sym} 600 -1160 0 0 {name=MFQ1 role=vcp_unit}
C {lab_pin.sym} 620 -1190 0 1 {name=l289 lab=FQ1}
C {lab_pin.sym} 580 -1160 0 0 {name=l290 lab=VCP}
C {lab_pin.sym} 620 -1130 0 1 {name=l291 lab=VBNQ}
C {lab_pin.sym} 620 -1160 0 1 {name=l292 lab=AVDD}
T {CMREF current} 760 -1540 0 0 0.3 0.3 {}
C {pfet.sym} 800 -1460 0 0 {name=MFM3 role=vcp_unit}
C {lab_pin.sym} 820 -1490 0 1 {name=l169 lab=AVDD}
C {lab_pin.sym} 780 -1460 0 0 {name=l170 lab=VCP}
C {lab_pin.sym} 820 -1430 0 1 {name=l171 lab=FM2}
C {lab_pin.sym} 820 -1460 0 1 {name=l172 lab=AVDD}
C {pfet.sym} 800 -1360 0 0 {name=MFM2 role=vcp_unit}
C {lab_pin.sym} 820 -1390 0 1 {name=l173 lab=FM2}
C {lab_pin.sym} 780 -1360 0 0 {name=l174 lab=VCP}
C {lab_pin.sym} 820 -1330 0 1 {name=l175 lab=FM1}
C {lab_pin.sym} 820 -1360 0 1 {name=l176 lab=AVDD}
C {pfet.sym} 800 -1260 0 0 {name=MFM1 role=vcp_unit}
C {lab_pin.sym} 820 -1290 0 1 {name=l177 lab=FM1}
C {lab_pin.sym} 780 -1260 0 0 {name=l178 lab=VCP}
C {lab_pin.sym} 820 -1230 0 1 {name=l179 lab=CMREF}
C {lab_pin.sym} 820 -1260 0 1 {name=l180 lab=AVDD}
T {VCN current} 960 -1540 0 0 0.3 0.3 {}
C {pfet.sym} 1000 -1460 0 0 {name=MFN4 role=vcp_unit}
C {lab_pin.sym} 1020 -1490 0 1 {name=l181 lab=AVDD}
C {lab_pin.sym} 980 -1460 0 0 {name=l182 lab=VCP}
C {lab_pin.sym} 1020 -1430 0 1 {name=l183 lab=FN3}
C {lab_pin.sym} 1020 -1460 0 1 {name=l184 lab=AVDD}
C {pfet.sym} 1000 -1360 0 0 {name=MFN3 role=vcp_unit}
C {lab_pin.sym} 1020 -1390 0 1 {name=l185 lab=FN3}
C {lab_pin.sym} 980 -1360 0 0 {name=l186 lab=VCP}
C {lab_pin.sym} 1020 -1330 0 1 {name=l187 lab=FN2}
C {lab_pin.sym} 1020 -1360 0 1 {name=l188 lab=AVDD}
C {pfet.sym} 1000 -1260 0 0 {name=MFN2 role=vcp_unit}
C {lab_pin.sym} 1020 -1290 0 1 {name=l189 lab=FN2}
C {lab_pin.sym} 980 -1260 0 0 {name=l190 lab=VCP}
C {lab_pin.sym} 1020 -1230 0 1 {name=l191 lab=FN1}
C {lab_pin.sym} 1020 -1260 0 1 {name=l192 lab=AVDD}
C {pfet.sym} 1000 -1160 0 0 {name=MFN1 role=vcp_unit}
C {lab_pin.sym} 1020 -1190 0 1 {name=l193 lab=FN1}
C {lab_pin.sym} 980 -1160 0 0 {name=l194 lab=VCP}
C {lab_pin.sym} 1020 -1130 0 1 {name=l195 lab=VCN}
C {lab_pin.sym} 1020 -1160 0 1 {name=l196 lab=AVDD}
T {Dummies: one finger each, at both ends of every layout row, and one between VCP and VBNQ} 1500 -1540 0 0 0.4 0.4 {}
C {nfet.sym} 1500 -1460 0 0 {name=DL1 role=pass dummy=true}
C {lab_pin.sym} 1520 -1490 0 1 {name=l197 lab=IBIAS}
C {lab_pin.sym} 1480 -1460 0 0 {name=l198 lab=VSS}
C {lab_pin.sym} 1520 -1430 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1520 -1460 0 1 {name=l200 lab=VSS}
C {nfet.sym} 1500 -1360 0 0 {name=DR1 role=ref dummy=true}
C {lab_pin.sym} 1520 -1390 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 1480 -1360 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 1520 -1330 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 1520 -1360 0 1 {name=l204 lab=VSS}
C {nfet.sym} 1500 -1260 0 0 {name=DL2 role=nsource dummy=true}
C {lab_pin.sym} 1520 -1290 0 1 {name=l205 lab=VBP}
C {lab_pin.sym} 1480 -1260 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 1520 -1230 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1520 -1260 0 1 {name=l208 lab=VSS}
C {nfet.sym} 1500 -1160 0 0 {name=DR2 role=vbnq_diode dummy=true}
C {lab_pin.sym} 1520 -1190 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 1480 -1160 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 1520 -1130 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 1520 -1160 0 1 {name=l212 lab=VSS}
C {nfet.sym} 1500 -1060 0 0 {name=DI2 role=nsource dummy=true}
C {lab_pin.sym} 1520 -1090 0 1 {name=l213 lab=VBNQ}
C {lab_pin.sym} 1480 -1060 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 1520 -1030 0 1 {name=l215 lab=VCP}
C {lab_pin.sym} 1520 -1060 0 1 {name=l216 lab=VSS}
C {nfet.sym} 1500 -960 0 0 {name=DL3 role=vcn_diode dummy=true}
C {lab_pin.sym} 1520 -990 0 1 {name=l217 lab=VCN}
C {lab_pin.sym} 1480 -960 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 1520 -930 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 1520 -960 0 1 {name=l220 lab=VSS}
C {nfet.sym} 1500 -860 0 0 {name=DR3 role=vcn_diode dummy=true}
C {lab_pin.sym} 1520 -890 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 1480 -860 0 0 {name=l222 lab=VSS}
C {lab_pin.sym} 1520 -830 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 1520 -860 0 1 {name=l224 lab=VSS}
C {nfet.sym} 1500 -760 0 0 {name=DL4 role=cmref_diode dummy=true}
C {lab_pin.sym} 1520 -790 0 1 {name=l225 lab=CMREF}
C {lab_pin.sym} 1480 -760 0 0 {name=l226 lab=VSS}
C {lab_pin.sym} 1520 -730 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 1520 -760 0 1 {name=l228 lab=VSS}
C {nfet.sym} 1500 -660 0 0 {name=DR4 role=cmref_diode dummy=true}
C {lab_pin.sym} 1520 -690 0 1 {name=l229 lab=DM2}
C {lab_pin.sym} 1480 -660 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 1520 -630 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 1520 -660 0 1 {name=l232 lab=VSS}
C {nfet.sym} 1500 -560 0 0 {name=DL5 role=cmref_diode dummy=true}
C {lab_pin.sym} 1520 -590 0 1 {name=l233 lab=DM2}
C {lab_pin.sym} 1480 -560 0 0 {name=l234 lab=VSS}
C {lab_pin.sym} 1520 -530 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 1520 -560 0 1 {name=l236 lab=VSS}
C {nfet.sym} 1500 -460 0 0 {name=DR5 role=cmref_diode dummy=true}
C {lab_pin.sym} 1520 -490 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 1480 -460 0 0 {name=l238 lab=VSS}
C {lab_pin.sym} 1520 -430 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 1520 -460 0 1 {name=l240 lab=VSS}
C {pfet.sym} 1800 -1460 0 0 {name=DP1 role=vbp_diode dummy=true}
C {lab_pin.sym} 1820 -1490 0 1 {name=l241 lab=AVDD}
C {lab_pin.sym} 1780 -1460 0 0 {name=l242 lab=AVDD}
C {lab_pin.sym} 1820 -1430 0 1 {name=l243 lab=VBP}
C {lab_pin.sym} 1820 -1460 0 1 {name=l244 lab=AVDD}
C {pfet.sym} 1800 -1360 0 0 {name=DP2 role=vbp_diode dummy=true}
C {lab_pin.sym} 1820 -1390 0 1 {name=l245 lab=AVDD}
C {lab_pin.sym} 1780 -1360 0 0 {name=l246 lab=AVDD}
C {lab_pin.sym} 1820 -1330 0 1 {name=l247 lab=AVDD}
C {lab_pin.sym} 1820 -1360 0 1 {name=l248 lab=AVDD}
C {pfet.sym} 1800 -1260 0 0 {name=DP3 role=vcp_unit dummy=true}
C {lab_pin.sym} 1820 -1290 0 1 {name=l249 lab=AVDD}
C {lab_pin.sym} 1780 -1260 0 0 {name=l250 lab=AVDD}
C {lab_pin.sym} 1820 -1230 0 1 {name=l251 lab=VCP}
C {lab_pin.sym} 1820 -1260 0 1 {name=l252 lab=AVDD}
C {pfet.sym} 1800 -1160 0 0 {name=DP4 role=vcp_unit dummy=true}
C {lab_pin.sym} 1820 -1190 0 1 {name=l253 lab=AVDD}
C {lab_pin.sym} 1780 -1160 0 0 {name=l254 lab=AVDD}
C {lab_pin.sym} 1820 -1130 0 1 {name=l255 lab=VCN}
C {lab_pin.sym} 1820 -1160 0 1 {name=l256 lab=AVDD}
C {pfet.sym} 1800 -1060 0 0 {name=DP5 role=vcp_unit dummy=true}
C {lab_pin.sym} 1820 -1090 0 1 {name=l257 lab=AVDD}
C {lab_pin.sym} 1780 -1060 0 0 {name=l258 lab=AVDD}
C {lab_pin.sym} 1820 -1030 0 1 {name=l259 lab=VBNQ}
C {lab_pin.sym} 1820 -1060 0 1 {name=l260 lab=AVDD}
C {pfet.sym} 1800 -960 0 0 {name=DP6 role=vcp_unit dummy=true}
C {lab_pin.sym} 1820 -990 0 1 {name=l261 lab=AVDD}
C {lab_pin.sym} 1780 -960 0 0 {name=l262 lab=AVDD}
C {lab_pin.sym} 1820 -930 0 1 {name=l263 lab=CMREF}
C {lab_pin.sym} 1820 -960 0 1 {name=l264 lab=AVDD}
C {ipin.sym} -400 -1460 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -400 -1420 0 0 {name=p2 lab=VBN}
C {opin.sym} -400 -1380 0 0 {name=p3 lab=VBP}
C {opin.sym} -400 -1340 0 0 {name=p4 lab=VCN}
C {opin.sym} -400 -1300 0 0 {name=p5 lab=VCP}
C {opin.sym} -400 -1260 0 0 {name=p6 lab=VBNQ}
C {opin.sym} -400 -1220 0 0 {name=p7 lab=CMREF}
C {iopin.sym} -400 -1180 0 0 {name=p8 lab=AVDD}
C {iopin.sym} -400 -1140 0 0 {name=p9 lab=VSS}
