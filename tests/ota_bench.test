source [file join [file dirname [info script]] helpers.tcl]

set ota_figures {dc_gain_db swing_neg_v swing_pos_v tail_v vocm_v ugb_mhz phase_margin_deg supply_ua}

# Limits 0.8 V below and 1.0 V above zero at a0 = 10000, where the gain
# is a0 (1 - (vod / v)^2), need v = 0.8 / sqrt(0.9) and 1.0 / sqrt(0.9).
set ota_nominal {
    vdd 1.8 a0 10000 vneg 0.8432740427 vpos 1.0540925534 rout 1e9
    cm0 1.2 cmk 1 tail 0.35 isupply 1.3e-6
}

# Run the built ota deck on a stand-in OTA from tests/cases/ota_bench, with
# the supply and the stand-in's values as parameters after the title line,
# where signoff puts its own, and with a planted bug from the same folder
# patched into this copy if one is named. Returns the exit status, the
# figures printed and the whole output.
proc ota_run {name files {params {}} {bug ""}} {
    set dir [standin_deck ota_tb.spice ota_bench $name [dict merge $::ota_nominal $params] \
        [lmap file [concat devices.spice $files] {case_file [file join ota_bench $file]}]]
    if {$bug ne ""} {
        lassign [run_program patch -s [file join $dir run.sp] [case_file [file join ota_bench $bug]]] \
            code output
        if {$code != 0} {
            error "$bug does not apply to the ota deck: $output"
        }
    }
    run_deck $dir $::ota_figures
}

# Status and the figures rounded to the digits that the stand-in fixes.
proc ota_figures {name files {params {}} {bug ""}} {
    lassign [ota_run $name $files $params $bug] status figures
    set digits {dc_gain_db %.2f swing_neg_v %.3f swing_pos_v %.3f tail_v %.3f vocm_v %.3f
        ugb_mhz %.3f phase_margin_deg %.1f supply_ua %.3f}
    set rounded {}
    dict for {key value} $figures {
        lappend rounded $key [format [dict get $digits $key] $value]
    }
    list $status $rounded
}

# Status, figures and the deck's own error line of a run that should stop.
proc ota_error {name files {params {}}} {
    lassign [ota_run $name $files $params] status figures log
    list $status $figures [lsearch -inline [split $log \n] error:*]
}

# A single pole at rout cload = 0.6 ms gives 265.258 Hz, a unity-gain
# frequency of 265.258 Hz sqrt(a0^2 - 1) and a phase margin of 90 degrees.
test ota-bench-standin {a stand-in with edges -0.8 V and +1.0 V prints the hand values} -body {
    ota_figures standin ota_tanh.spice
} -result {0 {dc_gain_db 80.00 swing_neg_v -0.800 swing_pos_v 1.000 tail_v 0.350 vocm_v 0.900 ugb_mhz 2.653 phase_margin_deg 90.0 supply_ua 1.300}}

# TWO POLES
# A second pole at p2 = 4 MHz above p1 = 265.258 Hz. Far above p1 the
# unity-gain frequency fu solves (a0 p1 / fu)^2 = 1 + (fu / p2)^2, so
# x = fu / p2 solves x^2 (1 + x^2) = (2.652582 MHz / 4 MHz)^2 = 0.439770,
# which gives x = 0.574908 and fu = 2.29963 MHz. The margin is
# 180 - atan(fu / p1) - atan(fu / p2) = 90.0066 - 29.8949 = 60.11 degrees.
# The second pole at 2 MHz or 8 MHz would give 46.2 or 72.5 degrees, and
# the phase read at the one-pole 2.653 MHz would give 56.5 degrees.
test ota-bench-two-pole {a second pole at 4 MHz prints the hand-worked unity-gain frequency and margin} -body {
    ota_figures two_pole ota_two_pole.spice {pole2 4e6}
} -result {0 {dc_gain_db 80.00 swing_neg_v -0.800 swing_pos_v 1.000 tail_v 0.350 vocm_v 0.900 ugb_mhz 2.300 phase_margin_deg 60.1 supply_ua 1.300}}

