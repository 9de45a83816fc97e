v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The quantizer decides 24 times: +-3 mV after small decisions of both signs and after 1.6 FS of either sign, at the small level vsmall. p2 comes first in each period.} -900 -560 0 0 0.4 0.4 {}
T {Supplies, VCM and the stand-in bias of the preamp tail} -900 -480 0 0 0.3 0.3 {}
C {vsource.sym} -880 -400 0 0 {name=VAVDD value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -880 -430 0 0 {name=l1 lab=AVDD}
C {gnd.sym} -880 -370 0 0 {name=g1 lab=GND}
C {vsource.sym} -760 -400 0 0 {name=VDVDD value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -760 -430 0 0 {name=l2 lab=DVDD}
C {gnd.sym} -760 -370 0 0 {name=g2 lab=GND}
C {vsource.sym} -640 -400 0 0 {name=VBIAS value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -640 -430 0 0 {name=l3 lab=VDDB}
C {gnd.sym} -640 -370 0 0 {name=g3 lab=GND}
C {vsource.sym} -520 -400 0 0 {name=VCM value="\{vdd/2\}" savecurrent=false}
C {lab_pin.sym} -520 -430 0 0 {name=l4 lab=VCM}
C {gnd.sym} -520 -370 0 0 {name=g4 lab=GND}
C {isource.sym} -880 -240 0 0 {name=IPRE value=\{ipre\}}
C {lab_pin.sym} -880 -270 0 0 {name=l5 lab=VDDB}
C {lab_pin.sym} -880 -210 0 0 {name=l6 lab=VBNQ}
C {nfet.sym} -900 -140 0 0 {name=MBQ role=tail table=quantizer}
C {lab_pin.sym} -880 -170 0 1 {name=l7 lab=VBNQ}
C {lab_pin.sym} -920 -140 0 0 {name=l8 lab=VBNQ}
C {gnd.sym} -880 -110 0 0 {name=g5 lab=GND}
C {lab_pin.sym} -880 -140 0 1 {name=l9 lab=GND}
T {Master clock at fs, rising at T/2, and the clock generator. p2 comes first in each period.} -900 -40 0 0 0.3 0.3 {}
C {vsource.sym} -880 60 0 0 {name=VCLK value="pulse(0 \{vdd\} \{tclk/2\} 2n 2n \{tclk/2-2n\} \{tclk\})" savecurrent=false}
C {lab_pin.sym} -880 30 0 0 {name=l10 lab=CLK}
C {gnd.sym} -880 90 0 0 {name=g6 lab=GND}
C {clockgen.sym} -200 60 0 0 {name=xclock}
C {lab_pin.sym} -300 60 0 0 {name=l29 lab=CLK}
C {lab_pin.sym} -100 -45 0 1 {name=l11 lab=P1}
C {lab_pin.sym} -100 -15 0 1 {name=l12 lab=P1B}
C {lab_pin.sym} -100 15 0 1 {name=l13 lab=P1D}
C {lab_pin.sym} -100 45 0 1 {name=l30 lab=P1DB}
C {lab_pin.sym} -100 75 0 1 {name=l31 lab=P2}
C {lab_pin.sym} -100 105 0 1 {name=l32 lab=P2B}
C {lab_pin.sym} -100 135 0 1 {name=l33 lab=P2D}
C {lab_pin.sym} -100 165 0 1 {name=l34 lab=P2DB}
C {lab_pin.sym} -200 -90 0 0 {name=l35 lab=DVDD}
C {gnd.sym} -200 210 0 0 {name=g7 lab=GND}
T {Differential input: a new level in the middle of each p2} -900 160 0 0 0.3 0.3 {}
C {vsource.sym} -880 260 0 0 {name=VD value="pwl(0 \{vlarge\} \{1.25*tclk\} \{vlarge\} \{1.25*tclk+tramp\} \{-vsmall\} \{2.25*tclk\} \{-vsmall\} \{2.25*tclk+tramp\} \{-vsmall\} \{3.25*tclk\} \{-vsmall\} \{3.25*tclk+tramp\} \{vsmall\} \{4.25*tclk\} \{vsmall\} \{4.25*tclk+tramp\} \{vsmall\} \{5.25*tclk\} \{vsmall\} \{5.25*tclk+tramp\} \{-vsmall\} \{6.25*tclk\} \{-vsmall\} \{6.25*tclk+tramp\} \{-vlarge\} \{7.25*tclk\} \{-vlarge\} \{7.25*tclk+tramp\} \{vsmall\} \{8.25*tclk\} \{vsmall\} \{8.25*tclk+tramp\} \{vlarge\} \{9.25*tclk\} \{vlarge\} \{9.25*tclk+tramp\} \{vsmall\} \{10.25*tclk\} \{vsmall\} \{10.25*tclk+tramp\} \{-vlarge\} \{11.25*tclk\} \{-vlarge\} \{11.25*tclk+tramp\} \{-vsmall\} \{12.25*tclk\} \{-vsmall\} \{12.25*tclk+tramp\} \{vlarge\} \{13.25*tclk\} \{vlarge\} \{13.25*tclk+tramp\} \{-vsmall\} \{14.25*tclk\} \{-vsmall\} \{14.25*tclk+tramp\} \{-vsmall\} \{15.25*tclk\} \{-vsmall\} \{15.25*tclk+tramp\} \{vsmall\} \{16.25*tclk\} \{vsmall\} \{16.25*tclk+tramp\} \{vsmall\} \{17.25*tclk\} \{vsmall\} \{17.25*tclk+tramp\} \{-vsmall\} \{18.25*tclk\} \{-vsmall\} \{18.25*tclk+tramp\} \{-vlarge\} \{19.25*tclk\} \{-vlarge\} \{19.25*tclk+tramp\} \{vsmall\} \{20.25*tclk\} \{vsmall\} \{20.25*tclk+tramp\} \{vlarge\} \{21.25*tclk\} \{vlarge\} \{21.25*tclk+tramp\} \{vsmall\} \{22.25*tclk\} \{vsmall\} \{22.25*tclk+tramp\} \{-vlarge\} \{23.25*tclk\} \{-vlarge\} \{23.25*tclk+tramp\} \{-vsmall\})" savecurrent=false}
C {lab_pin.sym} -880 230 0 0 {name=l14 lab=VD}
C {gnd.sym} -880 290 0 0 {name=g10 lab=GND}
C {bsource.sym} -700 260 0 0 {name=BINP VAR=V FUNC="v(vcm)+0.5*v(vd)" m=1}
C {lab_pin.sym} -700 230 0 0 {name=l15 lab=INP}
C {gnd.sym} -700 290 0 0 {name=g11 lab=GND}
C {bsource.sym} -520 260 0 0 {name=BINN VAR=V FUNC="v(vcm)-0.5*v(vd)" m=1}
C {lab_pin.sym} -520 230 0 0 {name=l16 lab=INN}
C {gnd.sym} -520 290 0 0 {name=g12 lab=GND}
C {quantizer.sym} 300 0 0 0 {name=xdut}
C {lab_pin.sym} 200 -105 0 0 {name=l17 lab=INP}
C {lab_pin.sym} 200 -75 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 200 -45 0 0 {name=l19 lab=VCM}
C {lab_pin.sym} 200 -15 0 0 {name=l20 lab=P1}
C {lab_pin.sym} 200 15 0 0 {name=l21 lab=P1B}
C {lab_pin.sym} 200 45 0 0 {name=l22 lab=P2}
C {lab_pin.sym} 200 75 0 0 {name=l23 lab=P2B}
C {lab_pin.sym} 200 105 0 0 {name=l24 lab=VBNQ}
C {lab_pin.sym} 400 -30 0 1 {name=l25 lab=DOUT}
C {lab_pin.sym} 400 30 0 1 {name=l26 lab=DOUTB}
C {lab_pin.sym} 270 -150 0 0 {name=l27 lab=AVDD}
C {lab_pin.sym} 330 -150 0 0 {name=l28 lab=DVDD}
C {gnd.sym} 300 150 0 0 {name=g13 lab=GND}
T {Rest of the clock load: the switches and logic that each output drives in the modulator, less the quantizer's own gates, and the wiring of each output} 600 -560 0 0 0.3 0.3 {}
C {nfet.sym} 720 -440 0 0 {name=MLP1N role=switch_n table=integrator1 count="clock_load p1_switch_n less 2"}
C {lab_pin.sym} 740 -470 0 1 {name=l40 lab=VCM}
C {lab_pin.sym} 700 -440 0 0 {name=l41 lab=P1}
C {lab_pin.sym} 740 -410 0 1 {name=l42 lab=VCM}
C {lab_pin.sym} 740 -440 0 1 {name=l43 lab=GND}
C {capa.sym} 1060 -440 0 0 {name=CWP1 value=\{cwire\} m=1}
C {lab_pin.sym} 1060 -470 0 0 {name=l44 lab=P1}
C {gnd.sym} 1060 -410 0 0 {name=g20 lab=GND}
C {pfet.sym} 720 -310 0 0 {name=MLP1BP role=switch_p table=integrator1 count="clock_load p1b_switch_p less 2"}
C {lab_pin.sym} 740 -340 0 1 {name=l45 lab=VCM}
C {lab_pin.sym} 700 -310 0 0 {name=l46 lab=P1B}
C {lab_pin.sym} 740 -280 0 1 {name=l47 lab=VCM}
C {lab_pin.sym} 740 -310 0 1 {name=l48 lab=AVDD}
C {capa.sym} 1060 -310 0 0 {name=CWP1B value=\{cwire\} m=1}
C {lab_pin.sym} 1060 -340 0 0 {name=l49 lab=P1B}
C {gnd.sym} 1060 -280 0 0 {name=g21 lab=GND}
C {nfet.sym} 720 -180 0 0 {name=MLP1DN role=switch_n table=integrator1 count="clock_load p1d_switch_n"}
C {lab_pin.sym} 740 -210 0 1 {name=l50 lab=VCM}
C {lab_pin.sym} 700 -180 0 0 {name=l51 lab=P1D}
C {lab_pin.sym} 740 -150 0 1 {name=l52 lab=VCM}
C {lab_pin.sym} 740 -180 0 1 {name=l53 lab=GND}
C {capa.sym} 1060 -180 0 0 {name=CWP1D value=\{cwire\} m=1}
C {lab_pin.sym} 1060 -210 0 0 {name=l54 lab=P1D}
C {gnd.sym} 1060 -150 0 0 {name=g22 lab=GND}
C {pfet.sym} 720 -50 0 0 {name=MLP1DBP role=switch_p table=integrator1 count="clock_load p1db_switch_p"}
C {lab_pin.sym} 740 -80 0 1 {name=l55 lab=VCM}
C {lab_pin.sym} 700 -50 0 0 {name=l56 lab=P1DB}
C {lab_pin.sym} 740 -20 0 1 {name=l57 lab=VCM}
C {lab_pin.sym} 740 -50 0 1 {name=l58 lab=AVDD}
C {capa.sym} 1060 -50 0 0 {name=CWP1DB value=\{cwire\} m=1}
C {lab_pin.sym} 1060 -80 0 0 {name=l59 lab=P1DB}
C {gnd.sym} 1060 -20 0 0 {name=g23 lab=GND}
C {nfet.sym} 720 80 0 0 {name=MLP2N role=switch_n table=integrator1 count="clock_load p2_switch_n less 2"}
C {lab_pin.sym} 740 50 0 1 {name=l60 lab=VCM}
C {lab_pin.sym} 700 80 0 0 {name=l61 lab=P2}
C {lab_pin.sym} 740 110 0 1 {name=l62 lab=VCM}
C {lab_pin.sym} 740 80 0 1 {name=l63 lab=GND}
C {capa.sym} 1060 80 0 0 {name=CWP2 value=\{cwire\} m=1}
C {lab_pin.sym} 1060 50 0 0 {name=l64 lab=P2}
C {gnd.sym} 1060 110 0 0 {name=g24 lab=GND}
C {pfet.sym} 720 210 0 0 {name=MLP2BP role=switch_p table=integrator1 count="clock_load p2b_switch_p less 2"}
C {lab_pin.sym} 740 180 0 1 {name=l65 lab=VCM}
C {lab_pin.sym} 700 210 0 0 {name=l66 lab=P2B}
C {lab_pin.sym} 740 240 0 1 {name=l67 lab=VCM}
C {lab_pin.sym} 740 210 0 1 {name=l68 lab=AVDD}
C {capa.sym} 1060 210 0 0 {name=CWP2B value=\{cwire\} m=1}
C {lab_pin.sym} 1060 180 0 0 {name=l69 lab=P2B}
C {gnd.sym} 1060 240 0 0 {name=g25 lab=GND}
C {nfet.sym} 720 340 0 0 {name=MLP2DN role=logic_n table=clock_load count="clock_load p2d_logic"}
C {lab_pin.sym} 740 310 0 1 {name=l70 lab=VCM}
C {lab_pin.sym} 700 340 0 0 {name=l71 lab=P2D}
C {lab_pin.sym} 740 370 0 1 {name=l72 lab=VCM}
C {lab_pin.sym} 740 340 0 1 {name=l73 lab=GND}
C {pfet.sym} 880 340 0 0 {name=MLP2DP role=logic_p table=clock_load count="clock_load p2d_logic"}
C {lab_pin.sym} 900 310 0 1 {name=l74 lab=VCM}
C {lab_pin.sym} 860 340 0 0 {name=l75 lab=P2D}
C {lab_pin.sym} 900 370 0 1 {name=l76 lab=VCM}
C {lab_pin.sym} 900 340 0 1 {name=l77 lab=AVDD}
C {capa.sym} 1060 340 0 0 {name=CWP2D value=\{cwire\} m=1}
C {lab_pin.sym} 1060 310 0 0 {name=l78 lab=P2D}
C {gnd.sym} 1060 370 0 0 {name=g26 lab=GND}
C {nfet.sym} 720 470 0 0 {name=MLP2DBN role=logic_n table=clock_load count="clock_load p2db_logic"}
C {lab_pin.sym} 740 440 0 1 {name=l79 lab=VCM}
C {lab_pin.sym} 700 470 0 0 {name=l80 lab=P2DB}
C {lab_pin.sym} 740 500 0 1 {name=l81 lab=VCM}
C {lab_pin.sym} 740 470 0 1 {name=l82 lab=GND}
C {pfet.sym} 880 470 0 0 {name=MLP2DBP role=logic_p table=clock_load count="clock_load p2db_logic"}
C {lab_pin.sym} 900 440 0 1 {name=l83 lab=VCM}
C {lab_pin.sym} 860 470 0 0 {name=l84 lab=P2DB}
C {lab_pin.sym} 900 500 0 1 {name=l85 lab=VCM}
C {lab_pin.sym} 900 470 0 1 {name=l86 lab=AVDD}
C {capa.sym} 1060 470 0 0 {name=CWP2DB value=\{cwire\} m=1}
C {lab_pin.sym} 1060 440 0 0 {name=l87 lab=P2DB}
C {gnd.sym} 1060 500 0 0 {name=g27 lab=GND}
C {code_shown.sym} -900 380 0 0 {name=TABLE only_toplevel=false value="tcleval(.param ipre=[ara::sizevalue quantizer ipre] fs=[ara::sizevalue modulator fs] cwire=[ara::sizevalue clock_load wire])"}
C {code_shown.sym} -900 960 0 0 {name=GRID only_toplevel=false value="tcleval(* A time point every tgrid_step for 128 steps from tgrid_start after
* each fall of CLK. The control block sets both from a first run of
* decision 0, to cover p1's fall and the deadline. Steps of tmax elsewhere.
.param tgrid_start=0 tgrid_step=0.25n
.csparam tgrid_start=\{tgrid_start\}
.csparam tgrid_step=\{tgrid_step\}
.csparam grid_points=128
VGRID GRID GND pwl(0 0 [ara::time_grid tgrid_step 128] \{tclk\} 0) r=0 td=\{tclk+tgrid_start\}
RGRID GRID GND 1k)"}
C {code_shown.sym} -900 440 0 0 {name=TIMING only_toplevel=false value=".param tclk=\{1/256e3\} tramp=5n tmax=20n vsmall=3m vlarge=\{1.6*fs\}
.csparam tclk=\{tclk\}
.csparam tmax=\{tmax\}
.csparam vsmall=\{vsmall\}

* Steps of up to 20 ns between the decision windows. With 5 ns the
* clock generator and its loads made a run take 2.5 times as long, and
* the Monte Carlo overran the CI budget. The fine grid sets the step in
* each window, and every edge of CLK and the input is a breakpoint.

* Gear integration. The trapezoidal rule with steps of up to tmax can take
* the latch through its whole regeneration in one step and land on the
* wrong side of a small decision.
.option method=gear"}
C {code_shown.sym} 0 380 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
let tstop = 24 * tclk + 3 * tclk / 4

* GRID PLACEMENT
* A first transient up to the middle of p2 after decision 0 finds the
* edges of its p1. The grid then runs from 2 ns before p1 begins to fall
* to 2 ns after the deadline in every period, and the transient is run
* again from the start. The generator's delay from CLK and its gap
* therefore move the grid, and its step grows with a longer gap.
let tfirst = tclk + tclk / 4
tran 0.1n $&tfirst 0 $&tmax
let first_half = 0.5 * v(dvdd)[0]
let first_high = 0.9 * v(dvdd)[0]
let from = tclk / 2
let first_rise = -1
meas tran first_rise when v(p1)=$&first_half rise=1 td=$&from
let first_fall = -1
meas tran first_fall when v(p1)=$&first_high fall=1 td=$&first_rise
if first_rise lt 0 or first_fall lt 0
  echo \\"error: P1 does not rise and fall for decision 0 in the first run\\"
  quit 1
end
let grid_from = first_fall - tclk - 2n
let grid_step = (first_rise + tclk / 2 - first_fall + 4n) / grid_points
alterparam tgrid_start = $&grid_from
alterparam tgrid_step = $&grid_step
reset

tran 0.1n $&tstop 0 $&tmax

* SUPPLY AND PROBES
* A missing net leaves its vector undefined, so the let fails and ok
* stays 0.
let ok = 0
let supply = v(avdd)[0]
let clock_supply = v(dvdd)[0]
let preamp = v(xdut.op) - v(xdut.on)
let ok = length(supply) eq 1 and length(clock_supply) eq 1 and length(preamp) eq length(time) and length(v(dout)) eq length(time) and length(v(doutb)) eq length(time) and length(v(p1)) eq length(time)
if ok eq 0
  echo \\"error: the transient or a probe of DOUT, DOUTB, P1, xdut.on or xdut.op failed\\"
  quit 1
end

let reached = time[length(time) - 1]
if reached lt tstop - 1n
  echo \\"error: the transient stopped before its end\\"
  quit 1
end

* PHASE EDGES
* Each decision's p1 is searched for from the rise of CLK in its own
* period: its rise through half of DVDD, the start of its fall (P1
* leaving 90 %), and the next p1 (P1 leaving 10 % upward). The deadline
* is T/2 after the rise. A measure that finds no edge leaves the -1 set
* before it.
let p1_half = 0.5 * clock_supply
let p1_high = 0.9 * clock_supply
let p1_low = 0.1 * clock_supply
let rise_at = vector(24)
let fall_at = vector(24)
let deadline_at = vector(24)
let next_at = vector(24)
let k = 0
while k lt 24
  let from = k * tclk + tclk / 2
  let p1_rise = -1
  meas tran p1_rise when v(p1)=$&p1_half rise=1 td=$&from
  if p1_rise lt 0
    echo \\"error: P1 does not rise for decision $&k\\"
    quit 1
  end
  let p1_fall = -1
  meas tran p1_fall when v(p1)=$&p1_high fall=1 td=$&p1_rise
  if p1_fall lt 0
    echo \\"error: P1 does not fall for decision $&k\\"
    quit 1
  end
  let p1_next = -1
  meas tran p1_next when v(p1)=$&p1_low rise=1 td=$&p1_fall
  if p1_next lt 0
    echo \\"error: P1 does not rise again after decision $&k\\"
    quit 1
  end

  * The grid is placed from decision 0, so a decision whose p1 moves
  * more than 2 ns from there stops the run rather than losing the fine
  * steps.
  let grid_start = (k + 1) * tclk + tgrid_start
  if p1_fall lt grid_start or p1_rise + tclk / 2 gt grid_start + grid_points * tgrid_step
    echo \\"error: the fine time grid does not cover the fall of P1 to the deadline of decision $&k\\"
    quit 1
  end
  let rise_at[k] = p1_rise
  let fall_at[k] = p1_fall
  let deadline_at[k] = p1_rise + tclk / 2
  let next_at[k] = p1_next
  let k = k + 1
end

* Decision 3 is +vsmall where p1 begins to fall.
let level_at = fall_at[3]
meas tran level find v(vd) at=$&level_at
if abs(level - vsmall) gt 1u
  echo \\"error: the input of decision 3 is not vsmall\\"
  quit 1
end

let high = 0.9 * supply
let low = 0.1 * supply
let index = vector(length(time))

* DECISIONS
* Two blocks of twelve, each with the small level after small decisions
* of both signs and after 1.6 FS of either sign. expect holds the bit
* that each decision must give, as the input source steps.
compose expect values 1 0 0 1 1 0 0 1 1 1 0 0 1 0 0 1 1 0 0 1 1 1 0 0
let preamp_at = vector(24)
let resolved = 1
let resolve_worst = 0
let k = 0
while k lt 24
  let fall = fall_at[k]
  let deadline = deadline_at[k]
  let next_p1 = next_at[k]
  meas tran dout_end find v(dout) at=$&deadline
  meas tran doutb_end find v(doutb) at=$&deadline
  meas tran op_end find v(xdut.op) at=$&fall
  meas tran on_end find v(xdut.on) at=$&fall
  let preamp_at[k] = op_end - on_end

  * Each output must lie within 10 % of its rail at the deadline and
  * stay there until the next p1 begins to rise, where the DAC takes
  * the bit. The hold is judged at the time points, which lie at most
  * tmax apart. The resolve time runs from the start of p1's fall to the
  * last entry of either output into its band, interpolated between time
  * points, because with slow edges the latch can decide before p1 is
  * half way down. An output that never left its band adds nothing, and
  * a missed decision counts as the whole window. An output that is still
  * outside after its last point in the window is not interpolated,
  * because a flat output there would divide by zero, which ngspice
  * reports as an error and signoff takes as a void run.
  let bit_dout = expect[k]
  let bit_doutb = 1 - expect[k]
  let end_dout = dout_end
  let end_doutb = doutb_end
  let settled = 1
  let resolve = 0
  let window = (time ge fall) * (time le deadline)
  let hold = (time gt deadline) * (time lt next_p1)
  foreach output dout doutb
    let bit = bit_$output
    let target = bit * high + (1 - bit) * low
    if bit * (end_$output lt high) + (1 - bit) * (end_$output gt low)
      let settled = 0
    end
    let outside = bit * (v($output) lt high) + (1 - bit) * (v($output) gt low)
    if vecmax(outside * hold) gt 0
      let settled = 0
    end
    let last = vecmax(outside * window * index)
    if last gt 0
      let next = last + 1
      if outside[$&next] eq 0
        let t0 = time[$&last]
        let t1 = time[$&next]
        let v0 = v($output)[$&last]
        let v1 = v($output)[$&next]
        let entry = t0 + (target - v0) * (t1 - t0) / (v1 - v0) - fall
        if entry gt resolve
          let resolve = entry
        end
      end
    end
  end
  if settled eq 0
    let resolved = 0
    let resolve = deadline - fall
  end
  if resolve gt resolve_worst
    let resolve_worst = resolve
  end
  let k = k + 1
end

* PREAMP GAIN AND HYSTERESIS
* The preamp output is taken where p1 begins to fall. In each block,
* decisions 3 and 4 are +vsmall and 2 and 5 are -vsmall after small
* decisions of both signs, so the gain leaves the memory of the prior
* decision out. Decisions 9 and 7 are +vsmall, 1 and 11 -vsmall,
* after +1.6 FS and -1.6 FS.
compose gain_plus values 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0
compose gain_minus values 0 0 1 0 0 1 0 0 0 0 0 0 0 0 1 0 0 1 0 0 0 0 0 0
compose after_plus values 0 1 0 0 0 0 0 0 0 1 0 0 0 1 0 0 0 0 0 0 0 1 0 0
compose after_minus values 0 0 0 0 0 0 0 1 0 0 0 1 0 0 0 0 0 0 0 1 0 0 0 1
let preamp_gain = 24 * mean((gain_plus - gain_minus) * preamp_at) / 4 / (2 * vsmall)
if preamp_gain le 0
  echo \\"error: the preamp output does not rise with INP - INN, so its gain and the hysteresis cannot be taken\\"
  quit 1
end
let hysteresis_mv = 1e3 * 24 * mean((after_plus - after_minus) * preamp_at) / 4 / preamp_gain

* PREAMP SETTLING
* Decision 3, +vsmall after -vsmall: the change of the preamp output
* from the rise of p1 to half and three quarters of the way to where p1
* begins to fall, against its change up to there.
let rise = rise_at[3]
let strobe = fall_at[3]
let half = rise + 0.5 * (strobe - rise)
let three_quarters = rise + 0.75 * (strobe - rise)
meas tran op_rise find v(xdut.op) at=$&rise
meas tran on_rise find v(xdut.on) at=$&rise
let preamp_rise = op_rise - on_rise
meas tran op_half find v(xdut.op) at=$&half
meas tran on_half find v(xdut.on) at=$&half
let preamp_half = op_half - on_half
meas tran op_three_quarters find v(xdut.op) at=$&three_quarters
meas tran on_three_quarters find v(xdut.on) at=$&three_quarters
let preamp_three_quarters = op_three_quarters - on_three_quarters
let change = preamp_at[3] - preamp_rise
if abs(change) lt 1u
  echo \\"error: the preamp output moves less than 1 uV in p1 of decision 3, so its settling cannot be taken\\"
  quit 1
end
let settle50_pct = 100 * (preamp_half - preamp_rise) / change
let settle75_pct = 100 * (preamp_three_quarters - preamp_rise) / change
let resolve_ns = 1e9 * resolve_worst
let grid_step_ns = 1e9 * tgrid_step

* FIGURES
echo \\"resolved = $&resolved\\"
echo \\"resolve_ns = $&resolve_ns\\"
echo \\"preamp_gain = $&preamp_gain\\"
echo \\"hysteresis_mv = $&hysteresis_mv\\"
echo \\"settle50_pct = $&settle50_pct\\"
echo \\"settle75_pct = $&settle75_pct\\"
echo \\"grid_step_ns = $&grid_step_ns\\"
.endc"}
