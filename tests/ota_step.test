source [file join [file dirname [info script]] helpers.tcl]

set step_figures {slew_v_us settle_us switch_kohm}

set step_nominal {
    vdd 1.8 gup 9e-6 gdown 9e-6 iup 0.3e-6 idown 0.3e-6 gcm 5e-6 vcmc 0.524 cm0 0.9 rout 1e15
}

# Run the built ota_step deck on a stand-in OTA from tests/cases/ota_step,
# with the supply and the stand-in's values as parameters after the title
# line, where signoff puts its own. Returns the exit status, the figures
# printed and the whole output.
proc step_run {name files {params {}}} {
    run_deck [standin_deck ota_step_tb.spice ota_step $name [dict merge $::step_nominal $params] \
        [lmap file [concat devices.spice $files] {case_file [file join ota_step $file]}]] \
        $::step_figures
}

# Status and each figure's distance from its hand value, as ok or the
# figure itself when it is further than the tolerance: 0.5 % for the slew
# and the switch, 5 ns for the settling.
proc step_check {name files params hand} {
    lassign [step_run $name $files $params] status figures
    set result [list $status]
    foreach key {slew_v_us settle_us switch_kohm} {
        if {![dict exists $hand $key]} {
            continue
        }
        if {![dict exists $figures $key]} {
            lappend result "$key missing"
            continue
        }
        set value [dict get $figures $key]
        set expected [dict get $hand $key]
        if {$key eq "settle_us"} {
            set close [expr {abs($value - $expected) <= 0.005}]
        } else {
            set close [expr {abs($value / $expected - 1) <= 0.005}]
        }
        lappend result [expr {$close ? "$key ok" : "$key $value"}]
    }
    return $result
}

# Status, figures and the deck's own error line of a run that should stop.
proc step_error {name files {params {}}} {
    lassign [step_run $name $files $params] status figures log
    list $status $figures [lsearch -inline [split $log \n] error:*]
}

# HAND FIGURES
# With cs = 0.5 pF, ci = 1 pF, csum = 0.087 pF and cout = 0.21 pF the
# feedback factor is beta = ci / (ci + cs + csum) = 0.630120 and each
# output sees ceff = cout + ci (1 - beta) = 0.579880 pF. The charge of
# cs (vin + vref), with vin = 0.5 V 10^(-3/20) = 0.353973 V and
# vref = 0.5 V, moves the output by vf = 0.426986 V.
#
# When the reference switch closes, each input plate moves by
# (vin + vref) / 2 at once. Through cs into csum and ci in series with
# cout, each summing node jumps by x0 = 0.426986 cs / (cs + csum +
# ci cout / (ci + cout)) = 0.280708 V and each output by x0 ci / (ci +
# cout) = 0.231990 V, so the output difference first jumps 0.463980 V
# away from its final value.
#
# The stand-in gives each output gm vid / 2 up to its clamp current i.
# Clamped, the difference moves at 2 i / ceff. It leaves the clamp
# vlin = 2 i / (gm beta) from its final value and then settles with
# tau = ceff / (gm beta) to the band of 0.1 % of vf, 0.427 mV:
#
#   settle = tdelay + (vf + 0.463980 V - vlin) / (2 i / ceff)
#            + tau ln(vlin / 0.427 mV)
#
# where tdelay = 20 ns is the reference phase's delay after p2. The
# level-1 reference switch turns on about 0.7 ns after the middle of its
# edge, which the 5 ns tolerance holds.
#
# The switch at VCM = 0.9 V is an nfet and a pfet of w/l = 0.84/0.15
# with 0.4 V of overdrive each, so it is 1 / (2 kp (w/l) 0.4 V) =
# 1 / (2 2 mA/V^2 5.6 0.4 V) = 111.607 Ohm.

# gm = 9 uS and i = 0.3 uA: slew 0.6 uA / 0.579880 pF = 1.03470 V/us,
# vlin = 0.105800 V, tau = 102.252 ns, so settle = 20 ns + 758.84 ns
# + 563.67 ns = 1.3425 us.
test ota-step-standin {the clamped stand-in prints its hand slew, settling and switch} -body {
    step_check standin ota_clamp.spice {} {slew_v_us 1.034696 settle_us 1.3425 switch_kohm 0.111607}
} -result {0 {slew_v_us ok} {settle_us ok} {switch_kohm ok}}

