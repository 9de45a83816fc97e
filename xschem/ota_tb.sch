v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The extracted ota with its outputs held at VCM by BCMC. BVID sets the input that gives the output set by VT.} -900 -560 0 0 0.4 0.4 {}
T {Stand-in bias: diodes sized as the OTA devices, currents from the ota sizing table} -900 -260 0 0 0.3 0.3 {}
C {vsource.sym} -880 -400 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -880 -430 0 0 {name=l1 lab=VDD}
C {gnd.sym} -880 -370 0 0 {name=g1 lab=GND}
C {vsource.sym} -760 -400 0 0 {name=VBIAS value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -760 -430 0 0 {name=l2 lab=VDDB}
C {gnd.sym} -760 -370 0 0 {name=g2 lab=GND}
C {vsource.sym} -640 -400 0 0 {name=VCM value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} -640 -430 0 0 {name=l3 lab=VCM}
C {gnd.sym} -640 -370 0 0 {name=g3 lab=GND}
C {isource.sym} -880 -160 0 0 {name=ITAIL value=\{itail\}}
C {lab_pin.sym} -880 -190 0 0 {name=l4 lab=VDDB}
C {lab_pin.sym} -880 -130 0 0 {name=l5 lab=VBN}
C {nfet.sym} -900 -60 0 0 {name=MBN role=tail table=ota}
C {lab_pin.sym} -880 -90 0 1 {name=l6 lab=VBN}
C {lab_pin.sym} -920 -60 0 0 {name=l7 lab=VBN}
C {gnd.sym} -880 -30 0 0 {name=g4 lab=GND}
C {lab_pin.sym} -880 -60 0 1 {name=l8 lab=GND}
C {pfet.sym} -720 -160 0 0 {name=MBP role=psource table=ota}
C {lab_pin.sym} -700 -190 0 1 {name=l9 lab=VDDB}
C {lab_pin.sym} -740 -160 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} -700 -130 0 1 {name=l11 lab=VBP}
C {lab_pin.sym} -700 -160 0 1 {name=l12 lab=VDDB}
C {isource.sym} -700 -60 0 0 {name=IBP value=\{isource\}}
C {lab_pin.sym} -700 -90 0 0 {name=l13 lab=VBP}
C {gnd.sym} -700 -30 0 0 {name=g5 lab=GND}
C {isource.sym} -520 -160 0 0 {name=ICN value=\{ibranch\}}
C {lab_pin.sym} -520 -190 0 0 {name=l14 lab=VDDB}
C {lab_pin.sym} -520 -130 0 0 {name=l15 lab=VCN}
C {nfet.sym} -540 -60 0 0 {name=MCN role=ncasc table=ota}
C {lab_pin.sym} -520 -90 0 1 {name=l16 lab=VCN}
C {lab_pin.sym} -560 -60 0 0 {name=l17 lab=VCN}
C {lab_pin.sym} -520 -30 0 1 {name=l18 lab=SN}
C {lab_pin.sym} -520 -60 0 1 {name=l19 lab=GND}
C {vsource.sym} -520 40 0 0 {name=VSN value=\{vmargin_n\} savecurrent=false}
C {lab_pin.sym} -520 10 0 0 {name=l20 lab=SN}
C {gnd.sym} -520 70 0 0 {name=g6 lab=GND}
C {vsource.sym} -340 -240 0 0 {name=VSP value=\{vmargin_p\} savecurrent=false}
C {lab_pin.sym} -340 -270 0 0 {name=l21 lab=VDDB}
C {lab_pin.sym} -340 -210 0 0 {name=l22 lab=SP}
C {pfet.sym} -360 -160 0 0 {name=MCP role=pcasc table=ota}
C {lab_pin.sym} -340 -190 0 1 {name=l23 lab=SP}
C {lab_pin.sym} -380 -160 0 0 {name=l24 lab=VCP}
C {lab_pin.sym} -340 -130 0 1 {name=l25 lab=VCP}
C {lab_pin.sym} -340 -160 0 1 {name=l26 lab=VDDB}
C {isource.sym} -340 -60 0 0 {name=ICP value=\{ibranch\}}
C {lab_pin.sym} -340 -90 0 0 {name=l27 lab=VCP}
C {gnd.sym} -340 -30 0 0 {name=g7 lab=GND}
C {ota.sym} 200 0 0 0 {name=xdut}
C {lab_pin.sym} 100 -90 0 0 {name=l28 lab=INP}
C {lab_pin.sym} 100 -60 0 0 {name=l29 lab=INN}
C {lab_pin.sym} 100 -30 0 0 {name=l30 lab=CMC}
C {lab_pin.sym} 100 0 0 0 {name=l31 lab=VBN}
C {lab_pin.sym} 100 30 0 0 {name=l32 lab=VBP}
C {lab_pin.sym} 100 60 0 0 {name=l33 lab=VCN}
C {lab_pin.sym} 100 90 0 0 {name=l34 lab=VCP}
C {lab_pin.sym} 300 -30 0 1 {name=l35 lab=OUTP}
C {lab_pin.sym} 300 30 0 1 {name=l36 lab=OUTN}
C {lab_pin.sym} 200 -140 0 0 {name=l37 lab=VDD}
C {gnd.sym} 200 140 0 0 {name=g8 lab=GND}
C {capa.sym} 420 0 0 0 {name=CLP value=\{cload\} m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l38 lab=OUTP}
C {gnd.sym} 420 30 0 0 {name=g9 lab=GND}
C {capa.sym} 520 0 0 0 {name=CLN value=\{cload\} m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l39 lab=OUTN}
C {gnd.sym} 520 30 0 0 {name=g10 lab=GND}
T {Loops: common mode to VCM, outputs to VT} 0 220 0 0 0.3 0.3 {}
C {bsource.sym} 40 320 0 0 {name=BCMC VAR=V FUNC="0.5*v(vdd)*(1+tanh(1000*(0.5*(v(outp)+v(outn))-v(vcm))))" m=1}
C {lab_pin.sym} 40 290 0 0 {name=l40 lab=CMC}
C {gnd.sym} 40 350 0 0 {name=g11 lab=GND}
C {vsource.sym} 200 320 0 0 {name=VT value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 200 290 0 0 {name=l41 lab=T}
C {gnd.sym} 200 350 0 0 {name=g12 lab=GND}
C {bsource.sym} 340 320 0 0 {name=BVID VAR=V FUNC="v(t)-v(outp)+v(outn)" m=1}
C {lab_pin.sym} 340 290 0 0 {name=l42 lab=VID}
C {gnd.sym} 340 350 0 0 {name=g13 lab=GND}
C {bsource.sym} 480 320 0 0 {name=BINP VAR=V FUNC="v(vcm)+0.5*v(vid)" m=1}
C {lab_pin.sym} 480 290 0 0 {name=l43 lab=INP}
C {gnd.sym} 480 350 0 0 {name=g14 lab=GND}
C {bsource.sym} 620 320 0 0 {name=BINN VAR=V FUNC="v(vcm)-0.5*v(vid)" m=1}
C {lab_pin.sym} 620 290 0 0 {name=l44 lab=INN}
C {gnd.sym} 620 350 0 0 {name=g15 lab=GND}
C {code_shown.sym} -900 160 0 0 {name=TABLE only_toplevel=false value="tcleval(.param itail=[ara::sizevalue ota itail] isource=[ara::sizevalue ota isource] ibranch=\{isource-itail/2\} vmargin_n=[ara::sizevalue ota vmargin_n] vmargin_p=[ara::sizevalue ota vmargin_p] cload=[ara::sizevalue ota cload])"}
C {code_shown.sym} -900 260 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
setplot new
set results = $curplot

* OPERATING POINT AT ZERO OUTPUT
op
set point = $curplot
setplot $results
let supply = \{$point\}.v(vdd)
let vcm = \{$point\}.v(vcm)
let vod_zero = \{$point\}.v(outp) - \{$point\}.v(outn)
let tail_v = \{$point\}.v(xdut.tail)
let vocm_v = (\{$point\}.v(outp) + \{$point\}.v(outn)) / 2
let supply_ua = -1e6 * \{$point\}.i(vdd)

* OPEN-LOOP GAIN
* VT drives the outputs through BVID. The gain is taken as the ratio of
* the outputs to the OTA's own input, so the loop does not enter it.
ac dec 100 1m 1g
let gain_db = db((v(outp) - v(outn)) / v(vid))
let phase_deg = 180 / pi * cph((v(outp) - v(outn)) / v(vid))
meas ac ugb_hz when gain_db=0
meas ac phase_ugb find phase_deg at=ugb_hz
set point = $curplot
setplot $results
let dc_gain_db = \{$point\}.gain_db[0]
let dc_gain = real((\{$point\}.v(outp) - \{$point\}.v(outn)) / \{$point\}.v(vid))
let dc_gain = dc_gain[0]
let ugb_mhz = \{$point\}.ugb_hz / 1e6
let phase_margin_deg = 180 + \{$point\}.phase_ugb

* OPERATING POINT CHECKS
* A failed analysis or measure leaves its vector undefined, so the let
* fails and ok stays 0.
let ok = 0
let ok = length(\{$point\}.frequency) gt 1 and length(supply) eq 1 and length(vcm) eq 1 and length(vod_zero) eq 1 and length(tail_v) eq 1 and length(vocm_v) eq 1 and length(supply_ua) eq 1 and length(dc_gain_db) eq 1 and length(dc_gain) eq 1 and length(ugb_mhz) eq 1 and length(phase_margin_deg) eq 1
if ok eq 0
  echo \\"error: the operating point or the AC analysis at zero output failed\\"
  quit 1
end
if dc_gain le 0
  echo \\"error: OUTP - OUTN falls as INP - INN rises, so the OTA's outputs are swapped\\"
  quit 1
end
if abs(vocm_v - vcm) gt 10m
  echo \\"error: the common-mode loop does not hold the outputs at VCM\\"
  quit 1
end
if dc_gain_db lt 60
  echo \\"error: the gain at zero output is below 60 dB, so no range around zero reaches 60 dB\\"
  quit 1
end

* GAIN WINDOW
* Each side is walked out from zero output in steps of vdd/20 until the
* gain falls below 60 dB, and the last step is then halved ten times.
* The loop in BVID sets the input for each output, so the outputs never
* run into a rail as they would in an open-loop sweep of the input.
let swing_v = vector(2)
let side_index = 0
foreach side -1 1
  let pass = 0
  let pass_vod = vod_zero
  let fail = 0
  let halvings = 0
  while halvings lt 10
    if fail eq 0
      let x = pass + 0.05
    else
      let x = (pass + fail) / 2
      let halvings = halvings + 1
    end
    if x gt 1.001
      echo \\"error: the gain is still at least 60 dB at an output of $side x vdd\\"
      quit 1
    end
    let target = $side * x * supply
    alter vt dc = $&target
    op
    set point = $curplot
    ac lin 1 1m 1m
    set small = $curplot
    setplot $results
    unlet vod step_gain
    let ok = 0
    let vod = \{$point\}.v(outp) - \{$point\}.v(outn)
    let step_gain = mag((\{$small\}.v(outp) - \{$small\}.v(outn)) / \{$small\}.v(vid))
    let ok = length(\{$small\}.frequency) eq 1 and length(vod) eq 1 and length(step_gain) eq 1
    if ok eq 0
      echo \\"error: the analysis at an output of $&target V failed\\"
      quit 1
    end
    destroy $point $small
    if step_gain ge 1000
      let pass = x
      let pass_vod = vod
    else
      let fail = x
    end
  end
  let swing_v[side_index] = pass_vod
  let side_index = side_index + 1
end
let swing_neg_v = swing_v[0]
let swing_pos_v = swing_v[1]

* FIGURES
echo \\"dc_gain_db = $&dc_gain_db\\"
echo \\"swing_neg_v = $&swing_neg_v\\"
echo \\"swing_pos_v = $&swing_pos_v\\"
echo \\"tail_v = $&tail_v\\"
echo \\"vocm_v = $&vocm_v\\"
echo \\"ugb_mhz = $&ugb_mhz\\"
echo \\"phase_margin_deg = $&phase_margin_deg\\"
echo \\"supply_ua = $&supply_ua\\"
.endc"}
