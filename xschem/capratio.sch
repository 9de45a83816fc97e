v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Each group's bottom plates step by vdd/2 about VCM in a slot of their own while the
common plate is held at VCM, and the charge into the common plate is integrated.} 0 -260 0 0 0.4 0.4 {}
C {caparray_12.sym} 160 0 0 0 {name=x12}
C {lab_pin.sym} 220 0 0 1 {name=p_top12 lab=TOP12}
C {lab_pin.sym} 100 -20 0 0 {name=p_a12 lab=A12}
C {lab_pin.sym} 100 20 0 0 {name=p_b12 lab=B12}
C {gnd.sym} 160 60 0 0 {name=l_vss12 lab=GND}
C {vsource.sym} 0 240 0 0 {name=VTOP12 value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} 0 210 0 0 {name=p_vtop12 lab=TOP12}
C {gnd.sym} 0 270 0 0 {name=l_vtop12 lab=GND}
C {vsource.sym} 120 240 0 0 {name=VA12 value="pulse(\{vdd/4\} \{3*vdd/4\} 1u 10n 10n 10u 20u)" savecurrent=false}
C {lab_pin.sym} 120 210 0 0 {name=p_va12 lab=A12}
C {gnd.sym} 120 270 0 0 {name=l_va12 lab=GND}
C {vsource.sym} 240 400 0 0 {name=VB12 value="pulse(\{vdd/4\} \{3*vdd/4\} 2u 10n 10n 10u 20u)" savecurrent=false}
C {lab_pin.sym} 240 370 0 0 {name=p_vb12 lab=B12}
C {gnd.sym} 240 430 0 0 {name=l_vb12 lab=GND}
C {caparray_112.sym} 720 0 0 0 {name=x112}
C {lab_pin.sym} 780 0 0 1 {name=p_top112 lab=TOP112}
C {lab_pin.sym} 660 -40 0 0 {name=p_a112 lab=A112}
C {lab_pin.sym} 660 0 0 0 {name=p_b112 lab=B112}
C {lab_pin.sym} 660 40 0 0 {name=p_c112 lab=C112}
C {gnd.sym} 720 80 0 0 {name=l_vss112 lab=GND}
C {vsource.sym} 560 240 0 0 {name=VTOP112 value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} 560 210 0 0 {name=p_vtop112 lab=TOP112}
C {gnd.sym} 560 270 0 0 {name=l_vtop112 lab=GND}
C {vsource.sym} 680 240 0 0 {name=VA112 value="pulse(\{vdd/4\} \{3*vdd/4\} 1u 10n 10n 10u 20u)" savecurrent=false}
C {lab_pin.sym} 680 210 0 0 {name=p_va112 lab=A112}
C {gnd.sym} 680 270 0 0 {name=l_va112 lab=GND}
C {vsource.sym} 800 400 0 0 {name=VB112 value="pulse(\{vdd/4\} \{3*vdd/4\} 2u 10n 10n 10u 20u)" savecurrent=false}
C {lab_pin.sym} 800 370 0 0 {name=p_vb112 lab=B112}
C {gnd.sym} 800 430 0 0 {name=l_vb112 lab=GND}
C {vsource.sym} 920 240 0 0 {name=VC112 value="pulse(\{vdd/4\} \{3*vdd/4\} 3u 10n 10n 10u 20u)" savecurrent=false}
C {lab_pin.sym} 920 210 0 0 {name=p_vc112 lab=C112}
C {gnd.sym} 920 270 0 0 {name=l_vc112 lab=GND}
C {caparray_1248.sym} 1280 0 0 0 {name=x1248}
C {lab_pin.sym} 1340 0 0 1 {name=p_top1248 lab=TOP1248}
C {lab_pin.sym} 1220 -60 0 0 {name=p_a1248 lab=A1248}
C {lab_pin.sym} 1220 -20 0 0 {name=p_b1248 lab=B1248}
C {lab_pin.sym} 1220 20 0 0 {name=p_c1248 lab=C1248}
C {lab_pin.sym} 1220 60 0 0 {name=p_d1248 lab=D1248}
C {gnd.sym} 1280 100 0 0 {name=l_vss1248 lab=GND}
C {vsource.sym} 1120 240 0 0 {name=VTOP1248 value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} 1120 210 0 0 {name=p_vtop1248 lab=TOP1248}
C {gnd.sym} 1120 270 0 0 {name=l_vtop1248 lab=GND}
C {vsource.sym} 1240 240 0 0 {name=VA1248 value="pulse(\{vdd/4\} \{3*vdd/4\} 1u 10n 10n 10u 20u)" savecurrent=false}
C {lab_pin.sym} 1240 210 0 0 {name=p_va1248 lab=A1248}
C {gnd.sym} 1240 270 0 0 {name=l_va1248 lab=GND}
C {vsource.sym} 1360 400 0 0 {name=VB1248 value="pulse(\{vdd/4\} \{3*vdd/4\} 2u 10n 10n 10u 20u)" savecurrent=false}
C {lab_pin.sym} 1360 370 0 0 {name=p_vb1248 lab=B1248}
C {gnd.sym} 1360 430 0 0 {name=l_vb1248 lab=GND}
C {vsource.sym} 1480 240 0 0 {name=VC1248 value="pulse(\{vdd/4\} \{3*vdd/4\} 3u 10n 10n 10u 20u)" savecurrent=false}
C {lab_pin.sym} 1480 210 0 0 {name=p_vc1248 lab=C1248}
C {gnd.sym} 1480 270 0 0 {name=l_vc1248 lab=GND}
C {vsource.sym} 1600 400 0 0 {name=VD1248 value="pulse(\{vdd/4\} \{3*vdd/4\} 4u 10n 10n 10u 20u)" savecurrent=false}
C {lab_pin.sym} 1600 370 0 0 {name=p_vd1248 lab=D1248}
C {gnd.sym} 1600 430 0 0 {name=l_vd1248 lab=GND}
C {code_shown.sym} 0 640 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
tran 1n 5u 0 1n