# THE SLEW LIMIT
# i = 0.292840 uA gives 1.01 V/us and i = 0.287041 uA gives 0.99 V/us.
test ota-step-slew-inside {a stand-in slewing at 1.01 V/us prints 1.01} -body {
    step_check slew_inside ota_clamp.spice {iup 0.292840e-6 idown 0.292840e-6} {slew_v_us 1.01}
} -result {0 {slew_v_us ok}}

test ota-step-slew-past {a stand-in slewing at 0.99 V/us prints 0.99} -body {
    step_check slew_past ota_clamp.spice {iup 0.287041e-6 idown 0.287041e-6} {slew_v_us 0.99}
} -result {0 {slew_v_us ok}}

# THE SETTLING LIMIT
# At i = 0.3 uA, gm = 4.746703 uS gives vlin = 0.200602 V, tau = 193.876 ns
# and settle = 20 ns + 667.21 ns + 1192.79 ns = 1.8800 us, and
# gm = 4.668530 uS gives vlin = 0.203961 V, tau = 197.122 ns and
# settle = 20 ns + 663.97 ns + 1216.03 ns = 1.9000 us.
test ota-step-settle-inside {a stand-in settling in 1.88 us prints 1.88} -body {
    step_check settle_inside ota_clamp.spice {gup 4.746703e-6 gdown 4.746703e-6} {settle_us 1.8800}
} -result {0 {settle_us ok}}

test ota-step-settle-past {a stand-in settling in 1.90 us prints 1.90} -body {
    step_check settle_past ota_clamp.spice {gup 4.668530e-6 gdown 4.668530e-6} {settle_us 1.9000}
} -result {0 {settle_us ok}}

# THE TURNING POINT
# At gm = 3.81 uS and i = 0.3 uA the stand-in leaves its clamp vlin =
# 0.6 uA / (3.81 uS 0.630120) = 0.249943 V from the final value. The 60 %
# level taken from the turning point, 0.4 (0.426986 V + 0.463980 V) =
# 0.356386 V from the final value, is still clamped, so the slew is the
# clamp's 1.03470 V/us. Taken from the value before the step, the 60 %
# level would be 0.170794 V from the final value, on the exponential tail,
# and the figure would be about 7 % lower.
test ota-step-slew-turn {the slew is taken from the turning point of the step} -body {
    step_check slew_turn ota_clamp.spice {gup 3.81e-6 gdown 3.81e-6} {slew_v_us 1.034696}
} -result {0 {slew_v_us ok}}

# UNEQUAL STEPS
# The positive step runs on iup and gup, the negative one on idown and
# gdown. At gm = 9 uS, i = 0.25 uA slews at 0.862247 V/us and settles in
# 20 ns + 931.05 ns + 545.03 ns = 1.4961 us, and i = 0.35 uA slews at
# 1.207146 V/us and settles in 1.2353 us. The slower step must be printed
# whichever it is.
test ota-step-positive-slower {a slower positive step gives both figures} -body {
    step_check positive_slower ota_clamp.spice {iup 0.25e-6 idown 0.35e-6} {slew_v_us 0.862247 settle_us 1.4961}
} -result {0 {slew_v_us ok} {settle_us ok}}

test ota-step-negative-slower {a slower negative step gives both figures} -body {
    step_check negative_slower ota_clamp.spice {iup 0.35e-6 idown 0.25e-6} {slew_v_us 0.862247 settle_us 1.4961}
} -result {0 {slew_v_us ok} {settle_us ok}}

# The least slew and the longest settling may come from different steps.
# i = 0.25 uA with gm = 20 uS slews at 0.862247 V/us and settles in
# 20 ns + 987.29 ns + 208.52 ns = 1.2158 us, and i = 0.35 uA with
# gm = 5 uS slews at 1.207146 V/us and settles in
# 20 ns + 554.02 ns + 1151.16 ns = 1.7252 us.
test ota-step-split-worst {the slew of one step and the settling of the other are printed} -body {
    step_check split_worst ota_clamp.spice {iup 0.25e-6 gup 20e-6 idown 0.35e-6 gdown 5e-6} \
        {slew_v_us 0.862247 settle_us 1.7252}
} -result {0 {slew_v_us ok} {settle_us ok}}

