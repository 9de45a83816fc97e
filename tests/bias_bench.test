source [file join [file dirname [info script]] helpers.tcl]

set bias_figures {
    supply_ua itail_ua isource_ua isink_ua ipre_ua folding_ratio
    vbn_v vbp_v vcn_v vcp_v vbnq_v cmref_v
    margin_tail_mv margin_source_mv margin_pcasc_mv margin_ncasc_mv margin_sink_mv margin_pretail_mv
    sat_margin_mv cm_error_mv mirror_error_pct startup_us
}

# HAND FIGURES
# The level-1 stand-ins carry kp/2 (w/l) vov^2 in saturation, with kp =
# 100 uA/V^2 and vt = 0.5 V for the nfet, 40 uA/V^2 and -0.5 V for the
# pfet, and their vdsat is vov. Each output of the stand-in bias is set so
# that the replica it drives carries the current of the sizing table:
#
#   VBN   tail 4/2, 0.8 uA:         0.5 + sqrt(0.8u / 100u)       = 0.589442719
#   VBP   psource 16/8, 1.0 uA:     1.8 - 0.5 - sqrt(1.0u / 40u)  = 1.141886117
#   VCP   pcasc 16/0.5, 0.6 uA, F1 at 1.8 - 0.25:
#                                   1.55 - 0.5 - sqrt(0.6u / 640u) = 1.019381378
#   VCN   ncasc 8/0.5, 0.6 uA, N1 at 0.2:
#                                   0.2 + 0.5 + sqrt(0.6u / 800u)  = 0.727386128
#   VBNQ  preamp tail 2 x 2/4, 0.5 uA: 0.5 + sqrt(0.25u / 25u)    = 0.6
#   CMREF nsink 8/12, 0.6 uA:       0.5 + sqrt(0.6u / 33.33u)     = 0.634164079
#
# The margins follow from the node voltages. TAIL1 is VCM less an input
# device at 0.4 uA, 0.9 - 0.5 - 0.028284 = 0.371716, so the tail has
# 0.371716 - 0.089443 = 282.273 mV. The source has 0.25 - 0.158114 =
# 91.886 mV, its cascode 0.65 - 0.030619 = 619.381 mV, the sink 0.2 -
# 0.134164 = 65.836 mV and its cascode 0.7 - 0.027386 = 672.614 mV. In the
# preamp each side carries 0.25 uA through the diode and cross-coupled
# loads, whose kp w/l add to 36.99115 uA/V^2, so G = 1.8 - 0.5 - 0.116262
# = 1.183738, TAILQ = G - 0.55 = 0.633738, and the preamp tail has 0.633738
# - 0.1 = 533.738 mV.
#
# The deck expects the currents that the bias dictionary's finger counts
# and stacks give for 0.5 uA of IBIAS: 0.8 uA in the tail, 1.0 uA in the
# source, 0.5 uA in the preamp tail and 0.533 uA in the sink. The sink's
# 0.6 uA is 12.5 % above that, so the worst mirror error is 12.5 %.
set bias_nominal {
    vdd 1.8 isup 0.4e-6 rout 1meg
    vbn 0.589442719 vbp 1.141886117 vcn 0.727386128 vcp 1.019381378 vbnq 0.6 cmref 0.634164079
    cvbn 1p cvbp 1p cvcn 1p cvcp 1p cvbnq 1p ccmref 1p
}

# Run the built bias deck on a stand-in bias cell from tests/cases/bias_bench,
# with the supply and the stand-in's values as parameters after the title
# line, where signoff puts its own. Returns the exit status, the figures
# printed and the whole output.
proc bias_run {name files {params {}}} {
    run_deck [standin_deck bias_tb.spice bias_bench $name [dict merge $::bias_nominal $params] \
        [lmap file [concat devices.spice $files] {case_file [file join bias_bench $file]}] bias] \
        $::bias_figures
}