# At p2 = 8 MHz, x^2 (1 + x^2) = 0.109943 gives x = 0.316153, so
# fu = 2.52922 MHz and the margin is 90.0060 - 17.5443 = 72.46 degrees.
test ota-bench-two-pole-far {a second pole at 8 MHz prints its own hand values} -body {
    lassign [ota_figures two_pole_far ota_two_pole.spice {pole2 8e6}] status figures
    list $status [dict get $figures ugb_mhz] [dict get $figures phase_margin_deg]
} -result {0 2.529 72.5}

# phase_at_6db.patch reads the phase where the gain is 6 dB, at 1.329 MHz
# on one pole and 1.267 MHz on the two poles above. On one pole the phase
# is still -90 degrees there, so only the two-pole stand-in shows the bug,
# with 180 - atan(1.267 MHz / p1) - atan(1.267 MHz / 4 MHz) = 72.4 degrees.
test ota-bench-phase-planted {a phase read at the wrong frequency shows on two poles only} -body {
    lassign [ota_figures planted_one_pole ota_tanh.spice {} phase_at_6db.patch] one_status one
    lassign [ota_figures planted_two_pole ota_two_pole.spice {pole2 4e6} phase_at_6db.patch] \
        two_status two
    list $one_status [dict get $one phase_margin_deg] $two_status [dict get $two phase_margin_deg]
} -result {0 90.0 0 72.4}

# A resonance at fres = 20 MHz with qres = 20 lifts the gain 8.47 dB above
# the one-pole line at fres. The gain falls through 0 dB at 2.7018 MHz,
# rises through it at 18.603 MHz and falls again at 21.110 MHz, where the
# phase is -atan(f / p1) - atan2(f / (qres fres), 1 - (f / fres)^2) =
# -90.00 - 155.17 = -245.17 degrees. The least margin over the falling
# crossings is therefore -65.2 degrees, and a unity-gain loop around this
# stand-in oscillates. The deck reads the first crossing only.
test ota-bench-two-crossings {a gain that falls through 0 dB twice prints the least margin} -body {
    lassign [ota_figures two_crossings ota_resonant.spice {fres 20e6 qres 20}] status figures
    list $status [dict get $figures phase_margin_deg]
} -result {0 -65.2}

# UNEQUAL EDGES
test ota-bench-mirror {the mirrored stand-in gives its edges the other way round} -body {
    ota_figures mirror ota_tanh.spice {vneg 1.0540925534 vpos 0.8432740427}
} -result {0 {dc_gain_db 80.00 swing_neg_v -1.000 swing_pos_v 0.800 tail_v 0.350 vocm_v 0.900 ugb_mhz 2.653 phase_margin_deg 90.0 supply_ua 1.300}}

test ota-bench-low-supply {at vdd = 1.62 V the edges stay and the common mode follows VCM} -body {
    lassign [ota_figures low_supply ota_tanh.spice {vdd 1.62}] status figures
    list $status [dict get $figures swing_neg_v] [dict get $figures swing_pos_v] \
        [dict get $figures vocm_v]
} -result {0 -0.800 1.000 0.810}

# THE 60 DB LIMIT
# At a0 = 10^(60.1 / 20) the edges are sqrt(1 - 1000 / a0) = 0.107 V out.
test ota-bench-gain-above {a gain 0.1 dB above 60 dB prints its narrow window} -body {
    lassign [ota_figures gain_above ota_tanh.spice {a0 1011.579 vneg 1 vpos 1}] status figures
    list $status [dict get $figures dc_gain_db] [dict get $figures swing_neg_v] \
        [dict get $figures swing_pos_v]
} -result {0 60.10 -0.107 0.107}

test ota-bench-gain-below {a stand-in 0.1 dB short of 60 dB everywhere prints no figure} -body {
    ota_error gain_below ota_tanh.spice {a0 988.553 vneg 1 vpos 1}
} -result {1 {} {error: the gain at zero output is below 60 dB, so no range around zero reaches 60 dB}}

test ota-bench-off-zero {a window of at least 60 dB from 0.315 V to 0.885 V, off zero, prints no figure} -body {
    ota_error off_zero ota_off_zero.spice
} -result {1 {} {error: the gain at zero output is below 60 dB, so no range around zero reaches 60 dB}}