test ota-step-split-worst-mirror {the same split with the steps the other way round} -body {
    step_check split_worst_mirror ota_clamp.spice {iup 0.35e-6 gup 5e-6 idown 0.25e-6 gdown 20e-6} \
        {slew_v_us 0.862247 settle_us 1.7252}
} -result {0 {slew_v_us ok} {settle_us ok}}

# STEPS THAT FAIL
# At gm = 0.3 uS, tau = 3.07 us, so 0.1 % takes about 23 us. The output
# still reaches 70 % of the step by the end of p2, which passes the check
# of its size.
test ota-step-never-settles {a step still moving at the end of its p2 prints no figure} -body {
    step_error never_settles ota_clamp.spice {gup 0.3e-6 gdown 0.3e-6}
} -result {1 {} {error: the positive step is outside 0.1 % of its final value within 2 us of the end of its p2, so it never settles}}

# With its outputs swapped the OTA latches at the rails once the reset
# ends. The first step pushes the outputs further out, and the second
# cannot move them. What is left of the second step is a few microvolts
# of numerical noise, whose sign and size follow the bias currents of the
# sizing table, so it is read as less than 1 mV.
test ota-step-wrong-sign {an OTA with its outputs swapped prints no figure} -body {
    lassign [step_error wrong_sign ota_swapped.spice] status figures line
    set moved [regexp {moved OUTP - OUTN by (\S+) V,} $line -> step]
    regsub {by \S+ V,} $line {by (step) V,} line
    list $status $figures $line [expr {$moved && abs($step) < 1e-3}]
} -result {1 {} {error: the negative step moved OUTP - OUTN by (step) V, not at least half of the 0.426986 V that its charge gives} 1}

# A side of DC gain A settles to vf / (1 + 1 / (A beta)) when it ends
# inside its clamp, so the clamp is taken to 5 uA. At gm = 9 uS,
# rout = 183.531 kOhm gives A beta = 1.040816 and 51 % of vf, and
# rout = 169.418 kOhm gives A beta = 0.960784 and 49 % of vf, 0.209223 V.
test ota-step-size-inside {a first step of 51 % of its charge passes the size check} -body {
    lassign [step_run size_inside ota_clamp.spice {rout 183531 iup 5e-6 idown 5e-6}] status figures log
    list $status [lsearch -inline [split $log \n] error:*]
} -result {0 {}}

test ota-step-size-past {a first step of 49 % of its charge prints no figure} -body {
    step_error size_past ota_clamp.spice {rout 169418 iup 5e-6 idown 5e-6}
} -match glob -result {1 {} {error: the positive step moved OUTP - OUTN by 0.2092* V, not at least half of the 0.426986 V that its charge gives}}

# MISSING AND GARBLED STAND-INS
test ota-step-no-ota {a missing ota subcircuit stops the run} -body {
    lrange [step_run no_ota {}] 0 1
} -result {1 {}}

test ota-step-no-outputs {a stand-in without outputs stops the run} -body {
    lrange [step_run no_outputs ota_no_outputs.spice] 0 1
} -result {1 {}}

test ota-step-breaks {a stand-in that cannot be evaluated after 4 us stops the run} -body {
    step_error breaks ota_breaks.spice
} -result {1 {} {error: the transient or a probe of OUTP, OUTN or TSW failed}}

test ota-step-garbled {a stand-in with a garbled value stops the run} -body {
    lrange [step_run garbled ota_garbled.spice] 0 1
} -result {1 {}}

# MAKE
test ota-step-make-fails {make fails and leaves no deck without an integrator1 table} -body {
    set build [file join build test ota_step make]
    file delete -force [file join $::project_dir $build]
    lassign [run_program env -u MAKEFLAGS -u MAKELEVEL \
        ARA_SIZES=[case_file sizes/no_integrator1.tcl] \
        make -C $::project_dir BUILD=$build $build/benches/ota_step_tb.spice] code output
    list [expr {$code != 0}] [lsearch -all -inline [split $output \n] error:*] \
        [file exists [file join $::project_dir $build benches ota_step_tb.spice]]
} -result {1 {{error: ota_step_tb.sch: the sizing table has no integrator1 dictionary}} 0}