# Status and each figure's distance from its hand value, as ok or the
# figure itself when it is further than the tolerance: 0.01 mV for the
# margins, 0.001 mV for the common-mode error, 0.001 for the mirror error
# in percent, 0.5 % for the start-up time and 0.01 % for the rest.
proc bias_check {name files params hand} {
    lassign [bias_run $name $files $params] status figures
    set result [list $status]
    dict for {key expected} $hand {
        if {![dict exists $figures $key]} {
            lappend result "$key missing"
            continue
        }
        set value [dict get $figures $key]
        switch -glob -- $key {
            cm_error_mv      {set close [expr {abs($value - $expected) <= 0.001}]}
            *_mv             {set close [expr {abs($value - $expected) <= 0.01}]}
            mirror_error_pct {set close [expr {abs($value - $expected) <= 0.001}]}
            startup_us       {set close [expr {abs($value / $expected - 1) <= 0.005}]}
            default          {set close [expr {abs($value / $expected - 1) <= 1e-4}]}
        }
        lappend result [expr {$close ? "$key ok" : "$key $value"}]
    }
    return $result
}

# Status, figures and the deck's own error line of a run that should stop.
proc bias_error {name files {params {}}} {
    lassign [bias_run $name $files $params] status figures log
    list $status $figures [lsearch -inline [split $log \n] error:*]
}

# The start-up time of an output that settles as an RC of time constant
# tau from a target rising over trise = 1 us: after the ramp it is
# V - (V tau / trise) (1 - exp(-trise / tau)) exp(-(t - trise) / tau), so it
# enters the 2 mV band at
#
#   t = trise + tau ln(V tau (1 - exp(-trise / tau)) / (2 mV trise))
#
# With every tau at 1 us, VBP, the highest output, is last, at 6.8886 us.
test bias-bench-standin {the stand-in prints its hand currents, voltages, margins and start-up} -body {
    bias_check standin bias_rc.spice {} {
        supply_ua 0.9 itail_ua 0.8 isource_ua 1.0 isink_ua 0.6 ipre_ua 0.5 folding_ratio 1.25
        vbn_v 0.589443 vbp_v 1.141886 vcn_v 0.727386 vcp_v 1.019381 vbnq_v 0.6 cmref_v 0.634164
        margin_tail_mv 282.273 margin_source_mv 91.886 margin_pcasc_mv 619.381
        margin_ncasc_mv 672.614 margin_sink_mv 65.836 margin_pretail_mv 533.738
        sat_margin_mv 65.836 cm_error_mv 0 mirror_error_pct 12.5 startup_us 6.8886
    }
} -result {0 {supply_ua ok} {itail_ua ok} {isource_ua ok} {isink_ua ok} {ipre_ua ok} {folding_ratio ok} {vbn_v ok} {vbp_v ok} {vcn_v ok} {vcp_v ok} {vbnq_v ok} {cmref_v ok} {margin_tail_mv ok} {margin_source_mv ok} {margin_pcasc_mv ok} {margin_ncasc_mv ok} {margin_sink_mv ok} {margin_pretail_mv ok} {sat_margin_mv ok} {cm_error_mv ok} {mirror_error_pct ok} {startup_us ok}}

# The supply figure counts the stand-in's isup and the 0.5 uA of IBIAS.
test bias-bench-supply-inside {a cell drawing 0.49 uA prints 0.99 uA} -body {
    bias_check supply_inside bias_rc.spice {isup 0.49e-6} {supply_ua 0.99}
} -result {0 {supply_ua ok}}

test bias-bench-supply-past {a cell drawing 0.51 uA prints 1.01 uA} -body {
    bias_check supply_past bias_rc.spice {isup 0.51e-6} {supply_ua 1.01}
} -result {0 {supply_ua ok}}

# THE SATURATION LIMIT
# N1 is VCN less the ncasc's 0.5 V and 0.027386 V, so the sink's margin is
# VCN - 0.527386 - 0.134164: 51 mV at VCN = 0.712550 and 49 mV at 0.710550.
test bias-bench-margin-inside {a sink with 51 mV of margin prints 51 mV} -body {
    bias_check margin_inside bias_rc.spice {vcn 0.712550207} {margin_sink_mv 51 sat_margin_mv 51}
} -result {0 {margin_sink_mv ok} {sat_margin_mv ok}}

