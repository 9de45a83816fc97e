v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrator 1 in p2 with the slow_hot load. Two -3 dBFS steps against the opposite reference, the first from reset.} -900 -560 0 0 0.4 0.4 {}
T {Supplies and VCM} -900 -480 0 0 0.3 0.3 {}
C {vsource.sym} -880 -400 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -880 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -880 -370 0 0 {name=l2 lab=GND}
C {vsource.sym} -760 -400 0 0 {name=VBIAS value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -760 -430 0 0 {name=l3 lab=VDDB}
C {lab_pin.sym} -760 -370 0 0 {name=l4 lab=GND}
C {vsource.sym} -640 -400 0 0 {name=VCM value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} -640 -430 0 0 {name=l5 lab=VCM}
C {lab_pin.sym} -640 -370 0 0 {name=l6 lab=GND}
T {Stand-in bias of the ota bench, with CMREF from a diode sized as the sinks} -900 -260 0 0 0.3 0.3 {}
C {isource.sym} -880 -160 0 0 {name=ITAIL value=\{itail\}}
C {lab_pin.sym} -880 -190 0 0 {name=l7 lab=VDDB}
C {lab_pin.sym} -880 -130 0 0 {name=l8 lab=VBN}
C {nfet.sym} -900 -60 0 0 {name=MBN role=tail table=ota}
C {lab_pin.sym} -880 -90 0 1 {name=l9 lab=VBN}
C {lab_pin.sym} -920 -60 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} -880 -30 0 1 {name=l11 lab=GND}
C {lab_pin.sym} -880 -60 0 1 {name=l12 lab=GND}
C {pfet.sym} -720 -160 0 0 {name=MBP role=psource table=ota}
C {lab_pin.sym} -700 -190 0 1 {name=l13 lab=VDDB}
C {lab_pin.sym} -740 -160 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} -700 -130 0 1 {name=l15 lab=VBP}
C {lab_pin.sym} -700 -160 0 1 {name=l16 lab=VDDB}
C {isource.sym} -700 -60 0 0 {name=IBP value=\{isource\}}
C {lab_pin.sym} -700 -90 0 0 {name=l17 lab=VBP}
C {lab_pin.sym} -700 -30 0 0 {name=l18 lab=GND}
C {isource.sym} -520 -160 0 0 {name=ICN value=\{ibranch\}}
C {lab_pin.sym} -520 -190 0 0 {name=l19 lab=VDDB}
C {lab_pin.sym} -520 -130 0 0 {name=l20 lab=VCN}
C {nfet.sym} -540 -60 0 0 {name=MCN role=ncasc table=ota}
C {lab_pin.sym} -520 -90 0 1 {name=l21 lab=VCN}
C {lab_pin.sym} -560 -60 0 0 {name=l22 lab=VCN}
C {lab_pin.sym} -520 -30 0 1 {name=l23 lab=SN}
C {lab_pin.sym} -520 -60 0 1 {name=l24 lab=GND}
C {vsource.sym} -520 40 0 0 {name=VSN value=\{vmargin_n\} savecurrent=false}
C {lab_pin.sym} -520 10 0 0 {name=l25 lab=SN}
C {lab_pin.sym} -520 70 0 0 {name=l26 lab=GND}
C {vsource.sym} -340 -240 0 0 {name=VSP value=\{vmargin_p\} savecurrent=false}
C {lab_pin.sym} -340 -270 0 0 {name=l27 lab=VDDB}
C {lab_pin.sym} -340 -210 0 0 {name=l28 lab=SP}
C {pfet.sym} -360 -160 0 0 {name=MCP role=pcasc table=ota}
C {lab_pin.sym} -340 -190 0 1 {name=l29 lab=SP}
C {lab_pin.sym} -380 -160 0 0 {name=l30 lab=VCP}
C {lab_pin.sym} -340 -130 0 1 {name=l31 lab=VCP}
C {lab_pin.sym} -340 -160 0 1 {name=l32 lab=VDDB}
C {isource.sym} -340 -60 0 0 {name=ICP value=\{ibranch\}}
C {lab_pin.sym} -340 -90 0 0 {name=l33 lab=VCP}
C {lab_pin.sym} -340 -30 0 0 {name=l34 lab=GND}
C {isource.sym} -160 -160 0 0 {name=ICM value=\{ibranch\}}
C {lab_pin.sym} -160 -190 0 0 {name=l35 lab=VDDB}
C {lab_pin.sym} -160 -130 0 0 {name=l36 lab=CMREF}
C {nfet.sym} -180 -60 0 0 {name=MCM role=nsink table=ota}
C {lab_pin.sym} -160 -90 0 1 {name=l37 lab=CMREF}
C {lab_pin.sym} -200 -60 0 0 {name=l38 lab=CMREF}
C {lab_pin.sym} -160 -30 0 1 {name=l39 lab=GND}
C {lab_pin.sym} -160 -60 0 1 {name=l40 lab=GND}
T {Phases with 5 ns edges. p1 and p2 are tgap apart, and p1d and p2d follow them by tdelay.} -900 120 0 0 0.3 0.3 {}
C {vsource.sym} -880 220 0 0 {name=VP1 value="pulse(\{vdd\} 0 \{tsample-tgap-tedge\} \{tedge\} \{tedge\} \{tcycle-tsample+tgap\} \{tcycle\})" savecurrent=false}
C {lab_pin.sym} -880 190 0 0 {name=l41 lab=P1}
C {lab_pin.sym} -880 250 0 0 {name=l42 lab=GND}
C {vsource.sym} -760 220 0 0 {name=VP1B value="pulse(0 \{vdd\} \{tsample-tgap-tedge\} \{tedge\} \{tedge\} \{tcycle-tsample+tgap\} \{tcycle\})" savecurrent=false}
C {lab_pin.sym} -760 190 0 0 {name=l43 lab=P1B}
C {lab_pin.sym} -760 250 0 0 {name=l44 lab=GND}
C {vsource.sym} -640 220 0 0 {name=VP1D value="pulse(\{vdd\} 0 \{tsample-tgap-tedge+tdelay\} \{tedge\} \{tedge\} \{tcycle-tsample+tgap\} \{tcycle\})" savecurrent=false}
C {lab_pin.sym} -640 190 0 0 {name=l45 lab=P1D}
C {lab_pin.sym} -640 250 0 0 {name=l46 lab=GND}
C {vsource.sym} -520 220 0 0 {name=VP1DB value="pulse(0 \{vdd\} \{tsample-tgap-tedge+tdelay\} \{tedge\} \{tedge\} \{tcycle-tsample+tgap\} \{tcycle\})" savecurrent=false}
C {lab_pin.sym} -520 190 0 0 {name=l47 lab=P1DB}
C {lab_pin.sym} -520 250 0 0 {name=l48 lab=GND}
C {vsource.sym} -400 220 0 0 {name=VP2 value="pulse(0 \{vdd\} \{tsample\} \{tedge\} \{tedge\} \{tcycle-tsample-tgap-2*tedge\} \{tcycle\})" savecurrent=false}
C {lab_pin.sym} -400 190 0 0 {name=l49 lab=P2}
C {lab_pin.sym} -400 250 0 0 {name=l50 lab=GND}
C {vsource.sym} -280 220 0 0 {name=VP2B value="pulse(\{vdd\} 0 \{tsample\} \{tedge\} \{tedge\} \{tcycle-tsample-tgap-2*tedge\} \{tcycle\})" savecurrent=false}
C {lab_pin.sym} -280 190 0 0 {name=l51 lab=P2B}
C {lab_pin.sym} -280 250 0 0 {name=l52 lab=GND}
C {vsource.sym} -160 220 0 0 {name=VP2D value="pulse(0 \{vdd\} \{tsample+tdelay\} \{tedge\} \{tedge\} \{tcycle-tsample-tgap-2*tedge\} \{tcycle\})" savecurrent=false}
C {lab_pin.sym} -160 190 0 0 {name=l53 lab=P2D}
C {lab_pin.sym} -160 250 0 0 {name=l54 lab=GND}
C {vsource.sym} -40 220 0 0 {name=VP2DB value="pulse(\{vdd\} 0 \{tsample+tdelay\} \{tedge\} \{tedge\} \{tcycle-tsample-tgap-2*tedge\} \{tcycle\})" savecurrent=false}
C {lab_pin.sym} -40 190 0 0 {name=l55 lab=P2DB}
C {lab_pin.sym} -40 250 0 0 {name=l56 lab=GND}
C {vsource.sym} 80 220 0 0 {name=VRST value="pwl(0 \{vdd\} \{treset\} \{vdd\} \{treset+tedge\} 0)" savecurrent=false}
C {lab_pin.sym} 80 190 0 0 {name=l57 lab=RST}
C {lab_pin.sym} 80 250 0 0 {name=l58 lab=GND}
T {Input sampled in p1d and reference taken in p2d, both of the other sign for the second step} -900 320 0 0 0.3 0.3 {}
C {vsource.sym} -880 420 0 0 {name=VD value="pwl(0 \{vin\} \{tflip\} \{vin\} \{tflip+tedge\} \{-vin\})" savecurrent=false}
C {lab_pin.sym} -880 390 0 0 {name=l59 lab=VD}
C {lab_pin.sym} -880 450 0 0 {name=l60 lab=GND}
C {vsource.sym} -760 420 0 0 {name=VR value="pwl(0 \{-vref\} \{rflip\} \{-vref\} \{rflip+tedge\} \{vref\})" savecurrent=false}
C {lab_pin.sym} -760 390 0 0 {name=l61 lab=VR}
C {lab_pin.sym} -760 450 0 0 {name=l62 lab=GND}
C {bsource.sym} -640 420 0 0 {name=BINP VAR=V FUNC="v(vcm)+0.5*v(vd)" m=1}
C {lab_pin.sym} -640 390 0 0 {name=l63 lab=VINP}
C {lab_pin.sym} -640 450 0 0 {name=l64 lab=GND}
C {bsource.sym} -520 420 0 0 {name=BINN VAR=V FUNC="v(vcm)-0.5*v(vd)" m=1}
C {lab_pin.sym} -520 390 0 0 {name=l65 lab=VINN}
C {lab_pin.sym} -520 450 0 0 {name=l66 lab=GND}
C {bsource.sym} -400 420 0 0 {name=BRP VAR=V FUNC="v(vcm)+0.5*v(vr)" m=1}
C {lab_pin.sym} -400 390 0 0 {name=l67 lab=VRP}
C {lab_pin.sym} -400 450 0 0 {name=l68 lab=GND}
C {bsource.sym} -280 420 0 0 {name=BRN VAR=V FUNC="v(vcm)-0.5*v(vr)" m=1}
C {lab_pin.sym} -280 390 0 0 {name=l69 lab=VRN}
C {lab_pin.sym} -280 450 0 0 {name=l70 lab=GND}
T {The P path lands on INN, whose CI goes to OUTP, so OUTP - OUTN follows VINP - VINN} 100 -560 0 0 0.3 0.3 {}
T {Transmission gates of switch_n and switch_p from integrator1, and CI shorted until treset} 100 -500 0 0 0.3 0.3 {}
C {nfet.sym} 120 -400 0 0 {name=MAPN role=switch_n table=integrator1}
C {lab_pin.sym} 140 -430 0 1 {name=l71 lab=VINP}
C {lab_pin.sym} 100 -400 0 0 {name=l72 lab=P1D}
C {lab_pin.sym} 140 -370 0 1 {name=l73 lab=AP}
C {lab_pin.sym} 140 -400 0 1 {name=l74 lab=GND}
C {pfet.sym} 240 -400 0 0 {name=MAPP role=switch_p table=integrator1}
C {lab_pin.sym} 260 -430 0 1 {name=l75 lab=AP}
C {lab_pin.sym} 220 -400 0 0 {name=l76 lab=P1DB}
C {lab_pin.sym} 260 -370 0 1 {name=l77 lab=VINP}
C {lab_pin.sym} 260 -400 0 1 {name=l78 lab=VDD}
C {nfet.sym} 360 -400 0 0 {name=MRPN role=switch_n table=integrator1}
C {lab_pin.sym} 380 -430 0 1 {name=l79 lab=VRP}
C {lab_pin.sym} 340 -400 0 0 {name=l80 lab=P2D}
C {lab_pin.sym} 380 -370 0 1 {name=l81 lab=AP}
C {lab_pin.sym} 380 -400 0 1 {name=l82 lab=GND}
C {pfet.sym} 480 -400 0 0 {name=MRPP role=switch_p table=integrator1}
C {lab_pin.sym} 500 -430 0 1 {name=l83 lab=AP}
C {lab_pin.sym} 460 -400 0 0 {name=l84 lab=P2DB}
C {lab_pin.sym} 500 -370 0 1 {name=l85 lab=VRP}
C {lab_pin.sym} 500 -400 0 1 {name=l86 lab=VDD}
C {nfet.sym} 600 -400 0 0 {name=MBPN role=switch_n table=integrator1}
C {lab_pin.sym} 620 -430 0 1 {name=l87 lab=BP}
C {lab_pin.sym} 580 -400 0 0 {name=l88 lab=P1}
C {lab_pin.sym} 620 -370 0 1 {name=l89 lab=VCM}
C {lab_pin.sym} 620 -400 0 1 {name=l90 lab=GND}
C {pfet.sym} 720 -400 0 0 {name=MBPP role=switch_p table=integrator1}
C {lab_pin.sym} 740 -430 0 1 {name=l91 lab=VCM}
C {lab_pin.sym} 700 -400 0 0 {name=l92 lab=P1B}
C {lab_pin.sym} 740 -370 0 1 {name=l93 lab=BP}
C {lab_pin.sym} 740 -400 0 1 {name=l94 lab=VDD}
C {nfet.sym} 840 -400 0 0 {name=MXPN role=switch_n table=integrator1}
C {lab_pin.sym} 860 -430 0 1 {name=l95 lab=BP}
C {lab_pin.sym} 820 -400 0 0 {name=l96 lab=P2}
C {lab_pin.sym} 860 -370 0 1 {name=l97 lab=INN}
C {lab_pin.sym} 860 -400 0 1 {name=l98 lab=GND}
C {pfet.sym} 960 -400 0 0 {name=MXPP role=switch_p table=integrator1}
C {lab_pin.sym} 980 -430 0 1 {name=l99 lab=INN}
C {lab_pin.sym} 940 -400 0 0 {name=l100 lab=P2B}
C {lab_pin.sym} 980 -370 0 1 {name=l101 lab=BP}
C {lab_pin.sym} 980 -400 0 1 {name=l102 lab=VDD}
C {nfet.sym} 120 -280 0 0 {name=MANN role=switch_n table=integrator1}
C {lab_pin.sym} 140 -310 0 1 {name=l103 lab=VINN}
C {lab_pin.sym} 100 -280 0 0 {name=l104 lab=P1D}
C {lab_pin.sym} 140 -250 0 1 {name=l105 lab=AN}
C {lab_pin.sym} 140 -280 0 1 {name=l106 lab=GND}
C {pfet.sym} 240 -280 0 0 {name=MANP role=switch_p table=integrator1}
C {lab_pin.sym} 260 -310 0 1 {name=l107 lab=AN}
C {lab_pin.sym} 220 -280 0 0 {name=l108 lab=P1DB}
C {lab_pin.sym} 260 -250 0 1 {name=l109 lab=VINN}
C {lab_pin.sym} 260 -280 0 1 {name=l110 lab=VDD}
C {nfet.sym} 360 -280 0 0 {name=MRNN role=switch_n table=integrator1}
C {lab_pin.sym} 380 -310 0 1 {name=l111 lab=VRN}
C {lab_pin.sym} 340 -280 0 0 {name=l112 lab=P2D}
C {lab_pin.sym} 380 -250 0 1 {name=l113 lab=AN}
C {lab_pin.sym} 380 -280 0 1 {name=l114 lab=GND}
C {pfet.sym} 480 -280 0 0 {name=MRNP role=switch_p table=integrator1}
C {lab_pin.sym} 500 -310 0 1 {name=l115 lab=AN}
C {lab_pin.sym} 460 -280 0 0 {name=l116 lab=P2DB}
C {lab_pin.sym} 500 -250 0 1 {name=l117 lab=VRN}
C {lab_pin.sym} 500 -280 0 1 {name=l118 lab=VDD}
C {nfet.sym} 600 -280 0 0 {name=MBNN role=switch_n table=integrator1}
C {lab_pin.sym} 620 -310 0 1 {name=l119 lab=BN}
C {lab_pin.sym} 580 -280 0 0 {name=l120 lab=P1}
C {lab_pin.sym} 620 -250 0 1 {name=l121 lab=VCM}
C {lab_pin.sym} 620 -280 0 1 {name=l122 lab=GND}
C {pfet.sym} 720 -280 0 0 {name=MBNP role=switch_p table=integrator1}
C {lab_pin.sym} 740 -310 0 1 {name=l123 lab=VCM}
C {lab_pin.sym} 700 -280 0 0 {name=l124 lab=P1B}
C {lab_pin.sym} 740 -250 0 1 {name=l125 lab=BN}
C {lab_pin.sym} 740 -280 0 1 {name=l126 lab=VDD}
C {nfet.sym} 840 -280 0 0 {name=MXNN role=switch_n table=integrator1}
C {lab_pin.sym} 860 -310 0 1 {name=l127 lab=BN}
C {lab_pin.sym} 820 -280 0 0 {name=l128 lab=P2}
C {lab_pin.sym} 860 -250 0 1 {name=l129 lab=INP}
C {lab_pin.sym} 860 -280 0 1 {name=l130 lab=GND}
C {pfet.sym} 960 -280 0 0 {name=MXNP role=switch_p table=integrator1}
C {lab_pin.sym} 980 -310 0 1 {name=l131 lab=INP}
C {lab_pin.sym} 940 -280 0 0 {name=l132 lab=P2B}
C {lab_pin.sym} 980 -250 0 1 {name=l133 lab=BN}
C {lab_pin.sym} 980 -280 0 1 {name=l134 lab=VDD}
C {capa.sym} 140 -140 0 0 {name=CSP value=\{cs\} m=1}
C {lab_pin.sym} 140 -170 0 0 {name=l135 lab=AP}
C {lab_pin.sym} 140 -110 0 0 {name=l136 lab=BP}
C {capa.sym} 240 -140 0 0 {name=CSN value=\{cs\} m=1}
C {lab_pin.sym} 240 -170 0 0 {name=l137 lab=AN}
C {lab_pin.sym} 240 -110 0 0 {name=l138 lab=BN}
C {capa.sym} 340 -140 0 0 {name=CIP value=\{ci\} m=1}
C {lab_pin.sym} 340 -170 0 0 {name=l139 lab=INN}
C {lab_pin.sym} 340 -110 0 0 {name=l140 lab=OUTP}
C {capa.sym} 440 -140 0 0 {name=CIN value=\{ci\} m=1}
C {lab_pin.sym} 440 -170 0 0 {name=l141 lab=INP}
C {lab_pin.sym} 440 -110 0 0 {name=l142 lab=OUTN}
C {capa.sym} 540 -140 0 0 {name=CSUMP value=\{csum\} m=1}
C {lab_pin.sym} 540 -170 0 0 {name=l143 lab=INN}
C {lab_pin.sym} 540 -110 0 0 {name=l144 lab=GND}
C {capa.sym} 640 -140 0 0 {name=CSUMN value=\{csum\} m=1}
C {lab_pin.sym} 640 -170 0 0 {name=l145 lab=INP}
C {lab_pin.sym} 640 -110 0 0 {name=l146 lab=GND}
C {capa.sym} 740 -140 0 0 {name=COUTP value=\{cout\} m=1}
C {lab_pin.sym} 740 -170 0 0 {name=l147 lab=OUTP}
C {lab_pin.sym} 740 -110 0 0 {name=l148 lab=GND}
C {capa.sym} 840 -140 0 0 {name=COUTN value=\{cout\} m=1}
C {lab_pin.sym} 840 -170 0 0 {name=l149 lab=OUTN}
C {lab_pin.sym} 840 -110 0 0 {name=l150 lab=GND}
C {bsource.sym} 980 -140 0 0 {name=BRSTP VAR=I FUNC="v(inn,outp)*v(rst)/(v(vdd)*rreset)" m=1}
C {lab_pin.sym} 980 -170 0 0 {name=l151 lab=INN}
C {lab_pin.sym} 980 -110 0 0 {name=l152 lab=OUTP}
C {bsource.sym} 1100 -140 0 0 {name=BRSTN VAR=I FUNC="v(inp,outn)*v(rst)/(v(vdd)*rreset)" m=1}
C {lab_pin.sym} 1100 -170 0 0 {name=l153 lab=INP}
C {lab_pin.sym} 1100 -110 0 0 {name=l154 lab=OUTN}
C {ota.sym} 300 100 0 0 {name=xdut}
C {lab_pin.sym} 200 10 0 0 {name=l155 lab=INP}
C {lab_pin.sym} 200 40 0 0 {name=l156 lab=INN}
C {lab_pin.sym} 200 70 0 0 {name=l157 lab=CMC}
C {lab_pin.sym} 200 100 0 0 {name=l158 lab=VBN}
C {lab_pin.sym} 200 130 0 0 {name=l159 lab=VBP}
C {lab_pin.sym} 200 160 0 0 {name=l160 lab=VCN}
C {lab_pin.sym} 200 190 0 0 {name=l161 lab=VCP}
C {lab_pin.sym} 400 70 0 1 {name=l162 lab=OUTP}
C {lab_pin.sym} 400 130 0 1 {name=l163 lab=OUTN}
C {lab_pin.sym} 300 -40 0 0 {name=l164 lab=VDD}
C {lab_pin.sym} 300 240 0 0 {name=l165 lab=GND}
T {Linear common-mode loop of gain kcm around CMREF} 480 180 0 0 0.3 0.3 {}
C {bsource.sym} 540 120 0 0 {name=BCMC VAR=V FUNC="v(cmref)+kcm*(0.5*(v(outp)+v(outn))-v(vcm))" m=1}
C {lab_pin.sym} 540 90 0 0 {name=l166 lab=CMC}
C {lab_pin.sym} 540 150 0 0 {name=l167 lab=GND}
T {One gate, on, with a test current at VCM} 700 20 0 0 0.3 0.3 {}
C {nfet.sym} 720 120 0 0 {name=MTN role=switch_n table=integrator1}
C {lab_pin.sym} 740 90 0 1 {name=l168 lab=TSW}
C {lab_pin.sym} 700 120 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 740 150 0 1 {name=l170 lab=VCM}
C {lab_pin.sym} 740 120 0 1 {name=l171 lab=GND}
C {pfet.sym} 840 120 0 0 {name=MTP role=switch_p table=integrator1}
C {lab_pin.sym} 860 90 0 1 {name=l172 lab=VCM}
C {lab_pin.sym} 820 120 0 0 {name=l173 lab=GND}
C {lab_pin.sym} 860 150 0 1 {name=l174 lab=TSW}
C {lab_pin.sym} 860 120 0 1 {name=l175 lab=VDD}
C {isource.sym} 980 120 0 0 {name=ITEST value=\{itest\}}
C {lab_pin.sym} 980 90 0 0 {name=l176 lab=GND}
C {lab_pin.sym} 980 150 0 0 {name=l177 lab=TSW}
C {code_shown.sym} -900 560 0 0 {name=TABLE only_toplevel=false value="tcleval(.param itail=[ara::sizevalue ota itail] isource=[ara::sizevalue ota isource] ibranch=\{isource-itail/2\} vmargin_n=[ara::sizevalue ota vmargin_n] vmargin_p=[ara::sizevalue ota vmargin_p] fs=[ara::sizevalue modulator fs] cs=[ara::sizevalue integrator1 cs] ci=[ara::sizevalue integrator1 ci] csum=[ara::sizevalue integrator1 csum] cout=[ara::sizevalue integrator1 cout])"}
C {code_shown.sym} -900 620 0 0 {name=TIMING only_toplevel=false value="* At tmax = 2 ns ngspice stopped with a time step too small at a source
* breakpoint in the quiet p1 before the second step.
* kcm is of the order of the gain of the switched-capacitor network that
* it stands for. At 20 the common-mode loop oscillates at slow_hot.
.param tgap=60n tedge=5n tdelay=20n treset=1u tsample=2u tcycle=8u thold=2u tmax=1n
.param tflip=\{tsample+(tcycle-tsample)/2\} rflip=\{tcycle+tsample/2\}
.param vin=\{fs*pow(10,-3/20)\} vref=\{fs\} kcm=1 rreset=100 itest=100n
.csparam tgap=\{tgap\}
.csparam tedge=\{tedge\}
.csparam tsample=\{tsample\}
.csparam tcycle=\{tcycle\}
.csparam thold=\{thold\}
.csparam tmax=\{tmax\}
.csparam itest=\{itest\}
.csparam expect=\{cs/ci*(vin+vref)\}"}
C {code_shown.sym} 100 560 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
let tstop = 2 * tcycle
tran 1n $&tstop 0 $&tmax

* PROBES
* A missing net leaves its vector undefined, so the let fails and ok
* stays 0.
let ok = 0
let od = v(outp) - v(outn)
let switch_kohm = (v(tsw)[0] - v(vcm)[0]) / itest / 1k
let ok = vecmax(time) ge tstop - 1p and length(od) eq length(time) and length(switch_kohm) eq 1
if ok eq 0
  echo \\"error: the transient or a probe of OUTP, OUTN or TSW failed\\"
  quit 1
end
let index = vector(length(time))
let slew = vector(2)
let settle = vector(2)
let hold_us = thold / 1u

* STEPS
* Each step runs from the output as p2 starts to rise to the output as
* p2 starts to fall. The first is positive and the second negative.
let k = 0
foreach direction positive negative
  let sign = 1 - 2 * k
  let start = k * tcycle + tsample
  let rise = start + tedge / 2
  let end = (k + 1) * tcycle - tgap - tedge
  unlet od_before od_end t20 t60
  meas tran od_before find od at=$&start
  meas tran od_end find od at=$&end
  let ok = 0
  let ok = length(od_before) eq 1 and length(od_end) eq 1
  if ok eq 0
    echo \\"error: OUTP - OUTN cannot be read at the ends of the $direction step\\"
    quit 1
  end
  let step = od_end - od_before
  if sign * step lt 0.5 * expect
    echo \\"error: the $direction step moved OUTP - OUTN by $&step V, not at least half of the $&expect V that its charge gives\\"
    quit 1
  end

  * SLEW
  * The output first jumps away from its final value as the reference is
  * switched in, and slews back from the furthest point of that jump. The
  * levels are taken from there, so that the 60 % crossing still falls
  * while the input pair is fully steered, and only crossings toward the
  * final value count.
  let window = (time ge start) * (time le end)
  let turn = sign * vecmin(sign * od + (1 - window) * 1k)
  let level20 = turn + 0.2 * (od_end - turn)
  let level60 = turn + 0.6 * (od_end - turn)
  if sign gt 0
    meas tran t20 when od=$&level20 rise=1 from=$&start to=$&end
    meas tran t60 when od=$&level60 rise=1 from=$&start to=$&end
  else
    meas tran t20 when od=$&level20 fall=1 from=$&start to=$&end
    meas tran t60 when od=$&level60 fall=1 from=$&start to=$&end
  end
  let ok = 0
  let ok = length(t20) eq 1 and length(t60) eq 1
  if ok eq 0
    echo \\"error: OUTP - OUTN does not cross 20 % and 60 % of the $direction step in its p2\\"
    quit 1
  end
  let slew[k] = 0.4 * abs(od_end - turn) / (t60 - t20) / 1e6

  * SETTLING
  * The last time point outside 0.1 % of the step around the final value,
  * interpolated to the edge of that band.
  let band = 1m * abs(step)
  let outside = abs(od - od_end) gt band
  let last = vecmax(outside * window * index)
  let next = last + 1
  let t0 = time[$&last]
  let t1 = time[$&next]
  let v0 = od[$&last]
  let v1 = od[$&next]
  let edge = od_end + band * (2 * (v0 gt od_end) - 1)
  let settled = t0 + (edge - v0) * (t1 - t0) / (v1 - v0)
  if settled gt end - thold
    echo \\"error: the $direction step is outside 0.1 % of its final value within $&hold_us us of the end of its p2, so it never settles\\"
    quit 1
  end
  let settle[k] = (settled - rise) / 1e-6
  let k = k + 1
end

* FIGURES
let slew_v_us = vecmin(slew)
let settle_us = vecmax(settle)
echo \\"slew_v_us = $&slew_v_us\\"
echo \\"settle_us = $&settle_us\\"
echo \\"switch_kohm = $&switch_kohm\\"
.endc"}
