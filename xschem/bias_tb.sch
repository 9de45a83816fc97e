v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The bias cell with replicas of the devices that each output biases, at the voltages they see in the OTAs and the preamp} -900 -620 0 0 0.4 0.4 {}
T {AVDD and IBIAS rise from zero over trise in the transient and sit at vdd and ibias in the operating point} -900 -560 0 0 0.3 0.3 {}
C {vsource.sym} -880 -460 0 0 {name=VDD value="dc \{vdd\} pwl(0 0 \{trise\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -880 -490 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -880 -430 0 0 {name=l2 lab=GND}
C {vsource.sym} -760 -460 0 0 {name=VAVDD value=0 savecurrent=false}
C {lab_pin.sym} -760 -490 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -760 -430 0 0 {name=l4 lab=AVDD}
C {isource.sym} -640 -460 0 0 {name=IIB value="dc \{ibias\} pwl(0 0 \{trise\} \{ibias\})"}
C {lab_pin.sym} -640 -490 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -640 -430 0 0 {name=l6 lab=IB}
C {vsource.sym} -520 -460 0 0 {name=VIB value=0 savecurrent=false}
C {lab_pin.sym} -520 -490 0 0 {name=l7 lab=IB}
C {lab_pin.sym} -520 -430 0 0 {name=l8 lab=IBIAS}
C {bsource.sym} -400 -460 0 0 {name=BCM VAR=V FUNC="0.5*v(vdd)" m=1}
C {lab_pin.sym} -400 -490 0 0 {name=l9 lab=VCM}
C {lab_pin.sym} -400 -430 0 0 {name=l10 lab=GND}
C {bias.sym} -100 -440 0 0 {name=xdut}
C {lab_pin.sym} -200 -440 0 0 {name=l11 lab=IBIAS}
C {lab_pin.sym} 0 -515 0 1 {name=l12 lab=VBN}
C {lab_pin.sym} 0 -485 0 1 {name=l13 lab=VBP}
C {lab_pin.sym} 0 -455 0 1 {name=l14 lab=VCN}
C {lab_pin.sym} 0 -425 0 1 {name=l15 lab=VCP}
C {lab_pin.sym} 0 -395 0 1 {name=l16 lab=VBNQ}
C {lab_pin.sym} 0 -365 0 1 {name=l17 lab=CMREF}
C {lab_pin.sym} -100 -565 0 0 {name=l18 lab=AVDD}
C {lab_pin.sym} -100 -315 0 0 {name=l19 lab=GND}
T {OTA 1: tail and input pair at VCM, one folding source and cascode, one sink and cascode, output held at VCM} -900 -220 0 0 0.3 0.3 {}
C {nfet.sym} -880 -60 0 0 {name=MT1 role=tail table=ota apart=true}
C {lab_pin.sym} -860 -90 0 1 {name=l20 lab=TAIL1}
C {lab_pin.sym} -900 -60 0 0 {name=l21 lab=VBN}
C {lab_pin.sym} -860 -30 0 1 {name=l22 lab=ST1}
C {lab_pin.sym} -860 -60 0 1 {name=l23 lab=GND}
C {vsource.sym} -860 40 0 0 {name=VMT1 value=0 savecurrent=false}
C {lab_pin.sym} -860 10 0 0 {name=l24 lab=ST1}
C {lab_pin.sym} -860 70 0 0 {name=l25 lab=GND}
C {nfet.sym} -740 -160 0 0 {name=MI1 role=input table=ota apart=true}
C {lab_pin.sym} -720 -190 0 1 {name=l26 lab=F1}
C {lab_pin.sym} -760 -160 0 0 {name=l27 lab=VCM}
C {lab_pin.sym} -720 -130 0 1 {name=l28 lab=TAIL1}
C {lab_pin.sym} -720 -160 0 1 {name=l29 lab=GND}
C {nfet.sym} -620 -160 0 0 {name=MI2 role=input table=ota apart=true}
C {lab_pin.sym} -600 -190 0 1 {name=l30 lab=F2}
C {lab_pin.sym} -640 -160 0 0 {name=l31 lab=VCM}
C {lab_pin.sym} -600 -130 0 1 {name=l32 lab=TAIL1}
C {lab_pin.sym} -600 -160 0 1 {name=l33 lab=GND}
C {bsource.sym} -500 -140 0 0 {name=BF2 VAR=V FUNC="v(f1)" m=1}
C {lab_pin.sym} -500 -170 0 0 {name=l34 lab=F2}
C {lab_pin.sym} -500 -110 0 0 {name=l35 lab=GND}
C {vsource.sym} -380 -140 0 0 {name=VMS1 value=0 savecurrent=false}
C {lab_pin.sym} -380 -170 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} -380 -110 0 0 {name=l37 lab=SS1}
C {pfet.sym} -280 -160 0 0 {name=MS1 role=psource table=ota apart=true}
C {lab_pin.sym} -260 -190 0 1 {name=l38 lab=SS1}
C {lab_pin.sym} -300 -160 0 0 {name=l39 lab=VBP}
C {lab_pin.sym} -260 -130 0 1 {name=l40 lab=F1}
C {lab_pin.sym} -260 -160 0 1 {name=l41 lab=VDD}
C {pfet.sym} -160 -160 0 0 {name=MC1 role=pcasc table=ota apart=true}
C {lab_pin.sym} -140 -190 0 1 {name=l42 lab=F1}
C {lab_pin.sym} -180 -160 0 0 {name=l43 lab=VCP}
C {lab_pin.sym} -140 -130 0 1 {name=l44 lab=OUT1}
C {lab_pin.sym} -140 -160 0 1 {name=l45 lab=VDD}
C {vsource.sym} -40 -140 0 0 {name=VOUT1 value=0 savecurrent=false}
C {lab_pin.sym} -40 -170 0 0 {name=l46 lab=OUT1}
C {lab_pin.sym} -40 -110 0 0 {name=l47 lab=VCM}
C {nfet.sym} -280 -20 0 0 {name=MN1 role=ncasc table=ota apart=true}
C {lab_pin.sym} -260 -50 0 1 {name=l48 lab=OUT1}
C {lab_pin.sym} -300 -20 0 0 {name=l49 lab=VCN}
C {lab_pin.sym} -260 10 0 1 {name=l50 lab=N1}
C {lab_pin.sym} -260 -20 0 1 {name=l51 lab=GND}
C {nfet.sym} -160 -20 0 0 {name=MK1 role=nsink table=ota apart=true}
C {lab_pin.sym} -140 -50 0 1 {name=l52 lab=N1}
C {lab_pin.sym} -180 -20 0 0 {name=l53 lab=CMREF}
C {lab_pin.sym} -140 10 0 1 {name=l54 lab=SK1}
C {lab_pin.sym} -140 -20 0 1 {name=l55 lab=GND}
C {vsource.sym} -40 0 0 0 {name=VMK1 value=0 savecurrent=false}
C {lab_pin.sym} -40 -30 0 0 {name=l56 lab=SK1}
C {lab_pin.sym} -40 30 0 0 {name=l57 lab=GND}
T {OTA 2: tail and input pair, drains at the folding node of OTA 1} 100 -220 0 0 0.3 0.3 {}
C {nfet.sym} 120 -60 0 0 {name=MT2 role=tail table=ota apart=true}
C {lab_pin.sym} 140 -90 0 1 {name=l58 lab=TAIL2}
C {lab_pin.sym} 100 -60 0 0 {name=l59 lab=VBN}
C {lab_pin.sym} 140 -30 0 1 {name=l60 lab=GND}
C {lab_pin.sym} 140 -60 0 1 {name=l61 lab=GND}
C {nfet.sym} 240 -160 0 0 {name=MI3 role=input table=ota apart=true}
C {lab_pin.sym} 260 -190 0 1 {name=l62 lab=F2}
C {lab_pin.sym} 220 -160 0 0 {name=l63 lab=VCM}
C {lab_pin.sym} 260 -130 0 1 {name=l64 lab=TAIL2}
C {lab_pin.sym} 260 -160 0 1 {name=l65 lab=GND}
C {nfet.sym} 360 -160 0 0 {name=MI4 role=input table=ota apart=true}
C {lab_pin.sym} 380 -190 0 1 {name=l66 lab=F2}
C {lab_pin.sym} 340 -160 0 0 {name=l67 lab=VCM}
C {lab_pin.sym} 380 -130 0 1 {name=l68 lab=TAIL2}
C {lab_pin.sym} 380 -160 0 1 {name=l69 lab=GND}
T {Preamp in p2: each input device closed gate to drain, diode and cross-coupled loads} -900 120 0 0 0.3 0.3 {}
C {nfet.sym} -880 300 0 0 {name=MQT role=tail table=quantizer apart=true}
C {lab_pin.sym} -860 270 0 1 {name=l70 lab=TAILQ}
C {lab_pin.sym} -900 300 0 0 {name=l71 lab=VBNQ}
C {lab_pin.sym} -860 330 0 1 {name=l72 lab=SQ}
C {lab_pin.sym} -860 300 0 1 {name=l73 lab=GND}
C {vsource.sym} -860 400 0 0 {name=VMQ value=0 savecurrent=false}
C {lab_pin.sym} -860 370 0 0 {name=l74 lab=SQ}
C {lab_pin.sym} -860 430 0 0 {name=l75 lab=GND}
C {nfet.sym} -740 220 0 0 {name=MQI1 role=input table=quantizer apart=true}
C {lab_pin.sym} -720 190 0 1 {name=l76 lab=G1}
C {lab_pin.sym} -760 220 0 0 {name=l77 lab=G1}
C {lab_pin.sym} -720 250 0 1 {name=l78 lab=TAILQ}
C {lab_pin.sym} -720 220 0 1 {name=l79 lab=GND}
C {nfet.sym} -620 220 0 0 {name=MQI2 role=input table=quantizer apart=true}
C {lab_pin.sym} -600 190 0 1 {name=l80 lab=G2}
C {lab_pin.sym} -640 220 0 0 {name=l81 lab=G2}
C {lab_pin.sym} -600 250 0 1 {name=l82 lab=TAILQ}
C {lab_pin.sym} -600 220 0 1 {name=l83 lab=GND}
C {pfet.sym} -500 220 0 0 {name=MQD1 role=diode table=quantizer apart=true}
C {lab_pin.sym} -480 190 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} -520 220 0 0 {name=l85 lab=G1}
C {lab_pin.sym} -480 250 0 1 {name=l86 lab=G1}
C {lab_pin.sym} -480 220 0 1 {name=l87 lab=VDD}
C {pfet.sym} -380 220 0 0 {name=MQD2 role=diode table=quantizer apart=true}
C {lab_pin.sym} -360 190 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} -400 220 0 0 {name=l89 lab=G2}
C {lab_pin.sym} -360 250 0 1 {name=l90 lab=G2}
C {lab_pin.sym} -360 220 0 1 {name=l91 lab=VDD}
C {pfet.sym} -260 220 0 0 {name=MQC1 role=cross table=quantizer apart=true}
C {lab_pin.sym} -240 190 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} -280 220 0 0 {name=l93 lab=G2}
C {lab_pin.sym} -240 250 0 1 {name=l94 lab=G1}
C {lab_pin.sym} -240 220 0 1 {name=l95 lab=VDD}
C {pfet.sym} -140 220 0 0 {name=MQC2 role=cross table=quantizer apart=true}
C {lab_pin.sym} -120 190 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} -160 220 0 0 {name=l97 lab=G1}
C {lab_pin.sym} -120 250 0 1 {name=l98 lab=G2}
C {lab_pin.sym} -120 220 0 1 {name=l99 lab=VDD}
T {Gates of the other three sources and cascodes of each kind in the two OTAs} 100 120 0 0 0.3 0.3 {}
C {pfet.sym} 120 220 0 0 {name=MLS1 role=psource table=ota apart=true}
C {lab_pin.sym} 140 190 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 100 220 0 0 {name=l101 lab=VBP}
C {lab_pin.sym} 140 250 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 140 220 0 1 {name=l103 lab=VDD}
C {pfet.sym} 240 220 0 0 {name=MLS2 role=psource table=ota apart=true}
C {lab_pin.sym} 260 190 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 220 220 0 0 {name=l105 lab=VBP}
C {lab_pin.sym} 260 250 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 260 220 0 1 {name=l107 lab=VDD}
C {pfet.sym} 360 220 0 0 {name=MLS3 role=psource table=ota apart=true}
C {lab_pin.sym} 380 190 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 340 220 0 0 {name=l109 lab=VBP}
C {lab_pin.sym} 380 250 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 380 220 0 1 {name=l111 lab=VDD}
C {pfet.sym} 480 220 0 0 {name=MLC1 role=pcasc table=ota apart=true}
C {lab_pin.sym} 500 190 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 460 220 0 0 {name=l113 lab=VCP}
C {lab_pin.sym} 500 250 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 500 220 0 1 {name=l115 lab=VDD}
C {pfet.sym} 600 220 0 0 {name=MLC2 role=pcasc table=ota apart=true}
C {lab_pin.sym} 620 190 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 580 220 0 0 {name=l117 lab=VCP}
C {lab_pin.sym} 620 250 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 620 220 0 1 {name=l119 lab=VDD}
C {pfet.sym} 720 220 0 0 {name=MLC3 role=pcasc table=ota apart=true}
C {lab_pin.sym} 740 190 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} 700 220 0 0 {name=l121 lab=VCP}
C {lab_pin.sym} 740 250 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 740 220 0 1 {name=l123 lab=VDD}
C {nfet.sym} 120 360 0 0 {name=MLN1 role=ncasc table=ota apart=true}
C {lab_pin.sym} 140 330 0 1 {name=l124 lab=GND}
C {lab_pin.sym} 100 360 0 0 {name=l125 lab=VCN}
C {lab_pin.sym} 140 390 0 1 {name=l126 lab=GND}
C {lab_pin.sym} 140 360 0 1 {name=l127 lab=GND}
C {nfet.sym} 240 360 0 0 {name=MLN2 role=ncasc table=ota apart=true}
C {lab_pin.sym} 260 330 0 1 {name=l128 lab=GND}
C {lab_pin.sym} 220 360 0 0 {name=l129 lab=VCN}
C {lab_pin.sym} 260 390 0 1 {name=l130 lab=GND}
C {lab_pin.sym} 260 360 0 1 {name=l131 lab=GND}
C {nfet.sym} 360 360 0 0 {name=MLN3 role=ncasc table=ota apart=true}
C {lab_pin.sym} 380 330 0 1 {name=l132 lab=GND}
C {lab_pin.sym} 340 360 0 0 {name=l133 lab=VCN}
C {lab_pin.sym} 380 390 0 1 {name=l134 lab=GND}
C {lab_pin.sym} 380 360 0 1 {name=l135 lab=GND}
C {code_shown.sym} -900 500 0 0 {name=TABLE only_toplevel=false value="tcleval(.param ibias=[ara::sizevalue bias ibias]
.param ref_fingers=[ara::sizevalue bias ref fingers] ref_stack=[ara::sizevalue bias stacks ref]
.param vbp_sink=[ara::sizevalue bias stacks vbp_sink] vbp_diode=[ara::sizevalue bias stacks vbp_diode]
.param vcp_sink=[ara::sizevalue bias stacks vcp_sink] vcp_diode=[ara::sizevalue bias stacks vcp_diode]
.param cmref_feed=[ara::sizevalue bias stacks cmref_feed] cmref_diode=[ara::sizevalue bias stacks cmref_diode]
.param vbnq_feed=[ara::sizevalue bias stacks vbnq_feed] vbnq_diode=[ara::sizevalue bias stacks vbnq_diode]
.param tail_fingers=[ara::sizevalue ota tail fingers] source_fingers=[ara::sizevalue ota psource fingers]
.param sink_fingers=[ara::sizevalue ota nsink fingers] pretail_fingers=[ara::sizevalue quantizer tail fingers]
.param finger=\{ref_stack/ref_fingers\} vcp_branch=\{finger/vcp_sink*vcp_diode\}
.param ratio_tail=\{finger*tail_fingers\} ratio_source=\{finger/vbp_sink*vbp_diode*source_fingers\}
.param ratio_sink=\{vcp_branch/cmref_feed*cmref_diode*sink_fingers\} ratio_pre=\{vcp_branch/vbnq_feed*vbnq_diode*pretail_fingers\}
.param trise=1u tstop=200u tmax=100n vband=2m
.csparam vdd=\{vdd\}
.csparam ratio_tail=\{ratio_tail\}
.csparam ratio_source=\{ratio_source\}
.csparam ratio_sink=\{ratio_sink\}
.csparam ratio_pre=\{ratio_pre\}
.csparam tstop=\{tstop\}
.csparam tmax=\{tmax\}
.csparam vband=\{vband\})"}
C {code_shown.sym} -900 700 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
setplot new
set results = $curplot