test bias-bench-margin-past {a sink with 49 mV of margin prints 49 mV} -body {
    bias_check margin_past bias_rc.spice {vcn 0.710550207} {margin_sink_mv 49 sat_margin_mv 49}
} -result {0 {margin_sink_mv ok} {sat_margin_mv ok}}

# THE LEAST MARGIN
# The source's margin is 1.8 - VCP - 0.530619 - 0.158114: 60 mV at
# VCP = 1.051267 and 80 mV at 1.031267. The sink's is 60 mV at
# VCN = 0.721550 and 80 mV at 0.741550.
test bias-bench-least-sink {the sink's 60 mV is least against the source's 80 mV} -body {
    bias_check least_sink bias_rc.spice {vcn 0.721550207 vcp 1.031267495} \
        {margin_sink_mv 60 margin_source_mv 80 sat_margin_mv 60}
} -result {0 {margin_sink_mv ok} {margin_source_mv ok} {sat_margin_mv ok}}

test bias-bench-least-source {the source's 60 mV is least against the sink's 80 mV} -body {
    bias_check least_source bias_rc.spice {vcn 0.741550207 vcp 1.051267495} \
        {margin_sink_mv 80 margin_source_mv 60 sat_margin_mv 60}
} -result {0 {margin_sink_mv ok} {margin_source_mv ok} {sat_margin_mv ok}}

# At VCN = 0.6 the cascode, still saturated, carries 800u (0.1 - N1)^2 and
# the sink, now in triode, 66.67u (0.134164 N1 - N1^2 / 2). The two meet at
# N1 = 0.075382 V and 0.4848 uA, so the sink's margin is -58.782 mV.
test bias-bench-sink-triode {a VCN that puts the sink in triode gives it a negative margin} -body {
    bias_check sink_triode bias_rc.spice {vcn 0.6} \
        {isink_ua 0.484824 margin_sink_mv -58.782 sat_margin_mv -58.782}
} -result {0 {isink_ua ok} {margin_sink_mv ok} {sat_margin_mv ok}}

# THE FOLDING RATIO
# isource = 0.968 uA and 0.952 uA against the 0.8 uA tail give 1.21 and
# 1.19, at VBP = 1.3 - sqrt(isource / 40u).
test bias-bench-folding-inside {sources at 1.21 times the tail print 1.21} -body {
    bias_check folding_inside bias_rc.spice {vbp 1.144436508} {isource_ua 0.968 folding_ratio 1.21}
} -result {0 {isource_ua ok} {folding_ratio ok}}

test bias-bench-folding-past {sources at 1.19 times the tail print 1.19} -body {
    bias_check folding_past bias_rc.spice {vbp 1.145727514} {isource_ua 0.952 folding_ratio 1.19}
} -result {0 {isource_ua ok} {folding_ratio ok}}

# THE COMMON-MODE ERROR
# CMREF 1 mV high gives the sink a vov of 0.135164 V, 0.608978 uA and a gm
# of 9.01094 uS. The cascode brings 0.6 uA, so the output node is short of
# 8.978 nA and the outputs sit (0.6 - 0.608978) uA / 9.01094 uS =
# -0.99630 mV from VCM. CMREF 1 mV low gives +1.00376 mV.
test bias-bench-cm-high {CMREF 1 mV high puts the outputs 0.996 mV low} -body {
    bias_check cm_high bias_rc.spice {cmref 0.635164079} {isink_ua 0.608978 cm_error_mv -0.996301}
} -result {0 {isink_ua ok} {cm_error_mv ok}}

test bias-bench-cm-low {CMREF 1 mV low puts the outputs 1.004 mV high} -body {
    bias_check cm_low bias_rc.spice {cmref 0.633164079} {isink_ua 0.591089 cm_error_mv 1.003755}
} -result {0 {isink_ua ok} {cm_error_mv ok}}

# THE WORST MIRROR
# A tail 20 % high (VBN = 0.5 + sqrt(0.96u / 100u)) with a source 15 % low
# (VBP = 1.3 - sqrt(0.85u / 40u)), and a tail 15 % high with a source 20 %
# low, each print 20 %, above the sink's 12.5 %.
test bias-bench-mirror-tail {a tail 20 % high is worse than a source 15 % low} -body {
    bias_check mirror_tail bias_rc.spice {vbn 0.597979590 vbp 1.154226203} \
        {itail_ua 0.96 isource_ua 0.85 mirror_error_pct 20}
} -result {0 {itail_ua ok} {isource_ua ok} {mirror_error_pct ok}}

