v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The clock generator from a 256 kHz CLK, each output into the gates of the switches it drives and its wiring. The last period is measured.} -900 -560 0 0 0.4 0.4 {}
T {Supplies and VCM. The wells of the load PMOS sit on AVDD, so VDVDD carries the clock generator alone.} -900 -480 0 0 0.3 0.3 {}
C {vsource.sym} -880 -400 0 0 {name=VDVDD value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -880 -430 0 0 {name=l1 lab=DVDD}
C {gnd.sym} -880 -370 0 0 {name=g1 lab=GND}
C {vsource.sym} -760 -400 0 0 {name=VAVDD value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -760 -430 0 0 {name=l2 lab=AVDD}
C {gnd.sym} -760 -370 0 0 {name=g2 lab=GND}
C {vsource.sym} -640 -400 0 0 {name=VCM value="\{vdd/2\}" savecurrent=false}
C {lab_pin.sym} -640 -430 0 0 {name=l3 lab=VCM}
C {gnd.sym} -640 -370 0 0 {name=g3 lab=GND}
T {CLK at 256 kHz, 50 % duty, 2 ns edges, first rising half a period in} -900 -300 0 0 0.3 0.3 {}
C {vsource.sym} -880 -220 0 0 {name=VCLK value="pulse(0 \{vdd\} \{tclk/2-tclkedge/2\} \{tclkedge\} \{tclkedge\} \{tclk/2-tclkedge\} \{tclk\})" savecurrent=false}
C {lab_pin.sym} -880 -250 0 0 {name=l4 lab=CLK}
C {gnd.sym} -880 -190 0 0 {name=g4 lab=GND}
C {clockgen.sym} -500 -100 0 0 {name=xdut}
C {lab_pin.sym} -600 -100 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} -400 -205 0 1 {name=l6 lab=P1}
C {lab_pin.sym} -400 -175 0 1 {name=l7 lab=P1B}
C {lab_pin.sym} -400 -145 0 1 {name=l8 lab=P1D}
C {lab_pin.sym} -400 -115 0 1 {name=l9 lab=P1DB}
C {lab_pin.sym} -400 -85 0 1 {name=l10 lab=P2}
C {lab_pin.sym} -400 -55 0 1 {name=l11 lab=P2B}
C {lab_pin.sym} -400 -25 0 1 {name=l12 lab=P2D}
C {lab_pin.sym} -400 5 0 1 {name=l13 lab=P2DB}
C {lab_pin.sym} -500 -250 0 0 {name=l14 lab=DVDD}
C {gnd.sym} -500 50 0 0 {name=g5 lab=GND}
T {Loads: switch gates with their channels at VCM, counted in the clock_load table, and the wiring of each output} 100 -560 0 0 0.3 0.3 {}
C {nfet.sym} 120 -440 0 0 {name=MP1N role=switch_n table=integrator1 count="clock_load p1_switch_n"}
C {lab_pin.sym} 140 -470 0 1 {name=l15 lab=VCM}
C {lab_pin.sym} 100 -440 0 0 {name=l16 lab=P1}
C {lab_pin.sym} 140 -410 0 1 {name=l17 lab=VCM}
C {lab_pin.sym} 140 -440 0 1 {name=l18 lab=GND}
C {capa.sym} 620 -440 0 0 {name=CWP1 value=\{cwire\} m=1}
C {lab_pin.sym} 620 -470 0 0 {name=l19 lab=P1}
C {gnd.sym} 620 -410 0 0 {name=g6 lab=GND}
C {pfet.sym} 120 -310 0 0 {name=MP1BP role=switch_p table=integrator1 count="clock_load p1b_switch_p"}
C {lab_pin.sym} 140 -340 0 1 {name=l20 lab=VCM}
C {lab_pin.sym} 100 -310 0 0 {name=l21 lab=P1B}
C {lab_pin.sym} 140 -280 0 1 {name=l22 lab=VCM}
C {lab_pin.sym} 140 -310 0 1 {name=l23 lab=AVDD}
C {nfet.sym} 280 -310 0 0 {name=MP1BT role=latch_tail table=clock_load count="clock_load p1b_latch_tail"}
C {lab_pin.sym} 300 -340 0 1 {name=l24 lab=VCM}
C {lab_pin.sym} 260 -310 0 0 {name=l25 lab=P1B}
C {lab_pin.sym} 300 -280 0 1 {name=l26 lab=VCM}
C {lab_pin.sym} 300 -310 0 1 {name=l27 lab=GND}
C {pfet.sym} 440 -310 0 0 {name=MP1BC role=precharge table=clock_load count="clock_load p1b_precharge"}
C {lab_pin.sym} 460 -340 0 1 {name=l28 lab=VCM}
C {lab_pin.sym} 420 -310 0 0 {name=l29 lab=P1B}
C {lab_pin.sym} 460 -280 0 1 {name=l30 lab=VCM}
C {lab_pin.sym} 460 -310 0 1 {name=l31 lab=AVDD}
C {capa.sym} 620 -310 0 0 {name=CWP1B value=\{cwire\} m=1}
C {lab_pin.sym} 620 -340 0 0 {name=l32 lab=P1B}
C {gnd.sym} 620 -280 0 0 {name=g7 lab=GND}
C {nfet.sym} 120 -180 0 0 {name=MP1DN role=switch_n table=integrator1 count="clock_load p1d_switch_n"}
C {lab_pin.sym} 140 -210 0 1 {name=l33 lab=VCM}
C {lab_pin.sym} 100 -180 0 0 {name=l34 lab=P1D}
C {lab_pin.sym} 140 -150 0 1 {name=l35 lab=VCM}
C {lab_pin.sym} 140 -180 0 1 {name=l36 lab=GND}
C {capa.sym} 620 -180 0 0 {name=CWP1D value=\{cwire\} m=1}
C {lab_pin.sym} 620 -210 0 0 {name=l37 lab=P1D}
C {gnd.sym} 620 -150 0 0 {name=g8 lab=GND}
C {pfet.sym} 120 -50 0 0 {name=MP1DBP role=switch_p table=integrator1 count="clock_load p1db_switch_p"}
C {lab_pin.sym} 140 -80 0 1 {name=l38 lab=VCM}
C {lab_pin.sym} 100 -50 0 0 {name=l39 lab=P1DB}
C {lab_pin.sym} 140 -20 0 1 {name=l40 lab=VCM}
C {lab_pin.sym} 140 -50 0 1 {name=l41 lab=AVDD}
C {capa.sym} 620 -50 0 0 {name=CWP1DB value=\{cwire\} m=1}
C {lab_pin.sym} 620 -80 0 0 {name=l42 lab=P1DB}
C {gnd.sym} 620 -20 0 0 {name=g9 lab=GND}
C {nfet.sym} 120 80 0 0 {name=MP2N role=switch_n table=integrator1 count="clock_load p2_switch_n"}
C {lab_pin.sym} 140 50 0 1 {name=l43 lab=VCM}
C {lab_pin.sym} 100 80 0 0 {name=l44 lab=P2}
C {lab_pin.sym} 140 110 0 1 {name=l45 lab=VCM}
C {lab_pin.sym} 140 80 0 1 {name=l46 lab=GND}
C {nfet.sym} 280 80 0 0 {name=MP2F role=feedback table=clock_load count="clock_load p2_feedback"}
C {lab_pin.sym} 300 50 0 1 {name=l47 lab=VCM}
C {lab_pin.sym} 260 80 0 0 {name=l48 lab=P2}
C {lab_pin.sym} 300 110 0 1 {name=l49 lab=VCM}
C {lab_pin.sym} 300 80 0 1 {name=l50 lab=GND}
C {capa.sym} 620 80 0 0 {name=CWP2 value=\{cwire\} m=1}
C {lab_pin.sym} 620 50 0 0 {name=l51 lab=P2}
C {gnd.sym} 620 110 0 0 {name=g10 lab=GND}
C {pfet.sym} 120 210 0 0 {name=MP2BP role=switch_p table=integrator1 count="clock_load p2b_switch_p"}
C {lab_pin.sym} 140 180 0 1 {name=l52 lab=VCM}
C {lab_pin.sym} 100 210 0 0 {name=l53 lab=P2B}
C {lab_pin.sym} 140 240 0 1 {name=l54 lab=VCM}
C {lab_pin.sym} 140 210 0 1 {name=l55 lab=AVDD}
C {capa.sym} 620 210 0 0 {name=CWP2B value=\{cwire\} m=1}
C {lab_pin.sym} 620 180 0 0 {name=l56 lab=P2B}
C {gnd.sym} 620 240 0 0 {name=g11 lab=GND}
C {nfet.sym} 120 340 0 0 {name=MP2DN role=logic_n table=clock_load count="clock_load p2d_logic"}
C {lab_pin.sym} 140 310 0 1 {name=l57 lab=VCM}
C {lab_pin.sym} 100 340 0 0 {name=l58 lab=P2D}
C {lab_pin.sym} 140 370 0 1 {name=l59 lab=VCM}
C {lab_pin.sym} 140 340 0 1 {name=l60 lab=GND}
C {pfet.sym} 280 340 0 0 {name=MP2DP role=logic_p table=clock_load count="clock_load p2d_logic"}
C {lab_pin.sym} 300 310 0 1 {name=l61 lab=VCM}
C {lab_pin.sym} 260 340 0 0 {name=l62 lab=P2D}
C {lab_pin.sym} 300 370 0 1 {name=l63 lab=VCM}
C {lab_pin.sym} 300 340 0 1 {name=l64 lab=AVDD}
C {capa.sym} 620 340 0 0 {name=CWP2D value=\{cwire\} m=1}
C {lab_pin.sym} 620 310 0 0 {name=l65 lab=P2D}
C {gnd.sym} 620 370 0 0 {name=g12 lab=GND}
C {nfet.sym} 120 470 0 0 {name=MP2DBN role=logic_n table=clock_load count="clock_load p2db_logic"}
C {lab_pin.sym} 140 440 0 1 {name=l66 lab=VCM}
C {lab_pin.sym} 100 470 0 0 {name=l67 lab=P2DB}
C {lab_pin.sym} 140 500 0 1 {name=l68 lab=VCM}
C {lab_pin.sym} 140 470 0 1 {name=l69 lab=GND}
C {pfet.sym} 280 470 0 0 {name=MP2DBP role=logic_p table=clock_load count="clock_load p2db_logic"}
C {lab_pin.sym} 300 440 0 1 {name=l70 lab=VCM}
C {lab_pin.sym} 260 470 0 0 {name=l71 lab=P2DB}
C {lab_pin.sym} 300 500 0 1 {name=l72 lab=VCM}
C {lab_pin.sym} 300 470 0 1 {name=l73 lab=AVDD}
C {capa.sym} 620 470 0 0 {name=CWP2DB value=\{cwire\} m=1}
C {lab_pin.sym} 620 440 0 0 {name=l74 lab=P2DB}
C {gnd.sym} 620 500 0 0 {name=g13 lab=GND}
C {code_shown.sym} -900 120 0 0 {name=TABLE only_toplevel=false value="tcleval(.param cwire=[ara::sizevalue clock_load wire])"}
C {code_shown.sym} -900 180 0 0 {name=TIMING only_toplevel=false value="* The first period settles from the operating point. The current is
* averaged over the ones after it, and the timing taken in the last.
.param tclk=\{1/256e3\} tclkedge=2n ncycles=4 tmax=1n
.csparam tclk=\{tclk\}
.csparam ncycles=\{ncycles\}
.csparam tmax=\{tmax\}

* At the default trtol of 7 ngspice steps across the edges. On the
* extracted clock generator at fast_cold it read them 0.5 ns long and
* the gaps up to 0.85 ns short.
.option trtol=1"}
C {code_shown.sym} 900 -560 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
let tstop = (ncycles + 0.75) * tclk
tran 0.1n $&tstop 0 $&tmax

* PROBES
* A missing net leaves its vector undefined, so the let fails and ok
* stays 0.
let ok = 0
let supply = v(dvdd)[0]
let points = length(time)
let ok = length(supply) eq 1 and length(v(p1)) eq points and length(v(p1b)) eq points and length(v(p1d)) eq points and length(v(p1db)) eq points and length(v(p2)) eq points and length(v(p2b)) eq points and length(v(p2d)) eq points and length(v(p2db)) eq points and length(i(vdvdd)) eq points
if ok eq 0
  echo \\"error: the transient or a probe of the eight outputs or the DVDD current failed\\"
  quit 1
end
if time[points - 1] lt tstop - 1n
  echo \\"error: the transient stopped before its end\\"
  quit 1
end
let low = 0.1 * supply
let high = 0.9 * supply

* The last period runs from the rise of CLK at t0. Its p1 is measured
* from the middle of p1 to the middle of p2 (around the fall of CLK) and
* its p2 from there to the middle of the next p1 (around the next rise).
let t0 = (ncycles - 0.5) * tclk
let middle1 = t0 + tclk / 4
let middle2 = t0 + 3 * tclk / 4
let middle3 = t0 + 5 * tclk / 4

* LEVELS
* Outputs in the order p1 p1b p1d p1db p2 p2b p2d p2db, the rail each
* sits at in p1, and which are complements. ngspice keeps net names in
* lower case, so the messages do too.
compose high_in_p1 values 1 0 1 0 0 1 0 1
compose complement values 0 1 0 1 0 1 0 1
let level1 = vector(8)
let level2 = vector(8)
let level3 = vector(8)
let k = 0
foreach output p1 p1b p1d p1db p2 p2b p2d p2db
  unlet value1 value2 value3
  meas tran value1 find v($output) at=$&middle1
  meas tran value2 find v($output) at=$&middle2
  meas tran value3 find v($output) at=$&middle3
  let ok = 0
  let ok = length(value1) eq 1 and length(value2) eq 1 and length(value3) eq 1
  if ok eq 0
    echo \\"error: $output cannot be read in the middles of p1 and p2\\"
    quit 1
  end
  let level1[k] = value1
  let level2[k] = value2
  let level3[k] = value3
  if (value1 gt supply / 2) eq (value2 gt supply / 2) or (value2 gt supply / 2) eq (value3 gt supply / 2)
    echo \\"error: $output does not toggle with CLK\\"
    quit 1
  end
  let k = k + 1
end

* A true phase must be high in its own half period and low in the other.
* A complement must sit at the other rail from its phase, or the PMOS of
* its transmission gate conducts while the phase is off.
let k = 0
foreach output p1 p1b p1d p1db p2 p2b p2d p2db
  let up = high_in_p1[k]
  let placed = up * (level1[k] gt high) * (level2[k] lt low) * (level3[k] gt high) + (1 - up) * (level1[k] lt low) * (level2[k] gt high) * (level3[k] lt low)
  if placed eq 0
    if complement[k] eq 0
      echo \\"error: $output is not within 10 % of its rails in the middles of p1 and p2\\"
    else
      echo \\"error: $output is not the complement of $phase in the middles of p1 and p2\\"
    end
    quit 1
  end
  if complement[k] eq 0
    set phase = $output
  end
  let k = k + 1
end

* CROSSINGS
* Each output crosses 10 % and 90 % of DVDD exactly once around each edge
* of CLK. More than one crossing is a glitch.
let start_fall = middle1
let start_rise = middle2
let fall10 = vector(8)
let fall90 = vector(8)
let rise10 = vector(8)
let rise90 = vector(8)
let k = 0
foreach output p1 p1b p1d p1db p2 p2b p2d p2db
  foreach edge fall rise
    let from = start_$edge
    let to = from + tclk / 2
    foreach percent 10 90
      let level = supply * $percent / 100
      unlet first last
      meas tran first when v($output)=$&level cross=1 from=$&from to=$&to
      meas tran last when v($output)=$&level cross=last from=$&from to=$&to
      let ok = 0
      let ok = length(first) eq 1 and length(last) eq 1
      if ok eq 0
        echo \\"error: $output does not cross $percent % of DVDD around the $edge of CLK\\"
        quit 1
      end
      if last - first gt 1p
        echo \\"error: $output crosses $percent % of DVDD more than once around the $edge of CLK\\"
        quit 1
      end
      let at_$edge$percent = first
    end
  end
  let fall10[k] = at_fall10
  let fall90[k] = at_fall90
  let rise10[k] = at_rise10
  let rise90[k] = at_rise90
  let k = k + 1
end

* TIMING
* A true phase is off below 10 % and a complement above 90 %. Around the
* fall of CLK the p1 outputs turn off and the p2 outputs on, and around
* its rise the other way round.
let fall_switch = (1 - complement) * fall10 + complement * fall90
let rise_switch = (1 - complement) * rise10 + complement * rise90
let p1_off = max(fall_switch[0], fall_switch[1])
let p1d_off = max(fall_switch[2], fall_switch[3])
let p2_on = min(fall_switch[4], fall_switch[5])
let p2_off = max(rise_switch[4], rise_switch[5])
let p2d_off = max(rise_switch[6], rise_switch[7])
let p1_on = min(rise_switch[0], rise_switch[1])
let lag1 = p1d_off - p1_off
let lag2 = p2d_off - p2_off
if lag1 le 0
  echo \\"error: p1d turns off before p1, not after it\\"
  quit 1
end
if lag2 le 0
  echo \\"error: p2d turns off before p2, not after it\\"
  quit 1
end
let gap_p1p2_ns = (p2_on - p1_off) / 1n
let gap_p2p1_ns = (p1_on - p2_off) / 1n
let gap_min_ns = min(gap_p1p2_ns, gap_p2p1_ns)
let gap_max_ns = max(gap_p1p2_ns, gap_p2p1_ns)
let delayed_min_ns = min(p2_on - p1d_off, p1_on - p2d_off) / 1n
let lag_min_ns = min(lag1, lag2) / 1n
let edge_max_ns = max(vecmax(abs(fall90 - fall10)), vecmax(abs(rise90 - rise10))) / 1n

* SUPPLY
* Mean DVDD current over the whole periods after the first.
let from = 1.5 * tclk
let to = t0 + tclk
meas tran dvdd_mean avg i(vdvdd) from=$&from to=$&to
let supply_ua = -dvdd_mean / 1u

* FIGURES
echo \\"gap_p1p2_ns = $&gap_p1p2_ns\\"
echo \\"gap_p2p1_ns = $&gap_p2p1_ns\\"
echo \\"gap_min_ns = $&gap_min_ns\\"
echo \\"gap_max_ns = $&gap_max_ns\\"
echo \\"delayed_min_ns = $&delayed_min_ns\\"
echo \\"lag_min_ns = $&lag_min_ns\\"
echo \\"edge_max_ns = $&edge_max_ns\\"
echo \\"supply_ua = $&supply_ua\\"
.endc"}