* OPERATING POINT
op
set point = $curplot
setplot $results
let ok = 0
let supply_op = \{$point\}.v(vdd)
let ibias_in = \{$point\}.i(vib)
let supply_ua = 1e6 * (\{$point\}.i(vavdd) + ibias_in)
let itail = \{$point\}.i(vmt1)
let isource = \{$point\}.i(vms1)
let isink = \{$point\}.i(vmk1)
let ipre = \{$point\}.i(vmq)
let iexcess = \{$point\}.i(vout1)
foreach output vbn vbp vcn vcp vbnq cmref
  let op_$output = \{$point\}.v($output)
end

* SATURATION MARGINS
* Sign conventions of vds and vdsat differ between models, so both are
* taken as magnitudes.
let gm_sink = @m.xmk1.msky130_fd_pr__nfet_01v8[gm]
let margin_tail_mv = 1e3 * (abs(@m.xmt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xmt1.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_source_mv = 1e3 * (abs(@m.xms1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xms1.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_pcasc_mv = 1e3 * (abs(@m.xmc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xmc1.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_ncasc_mv = 1e3 * (abs(@m.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xmn1.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_sink_mv = 1e3 * (abs(@m.xmk1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xmk1.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_pretail_mv = 1e3 * (abs(@m.xmqt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xmqt.msky130_fd_pr__nfet_01v8[vdsat]))

* OPERATING POINT CHECKS
* A failed analysis or probe leaves its vector undefined, so the let
* fails and ok stays 0.
let ok = length(supply_op) eq 1 and length(ibias_in) eq 1 and length(supply_ua) eq 1 and length(itail) eq 1 and length(isource) eq 1 and length(isink) eq 1 and length(ipre) eq 1 and length(iexcess) eq 1 and length(op_vbn) eq 1 and length(op_vbp) eq 1 and length(op_vcn) eq 1 and length(op_vcp) eq 1 and length(op_vbnq) eq 1 and length(op_cmref) eq 1 and length(gm_sink) eq 1 and length(margin_tail_mv) eq 1 and length(margin_source_mv) eq 1 and length(margin_pcasc_mv) eq 1 and length(margin_ncasc_mv) eq 1 and length(margin_sink_mv) eq 1 and length(margin_pretail_mv) eq 1
if ok eq 0
  echo \\"error: the operating point or a probe of the replicas failed\\"
  quit 1
end

* When Newton's method, gmin stepping and source stepping all fail,
* ngspice takes the operating point from a transient of the supply ramp
* and reports success. That point is at zero supply.
if abs(supply_op - vdd) gt 1m
  echo \\"error: no operating point was found at the full supply\\"
  quit 1
end
foreach current ibias_in itail isource isink ipre
  if $current le 0
    echo \\"error: $current is not positive, so no ratio can be taken\\"
    quit 1
  end
end
if gm_sink le 0
  echo \\"error: the sink replica has no transconductance, so the common-mode error cannot be taken\\"
  quit 1
end

* FIGURES OF THE OPERATING POINT
let itail_ua = 1e6 * itail
let isource_ua = 1e6 * isource
let isink_ua = 1e6 * isink
let ipre_ua = 1e6 * ipre
let folding_ratio = isource / itail
let margins = vector(6)
let margins[0] = margin_tail_mv
let margins[1] = margin_source_mv
let margins[2] = margin_pcasc_mv
let margins[3] = margin_ncasc_mv
let margins[4] = margin_sink_mv
let margins[5] = margin_pretail_mv
let sat_margin_mv = vecmin(margins)

* The output node of the replica is held at VCM, so the current left over
* there is what the sink carries short of the cascode's isource - itail/2.
* The common-mode loop moves CMC by that over gm to balance it, and with a
* loop gain of one from the outputs to CMC the outputs move as far.
let cm_error_mv = 1e3 * iexcess / gm_sink

* MIRROR RATIOS
let mirror = vector(4)
let mirror[0] = 100 * abs(itail / ibias_in / ratio_tail - 1)
let mirror[1] = 100 * abs(isource / ibias_in / ratio_source - 1)
let mirror[2] = 100 * abs(isink / ibias_in / ratio_sink - 1)
let mirror[3] = 100 * abs(ipre / ibias_in / ratio_pre - 1)
let mirror_error_pct = vecmax(mirror)

* START-UP
* Every node starts at zero. The start-up time is the last time that any
* output is more than vband from its operating point, interpolated
* between time points.
tran 10n $&tstop 0 $&tmax uic
set ramp = $curplot
let ok = 0
let ok = length(time) gt 1 and length(v(vbn)) eq length(time) and length(v(vbp)) eq length(time) and length(v(vcn)) eq length(time) and length(v(vcp)) eq length(time) and length(v(vbnq)) eq length(time) and length(v(cmref)) eq length(time)
if ok eq 0
  echo \\"error: the transient or a probe of the outputs failed\\"
  quit 1
end
let final = length(time) - 1
let reached = time[$&final]
if reached lt tstop - 1n
  echo \\"error: the transient stopped before its end\\"
  quit 1
end
let index = vector(length(time))
let startup = 0
foreach output vbn vbp vcn vcp vbnq cmref
  let away = abs(v($output) - \{$results\}.op_$output)
  if away[$&final] gt vband
    echo \\"error: $output is still more than vband from its operating point at the end of the transient, so the bias never starts\\"
    quit 1
  end
  let outside = away gt vband
  let last = vecmax(outside * index)
  if outside[0] + last gt 0
    let next = last + 1
    let t0 = time[$&last]
    let t1 = time[$&next]
    let a0 = away[$&last]
    let a1 = away[$&next]
    let exit = t0 + (a0 - vband) * (t1 - t0) / (a0 - a1)
    if exit gt startup
      let startup = exit
    end
  end
end
let startup_us = 1e6 * startup
setplot $results
let startup_us = \{$ramp\}.startup_us

* FIGURES
echo \\"supply_ua = $&supply_ua\\"
echo \\"itail_ua = $&itail_ua\\"
echo \\"isource_ua = $&isource_ua\\"
echo \\"isink_ua = $&isink_ua\\"
echo \\"ipre_ua = $&ipre_ua\\"
echo \\"folding_ratio = $&folding_ratio\\"
echo \\"vbn_v = $&op_vbn\\"
echo \\"vbp_v = $&op_vbp\\"
echo \\"vcn_v = $&op_vcn\\"
echo \\"vcp_v = $&op_vcp\\"
echo \\"vbnq_v = $&op_vbnq\\"
echo \\"cmref_v = $&op_cmref\\"
echo \\"margin_tail_mv = $&margin_tail_mv\\"
echo \\"margin_source_mv = $&margin_source_mv\\"
echo \\"margin_pcasc_mv = $&margin_pcasc_mv\\"
echo \\"margin_ncasc_mv = $&margin_ncasc_mv\\"
echo \\"margin_sink_mv = $&margin_sink_mv\\"
echo \\"margin_pretail_mv = $&margin_pretail_mv\\"
echo \\"sat_margin_mv = $&sat_margin_mv\\"
echo \\"cm_error_mv = $&cm_error_mv\\"
echo \\"mirror_error_pct = $&mirror_error_pct\\"
echo \\"startup_us = $&startup_us\\"
.endc"}