test bias-bench-mirror-source {a source 20 % low is worse than a tail 15 % high} -body {
    bias_check mirror_source bias_rc.spice {vbn 0.595916630 vbp 1.158578644} \
        {itail_ua 0.92 isource_ua 0.8 mirror_error_pct 20}
} -result {0 {itail_ua ok} {isource_ua ok} {mirror_error_pct ok}}

# THE START-UP LIMIT
# With every output on the same tau, VBP (1.141886 V) is last. tau =
# 15.5180 us puts it in its band at 99 us, and 15.8331 us at 101 us.
test bias-bench-startup-inside {a start-up of 99 us prints 99 us} -body {
    set slow [dict create]
    foreach key {cvbn cvbp cvcn cvcp cvbnq ccmref} {
        dict set slow $key 15.5180p
    }
    bias_check startup_inside bias_rc.spice $slow {startup_us 99}
} -result {0 {startup_us ok}}

test bias-bench-startup-past {a start-up of 101 us prints 101 us} -body {
    set slow [dict create]
    foreach key {cvbn cvbp cvcn cvcp cvbnq ccmref} {
        dict set slow $key 15.8331p
    }
    bias_check startup_past bias_rc.spice $slow {startup_us 101}
} -result {0 {startup_us ok}}

# THE LAST OUTPUT
# VBN on 3 us enters its band at 17.5720 us and CMREF on 3 us at
# 17.7914 us. The other of the two is on 2 us and the rest on 1 us, so the
# later of the two slow outputs is printed in either order.
test bias-bench-last-vbn {VBN on the longest time constant sets the start-up} -body {
    bias_check last_vbn bias_rc.spice {cvbn 3p ccmref 2p} {startup_us 17.5720}
} -result {0 {startup_us ok}}

test bias-bench-last-cmref {CMREF on the longest time constant sets the start-up} -body {
    bias_check last_cmref bias_rc.spice {cvbn 2p ccmref 3p} {startup_us 17.7914}
} -result {0 {startup_us ok}}

# RUNS THAT STOP
test bias-bench-no-start {a cell that stays in its zero-current state prints no figure} -body {
    bias_error no_start bias_no_start.spice
} -result {1 {} {error: vbn is still more than vband from its operating point at the end of the transient, so the bias never starts}}

# Nothing drives VCN, so no operating point exists. ngspice then takes one
# from a transient of the supply ramp, which is at zero supply.
test bias-bench-floating {a cell that leaves VCN undriven prints no figure} -body {
    bias_error floating bias_floating.spice
} -result {1 {} {error: no operating point was found at the full supply}}

test bias-bench-ports {a cell without the VCP port stops the run} -body {
    lrange [bias_run ports bias_ports.spice] 0 1
} -result {1 {}}

test bias-bench-garbled {a cell with a garbled value stops the run} -body {
    lrange [bias_run garbled bias_garbled.spice] 0 1
} -result {1 {}}

test bias-bench-no-bias {a missing bias cell stops the run} -body {
    lrange [bias_run no_bias {}] 0 1
} -result {1 {}}

test bias-bench-no-file {a missing file stops the run} -body {
    lrange [bias_run no_file nothing.spice] 0 1
} -result {1 {}}

# MAKE
test bias-bench-make-fails {make fails and leaves no deck without the CMREF feed's stack} -body {
    set build [file join build test bias_bench make]
    file delete -force [file join $::project_dir $build]
    lassign [run_program env -u MAKEFLAGS -u MAKELEVEL \
        ARA_SIZES=[case_file sizes/no_bias_cmref_feed.tcl] \
        make -C $::project_dir BUILD=$build $build/benches/bias_tb.spice] code output
    list [expr {$code != 0}] [lsearch -all -inline [split $output \n] error:*] \
        [file exists [file join $::project_dir $build benches bias_tb.spice]]
} -result {1 {{error: bias_tb.sch: the bias sizing table has no stacks cmref_feed}} 0}