* CHARGE INTO EACH COMMON PLATE
meas tran q12_a integ i(vtop12) from=0.9u to=1.9u
meas tran q12_b integ i(vtop12) from=1.9u to=2.9u
meas tran q112_a integ i(vtop112) from=0.9u to=1.9u
meas tran q112_b integ i(vtop112) from=1.9u to=2.9u
meas tran q112_c integ i(vtop112) from=2.9u to=3.9u
meas tran q1248_a integ i(vtop1248) from=0.9u to=1.9u
meas tran q1248_b integ i(vtop1248) from=1.9u to=2.9u
meas tran q1248_c integ i(vtop1248) from=2.9u to=3.9u
meas tran q1248_d integ i(vtop1248) from=3.9u to=4.9u

* GROUPS PRESENT
* A group that moves less than 10 fC, a tenth of one unit's charge at the
* lowest supply, has no units on its port, and the run stops before any
* ratio is printed. A failed measure leaves its vector undefined, so the
* let fails, ok stays 0 and the run stops too.
let ok = 0
let ok = q12_a gt 10f and q12_b gt 10f and q112_a gt 10f and q112_b gt 10f and q112_c gt 10f and q1248_a gt 10f and q1248_b gt 10f and q1248_c gt 10f and q1248_d gt 10f
if ok eq 0
  echo \\"error: a capacitor group moved less than 10 fC into its common plate\\"
  quit 1
end

* RATIO ERRORS
* The row has only an upper bound, so each error is printed as a magnitude.
let error = 100 * abs(q12_b / q12_a / 2 - 1)
echo \\"ratio_error_pct = $&error\\"
let error = 100 * abs(q112_b / q112_a / 1 - 1)
echo \\"ratio_error_pct = $&error\\"
let error = 100 * abs(q112_c / q112_a / 2 - 1)
echo \\"ratio_error_pct = $&error\\"
let error = 100 * abs(q1248_b / q1248_a / 2 - 1)
echo \\"ratio_error_pct = $&error\\"
let error = 100 * abs(q1248_c / q1248_a / 4 - 1)
echo \\"ratio_error_pct = $&error\\"
let error = 100 * abs(q1248_d / q1248_a / 8 - 1)
echo \\"ratio_error_pct = $&error\\"
.endc"}