test ota-bench-past-sweep {a gain still at 60 dB at +-vdd prints no figure} -body {
    ota_error past_sweep ota_tanh.spice {vneg 10 vpos 10}
} -result {1 {} {error: the gain is still at least 60 dB at an output of -1 x vdd}}

# The walk steps by vdd/20 = 90 mV, so a dip narrower than that between
# two steps is not seen.
test ota-bench-narrow-dip {a 22 mV dip below 60 dB at 0.5 V ends the window} -body {
    lassign [ota_figures narrow_dip ota_dip.spice] status figures
    list $status [dict get $figures swing_neg_v] [dict get $figures swing_pos_v]
} -result {0 -0.875 0.489}

test ota-bench-inverted {an OTA whose outputs are swapped prints no figure} -body {
    ota_error inverted ota_tanh.spice {a0 -10000}
} -result {1 {} {error: OUTP - OUTN falls as INP - INN rises, so the OTA's outputs are swapped}}

# THE COMMON-MODE LOOP
test ota-bench-cm-inside {outputs held 9 mV above VCM are taken} -body {
    lassign [ota_figures cm_inside ota_tanh.spice {cmk 0 cm0 0.909}] status figures
    list $status [dict get $figures vocm_v]
} -result {0 0.909}

test ota-bench-cm-past {outputs held 11 mV above VCM void the run} -body {
    ota_error cm_past ota_tanh.spice {cmk 0 cm0 0.911}
} -result {1 {} {error: the common-mode loop does not hold the outputs at VCM}}

# MISSING AND GARBLED STAND-INS
test ota-bench-no-ota {a missing ota subcircuit stops the run} -body {
    lrange [ota_run no_ota {}] 0 1
} -result {1 {}}

test ota-bench-no-file {a stand-in file that is not there stops the run} -body {
    lrange [ota_run no_file ota_gone.spice] 0 1
} -result {1 {}}

test ota-bench-no-tail {a stand-in without the TAIL net stops the run} -body {
    ota_error no_tail ota_no_tail.spice
} -result {1 {} {error: the operating point or the AC analysis at zero output failed}}

test ota-bench-ports {a stand-in with a port missing stops the run} -body {
    lrange [ota_run ports ota_ports.spice] 0 1
} -result {1 {}}

test ota-bench-cut {a stand-in cut off inside its subcircuit stops the run} -body {
    lrange [ota_run cut ota_cut.spice] 0 1
} -result {1 {}}

test ota-bench-step-fails {an operating point that fails during the walk stops the run} -body {
    ota_error step_fails ota_breaks.spice
} -match glob -result {1 {} {error: the analysis at an output of * V failed}}

# MAKE
# The rule is run on a build folder of the test's own, so the built deck
# stays as it is.
test ota-bench-make-fails {make fails and leaves no deck when a table value is missing} -body {
    set build [file join build test ota_bench make]
    file delete -force [file join $::project_dir $build]
    lassign [run_program env -u MAKEFLAGS -u MAKELEVEL \
        ARA_SIZES=[case_file sizes/no_itail.tcl] \
        make -C $::project_dir BUILD=$build $build/benches/ota_tb.spice] code output
    list [expr {$code != 0}] [lsearch -all -inline [split $output \n] error:*] \
        [file exists [file join $::project_dir $build benches ota_tb.spice]]
} -result {1 {{error: ota_tb.sch: the ota sizing table has no itail}} 0}

test ota-bench-make-question {make fails and removes a deck in which xschem wrote a "?"} -body {
    set build [file join build test ota_bench make_question]
    file delete -force [file join $::project_dir $build]
    lassign [run_program env -u MAKEFLAGS -u MAKELEVEL make -C $::project_dir BUILD=$build \
        "XSCHEM=tclsh [case_file schematic/question_xschem.tcl]" $build/benches/ota_tb.spice] code output
    list [expr {$code != 0}] [lsearch -all -inline [split $output \n] error:*] \
        [file exists [file join $::project_dir $build benches ota_tb.spice]]
} -result {1 {{error: xschem/ota_tb.sch: xschem could not evaluate the lines above}} 0}
