source [file join [file dirname [info script]] helpers.tcl]

set mirror {type n w 1 l 1 outputs {O {net OUT ratio 1}} rows {{R O O R}}}

# MIRROR
test mirror-netlist {the writer's netlist of a small mirror equals the hand-written one} -setup sky130 -body {
    set frag [ara::mirror $mirror]
    expr {[spice_lines [ara::netlist mirror_small $frag]] eq [spice_lines [read_file [case_file mirror_small.spice]]]}
} -result 1

test mirror-ratio-short {an output one finger short of its ratio is refused} -setup sky130 -body {
    message_of {ara::mirror [dict replace $mirror rows {{R O R}}]}
} -result {mirror: output O has 1 fingers, and ratio 1 to R's 2 needs 2}

test mirror-ratio-long {an output one finger over its ratio is refused} -setup sky130 -body {
    message_of {ara::mirror [dict replace $mirror rows {{R O O O R}}]}
} -result {mirror: output O has 3 fingers, and ratio 1 to R's 2 needs 2}

test mirror-unknown-device {a row naming a device that is neither R nor an output} -setup sky130 -body {
    message_of {ara::mirror [dict replace $mirror rows {{R O X O R}}]}
} -result {mirror: rows name device X, which is neither R nor an output}

test mirror-no-reference {rows without the reference} -setup sky130 -body {
    message_of {ara::mirror [dict replace $mirror rows {{O O}} outputs {O {net OUT ratio 1}}]}
} -result {mirror: rows hold no finger of the reference R}

test mirror-bad-ratio {a ratio that is not positive} -setup sky130 -body {
    message_of {ara::mirror [dict replace $mirror outputs {O {net OUT ratio 0}}]}
} -result {mirror: output O has ratio 0, which is not a positive number}

test mirror-missing-rows {a mirror without rows} -setup sky130 -body {
    message_of {ara::mirror [dict remove $mirror rows]}
} -result {mirror: parameter rows is missing}

test mirror-ratio-counts {the 1:2:4 set holds its ratios in fingers} -setup sky130 -body {
    set frag [ara::mirror {type p w 2 l 1
        outputs {A {net OUT1 ratio 1} B {net OUT2 ratio 2} C {net OUT4 ratio 4}}
        rows {{R C C B B C C A} {A C C B B C C R}}}]
    lmap name {R A B C} {dict get $frag devices $name nf}
} -result {2 2 4 8}

test mirror-output-on-reference {an output on the reference net is refused} -setup sky130 -body {
    message_of {ara::mirror [dict replace $mirror outputs {O {net IN ratio 1}}]}
} -result {mirror: parameter outputs puts output O on IN, which is the reference net}

test mirror-output-on-source {an output on the source net, the bulk by default, is refused} -setup sky130 -body {
    message_of {ara::mirror {type n w 2 l 1 outputs {O {net VSS ratio 1}} rows {{O R}}}}
} -result {mirror: parameter outputs puts output O on VSS, which is the source net}

test mirror-output-on-given-source {an output on a source net of its own is refused} -setup sky130 -body {
    message_of {ara::mirror [dict replace $mirror source VS outputs {O {net VS ratio 1}}]}
} -result {mirror: parameter outputs puts output O on VS, which is the source net}

test mirror-output-on-bulk {with a source of its own, an output on the bulk is refused} -setup sky130 -body {
    message_of {ara::mirror [dict replace $mirror source VS outputs {O {net VSS ratio 1}}]}
} -result {mirror: parameter outputs puts output O on VSS, which is the bulk net}

test mirror-outputs-share-net {two outputs on one net are refused} -setup sky130 -body {
    message_of {ara::mirror {type n w 1 l 1 outputs {A {net OUT ratio 0.5} B {net OUT ratio 0.5}}
        rows {{A R R B}}}}
} -result {mirror: parameter outputs puts output B on OUT, which is the net of output A}

test mirror-outputs-distinct {outputs on nets of their own keep every port} -setup sky130 -body {
    dict get [ara::mirror {type n w 1 l 1 outputs {A {net OUT1 ratio 0.5} B {net OUT2 ratio 0.5}}
        rows {{A R R B}}}] ports
} -result {IN OUT1 OUT2 VSS}

# FINGER ROW
set halves {M1 {d DP g INP s TAIL} M2 {d DN g INN s TAIL}}

test row-dummy-columns {each finger turns its drain towards the dummy beside it} -setup sky130 -body {
    ara::share_diffusion row {M1 - M2 M2 - M1} [dict replace $halves - {d VSS g VSS s VSS}]
} -result {TAIL DP DN TAIL DN DP TAIL}

# B has a dummy on both sides and turns its drain to the second.
test row-dummy-devices {dummies between one pair of nets are one device, between another pair a second} -setup sky130 -body {
    set frag [ara::finger_row {type n w 1 l 0.5 pattern {A - B - C} dummies 0 bulk VSS tag 3
        devices {A {d X g G s S} B {d Y g G s S} C {d Z g G s S}}}]
    lmap name {DI3 DI3_2} {dict with frag devices $name {list $d $g $s $nf}}
} -result {{S VSS X 1} {Y VSS Z 1}}

test row-dummy-at-end {a dummy at the end of the pattern is refused} -setup sky130 -body {
    message_of {ara::finger_row [dict create type n w 1 l 0.5 pattern {M1 M2 -} bulk VSS devices $halves]}
} -result {finger row: pattern M1 M2 - begins or ends with a dummy (-), but parameter dummies places those at the row ends}

test row-dummy-name-taken {a device named - is refused} -setup sky130 -body {
    message_of {ara::finger_row [dict create type n w 1 l 0.5 pattern {M1} bulk VSS \
        devices [dict replace $halves - {d A g B s C}]]}
} -result {finger row: parameter devices names a device -, which marks a dummy in the pattern}

test row-dummies-in-a-row {two dummies side by side share a rail column} -setup sky130 -body {
    ara::share_diffusion row {M1 - - M2} [dict replace $halves - {d VSS g VSS s VSS}]
} -result {TAIL DP VSS DN TAIL}

# LOCAL NETS
set stack {type n w 1 l 1 rows {{A B C}} ports {OUT G} local {X1 X2}
    devices {A {d OUT g G s X1} B {d X1 g G s X2} C {d X2 g G s VSS}}}

test local-stack-netlist {a stack of three fingers with two local nets is the series stack} -setup sky130 -body {
    set frag [ara::matched $stack]
    expr {[spice_lines [ara::netlist stack_local $frag]] eq [spice_lines [read_file [case_file stack_local.spice]]]}
} -result 1

proc mcon_count {frag} {
    llength [lsearch -all -index 0 [dict get $frag shapes] mcon]
}

test local-stack-tracks {the two local nets lose their tracks and their contacts to first metal} -setup sky130 -body {
    set frag [ara::matched $stack]
    set tracked [ara::matched [dict remove $stack local]]
    list [lsort -unique [lmap track [dict get $frag tracks] {lindex $track 0}]] \
        [expr {[mcon_count $tracked] - [mcon_count $frag]}]
} -result {{G OUT VSS} 2}

test local-at-row-end {a local net beside an end dummy is refused} -setup sky130 -body {
    message_of {ara::matched [dict replace $stack rows {{A B}} \
        devices {A {d OUT g G s X1} B {d X1 g G s X2}}]}
} -result {matched devices, row 1: local net X2 is not the shared diffusion of exactly two neighbouring fingers in one row}

test local-beside-dummy {a local net beside a dummy inside the row is refused} -setup sky130 -body {
    message_of {ara::matched [dict replace $stack rows {{A - B C}}]}
} -result {matched devices, row 1: local net X1 is not the shared diffusion of exactly two neighbouring fingers in one row}

test local-on-gate {a local net that is also a gate is refused} -setup sky130 -body {
    message_of {ara::matched [dict replace $stack devices {A {d OUT g G s X1} B {d X1 g X1 s X2} C {d X2 g G s VSS}}]}
} -result {matched devices, row 1: local net X1 is not the shared diffusion of exactly two neighbouring fingers in one row}

test local-two-rows {a local net in two rows is refused} -setup sky130 -body {
    message_of {ara::matched [dict replace $stack rows {{A B} {C}}]}
} -result {matched devices: local net X2 appears in rows 1 and 2, but the diffusion joins it within one row only}

test local-port {a port cannot be local} -setup sky130 -body {
    message_of {ara::matched [dict replace $stack local {X1 OUT}]}
} -result {matched devices: local net OUT is a port or the bulk, which needs a track}

test local-unknown {a local net that no device uses is refused} -setup sky130 -body {
    message_of {ara::matched [dict replace $stack local {X1 X2 X3}]}
} -result {matched devices: local net X3 is not the shared diffusion of exactly two neighbouring fingers in one row}

# DIFFERENTIAL PAIR
test pair-row-ends {every row of a pair ends on TAIL, with the end dummies on TAIL and the rail} -setup sky130 -body {
    set frag [ara::diffpair {type n w 1 l 0.5 fingers 4 rows 2}]
    lmap name {DL1 DR1 DL2 DR2 DI1 DI2} {dict with frag devices $name {list $d $g $s $nf}}
} -result {{TAIL VSS VSS 1} {TAIL VSS VSS 1} {TAIL VSS VSS 1} {TAIL VSS VSS 1} {DN VSS DP 2} {DN VSS DP 2}}

test pair-row-pairs {four fingers a side in a row share their drains in pairs, with no dummy inside} -setup sky130 -body {
    set frag [ara::diffpair {type n w 1 l 0.5 fingers 8 rows 2}]
    list [lmap name {DL1 DR1 DL2 DR2} {dict with frag devices $name {list $d $g $s $nf}}] \
        [lsearch -all -inline [dict keys [dict get $frag devices]] DI*]
} -result {{{TAIL VSS VSS 1} {TAIL VSS VSS 1} {TAIL VSS VSS 1} {TAIL VSS VSS 1}} {}}

# The dummies between F1 and F2 of the OTA pair are off, with gate and bulk
# on VSS. At slow_hot their conductance between F1 and F2 must stay below
# 0.1 % of the folding node's own (about 290 nS, 1/3.46 MOhm) down to 0.2 V,
# below the 0.23 V that the node falls to in a slewing step. It is taken
# from the difference of two currents and from the model's gds, which must
# agree within 10 % wherever the model gives more than 1e-25 S.
proc dummy_leak {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set dir [file join $::project_dir build test leak]
    file mkdir $dir
    set out [open [file join $dir run.sp] w]
    puts -nonewline $out [string map [list @PDK_ROOT@ $::env(PDK_ROOT)] \
        [read_file [case_file pair_dummy_leak.spice]]]
    close $out
    set here [pwd]
    cd $dir
    lassign [run_program ngspice -b run.sp] status log
    cd $here
    set out [open [file join $dir run.log] w]
    puts $out $log
    close $out
    set points [regexp -all -inline -line {^LEAK (\S+) (\S+) (\S+)$} $log]
    if {$status != 0 || [llength $points] != 24} {
        error "ngspice did not print the six leakage points: $log"
    }
    lmap {- volts difference model} $points {list $volts $difference $model}
}

test pair-dummy-leak {an inner dummy of the OTA pair leaks nothing that the folding node would see} -setup sky130 -body {
    set worst 0
    set agree 1
    foreach point [dummy_leak] {
        lassign $point volts difference model
        if {$model > 1e-25 && abs($difference - $model) > 0.1 * $model} {
            set agree 0
        }
        set worst [ara::max $worst $difference $model]
    }
    list [expr {$worst < 0.29e-9}] $agree [format %.2g $worst]
} -result {1 1 4.7e-13}

# RINGED PRIMITIVE
test ringed-collector-ports {a collector ring adds its net after the pair's ports} -setup sky130 -body {
    dict get [ara::ringed {inner {diffpair {type n w 2 l 0.5 fingers 2 rows 1}} kinds {ntap} nets {VDD}}] ports
} -result {INP INN DP DN TAIL VSS VDD}

test ringed-unknown-inner {an inner that is not a primitive is refused} -setup sky130 -body {
    message_of {ara::ringed {inner {guard_ring {}} kinds {ntap} nets {VDD}}}
} -result {ringed: parameter inner must be a primitive (diffpair, guarded_device, matched, mirror, tgate, caparray, capacitors, ringed) and its parameters, not 'guard_ring {}'}

test ringed-bad-net {a ring net that is not a net name is refused} -setup sky130 -body {
    message_of {ara::ringed {inner {guarded_device {ring ptap w 1 l 0.5}} kinds {ntap} nets {1V8}}}
} -result {ringed: parameter nets = '1V8' is not a net name}

# TRANSMISSION GATE
test tgate-netlist {the writer's netlist of a minimum switch equals the hand-written one} -setup sky130 -body {
    set frag [ara::tgate {wn 0.42 wp 0.42}]
    expr {[spice_lines [ara::netlist tgate_small $frag]] eq [spice_lines [read_file [case_file tgate_small.spice]]]}
} -result 1

test tgate-half-dummies-fingers {half-size dummies need a two-finger switch} -setup sky130 -body {
    message_of {ara::tgate {wn 0.84 wp 0.84 fingers 3 half_dummies 1}}
} -result {transmission gate: half-size dummies need a two-finger switch, not fingers = 3}

test tgate-half-dummies-size {each dummy is one finger, half the two-finger switch} -setup sky130 -body {
    set frag [ara::tgate {wn 0.84 wp 0.84 fingers 2 half_dummies 1}]
    lmap name {MN HNA HNB MP HPA HPB} {dict get $frag devices $name nf}
} -result {2 1 1 2 1 1}

test tgate-width-below-min {the PMOS width is held to the kit minimum} -setup sky130 -body {
    message_of {ara::tgate {wn 0.42 wp 0.415}}
} -result {transmission gate: parameter wp = 0.415 um is below the kit minimum 0.42 um}

# CAPACITOR ARRAY
test caparray-netlist {the writer's netlist of a two-unit array equals the hand-written one} -setup sky130 -body {
    set frag [ara::caparray {unit 2 map {AB}}]
    expr {[spice_lines [ara::netlist caparray_small $frag]] eq [spice_lines [read_file [case_file caparray_small.spice]]]}
} -result 1

test caparray-ports {the top plate comes first, then the groups in order, then VSS} -setup sky130 -body {
    dict get [ara::caparray {unit 8 map {DDCCD DBABD DCCDD}}] ports
} -result {TOP A B C D VSS}

test caparray-ragged-map {rows of different length are refused} -setup sky130 -body {
    message_of {ara::caparray {unit 8 map {AB ABA}}}
} -result {capacitor array: rows of map differ in length: AB ABA}

test caparray-bad-letter {a site that is not a group letter} -setup sky130 -body {
    message_of {ara::caparray {unit 8 map {Ab}}}
} -result {capacitor array: site 'b' in map is not a group letter A to Z}

test caparray-unit-below-min {a unit one grid step under the MIM minimum width} -setup sky130 -body {
    message_of {ara::caparray {unit 0.995 map {AB}}}
} -result {capacitor array: parameter unit = 0.995 um is below the kit minimum 1.0 um}

test caparray-buses-do-not-fit {more groups than buses under a small unit} -setup sky130 -body {
    message_of {ara::caparray {unit 1 map {ABCDE}}}
} -result {capacitor array: 6 buses do not fit under a unit of 1 um}

test caparray-group-is-net {a group letter that is a port name elsewhere is refused} -setup sky130 -body {
    message_of {ara::caparray {unit 8 map {AB} vss B}}
} -result {capacitor array: a group letter clashes with the net TOP or B}

# CAPACITORS WITH PLATES OF THEIR OWN
test capacitors-netlist {each capacitor keeps its own top and bottom plate, top first} -setup sky130 -body {
    set frag [ara::capacitors {unit 2 caps {C1 {top G1 bottom A1} C2 {top G2 bottom A2}}}]
    list [dict get $frag ports] [lrange [split [ara::netlist caps $frag] \n] 2 3]
} -result {{G1 A1 G2 A2 VSS} {{XC1 G1 A1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1} {XC2 G2 A2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1}}}

test capacitors-unpaired {a capacitor without its nets is refused} -setup sky130 -body {
    message_of {ara::capacitors {unit 2 caps {C1}}}
} -result {capacitors: parameter caps must pair each capacitor with its top and bottom nets}

test capacitors-no-bottom {a capacitor without a bottom net names it} -setup sky130 -body {
    message_of {ara::capacitors {unit 2 caps {C1 {top G1}}}}
} -result {capacitors, capacitor C1: parameter bottom is missing}

test matched-widths-count {a width for each row, or none} -setup sky130 -body {
    message_of {ara::matched {type n w 1 l 1 rows {{A} {A}} widths {1} ports {X}
        devices {A {d X g G s VSS}}}}
} -result {matched devices: parameter widths gives 1 widths for 2 rows}

test matched-span {tracks reach the least span asked for} -setup sky130 -body {
    set frag [ara::matched {type n w 1 l 1 rows {{A}} dummies 0 span 10 ports {X G}
        devices {A {d X g G s VSS}}}]
    lassign [ara::track_of $frag G] layer x1 y1 x2 y2
    expr {$x2 - $x1 >= [ara::grid 10]}
} -result 1

# QUANTIZER SIZING
test quantizer-odd-input {an odd input finger count cannot form the quad} -setup sky130 -body {
    source [file join $::project_dir cells quantizer.tcl]
    namespace eval ::sizes [list source [file join $::project_dir kits sky130 sizes.tcl]]
    message_of {quantizer_blocks [dict set ::sizes::quantizer input fingers 3]}
} -result {quantizer: the input pair needs an even finger count for a quad}

test quantizer-loads-agree {diode and cross-coupled loads share a row, so their w must agree} -setup sky130 -body {
    source [file join $::project_dir cells quantizer.tcl]
    namespace eval ::sizes [list source [file join $::project_dir kits sky130 sizes.tcl]]
    message_of {quantizer_blocks [dict set ::sizes::quantizer cross w 0.6]}
} -result {quantizer: diode and cross-coupled loads share a row, with the same w and an even finger count}

# CLOCK GENERATOR SIZING
test clockgen-one-finger {a clock generator role of two fingers is refused} -setup sky130 -body {
    source [file join $::project_dir cells clockgen.tcl]
    namespace eval ::sizes [list source [file join $::project_dir kits sky130 sizes.tcl]]
    message_of {clockgen_blocks [dict replace $::sizes::clockgen delay_p {type p w 1 l 4 fingers 2}] \
        1 CLKB F2 10}
} -result {clockgen: role delay_p is drawn as one finger}

test clockgen-row-width {the devices of a row must share their w} -setup sky130 -body {
    source [file join $::project_dir cells clockgen.tcl]
    namespace eval ::sizes [list source [file join $::project_dir kits sky130 sizes.tcl]]
    message_of {clockgen_blocks [dict replace $::sizes::clockgen buffer_n {type n w 0.84 l 0.15 fingers 1}] \
        1 CLKB F2 10}
} -result {clockgen: buffers 1 NMOS row {SH1N BF1N} shares one w, but role buffer_n has 0.84 against 0.42}
