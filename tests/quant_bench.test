source [file join [file dirname [info script]] helpers.tcl]

set quant_figures {resolved resolve_ns preamp_gain hysteresis_mv settle50_pct settle75_pct grid_step_ns}

# A clean stand-in: gain 100, no offset or hysteresis, a preamp that
# settles in 1 ns, and DOUT and DOUTB that slew from rail to rail in 1 ns
# and 0.1 ns. The clock generator starts each phase's fall 5 ns after CLK
# leaves a rail, with 20 ns between phases and 5 ns ramps, so its phases
# are those of the former ideal sources 20 ns later.
set quant_nominal {
    vdd 1.8 a0 100 vos 0 hyst 0 tau_pre 1n t_rise 1n t_fall 1n t_b 0.1n
    margin 0 quiet_start 0 quiet_stop 0 flip_start 0 flip_stop 0
    clock_delay 5n clock_gap 20n clock_edge 5n clock_freeze 1 clock_hold 0
}
set quant_standins {quantizer.spice clockgen.spice}

# Run the built quant deck on the stand-in quantizer and clock generator
# of tests/cases/quant_bench, with the supply and the stand-ins' values as
# parameters after the title line, and the string map edits applied to a
# copy of the deck. Returns the exit status, the figures printed and the
# whole output.
proc quant_run {name files {params {}} {edits {}}} {
    run_deck [standin_deck quant_tb.spice quant_bench $name [dict merge $::quant_nominal $params] \
        [concat [list [case_file ota_bench/devices.spice]] \
            [lmap file $files {case_file [file join quant_bench $file]}]] {quantizer clockgen} $edits] \
        $::quant_figures
}

# Status and the figures named, rounded as given.
proc quant_figures {name params formats {edits {}}} {
    lassign [quant_run $name $::quant_standins $params $edits] status figures
    set result [list $status]
    foreach {key format} $formats {
        if {[dict exists $figures $key]} {
            lappend result [format $format [dict get $figures $key]]
        } else {
            lappend result "no $key"
        }
    }
    return $result
}

# Status, figures and the deck's own error line of a run that should stop.
proc quant_error {name files {params {}} {edits {}}} {
    lassign [quant_run $name $files $params $edits] status figures log
    list $status $figures [lsearch -inline [split $log \n] error:*]
}

# The stand-in decides half way down p1's 5 ns fall, 2.0 ns after P1
# leaves 90 %, where p1 begins to fall, and DOUT enters its band after 0.9
# of its slewing time, 2.0 + 0.9 ns after that. The old ideal sources gave
# 3.4 ns, because the fall was taken from the start of their ramp.
test quant-bench-standin {the clean stand-in resolves, with its gain and resolve time} -body {
    quant_figures standin {} {resolved %d resolve_ns %.1f preamp_gain %.2f hysteresis_mv %.3f
        settle50_pct %.1f settle75_pct %.1f}
} -result {0 1 2.9 100.00 0.000 100.0 100.0}

# OFFSET
# +3 mV and -3 mV leave 0.1 mV to the sign of the decision at 2.9 mV of
# offset, and 0.1 mV of the wrong sign at 3.1 mV.
test quant-bench-offset-inside {2.9 mV of offset resolves} -body {
    quant_figures offset_inside {vos 2.9m} {resolved %d}
} -result {0 1}

test quant-bench-offset-past {3.1 mV of offset does not resolve} -body {
    quant_figures offset_past {vos 3.1m} {resolved %d}
} -result {0 0}

test quant-bench-offset-negative-inside {-2.9 mV of offset resolves} -body {
    quant_figures offset_negative_inside {vos -2.9m} {resolved %d}
} -result {0 1}

test quant-bench-offset-negative-past {-3.1 mV of offset does not resolve} -body {
    quant_figures offset_negative_past {vos -3.1m} {resolved %d}
} -result {0 0}

# At vsmall = 1 mV, as the quantizer_1mv row runs the bench, 0.9 mV of
# offset leaves 0.1 mV to the sign of the decision and 1.1 mV leaves 0.1 mV
# of the wrong sign. The deck sets vsmall after the stand-in's values, so
# the copy's own value is changed.
test quant-bench-fine-inside {0.9 mV of offset resolves +-1 mV} -body {
    quant_figures fine_inside {vos 0.9m} {resolved %d} {vsmall=3m vsmall=1m}
} -result {0 1}

test quant-bench-fine-past {1.1 mV of offset does not resolve +-1 mV} -body {
    quant_figures fine_past {vos 1.1m} {resolved %d} {vsmall=3m vsmall=1m}
} -result {0 0}

test quant-bench-fine-negative-inside {-0.9 mV of offset resolves +-1 mV} -body {
    quant_figures fine_negative_inside {vos -0.9m} {resolved %d} {vsmall=3m vsmall=1m}
} -result {0 1}

test quant-bench-fine-negative-past {-1.1 mV of offset does not resolve +-1 mV} -body {
    quant_figures fine_negative_past {vos -1.1m} {resolved %d} {vsmall=3m vsmall=1m}
} -result {0 0}

# THE DEADLINE
# The deadline, T/2 after the middle of p1's rise, lies 27.0 ns after p1
# begins to fall and 25 ns after the stand-in decides. An output enters
# its band 26.0 ns after p1 begins to fall when it slews in 26.667 ns, and
# 28.0 ns after in 28.889 ns. A missed decision counts as the whole
# window. Against the old ideal sources, the start of the fall moved
# 0.5 ns later to where P1 leaves 90 %, so the window and these times are
# 0.5 ns shorter and the slewing times are the same.
test quant-bench-deadline-inside {outputs settled 1 ns before the deadline resolve} -body {
    quant_figures deadline_inside {t_rise 26.667n t_fall 26.667n} {resolved %d resolve_ns %.1f}
} -result {0 1 26.0}

test quant-bench-deadline-past {outputs settled 1 ns after the deadline do not resolve} -body {
    quant_figures deadline_past {t_rise 28.889n t_fall 28.889n} {resolved %d resolve_ns %.1f}
} -result {0 0 27.0}

test quant-bench-doutb-past {DOUTB settled 1 ns after the deadline does not resolve} -body {
    quant_figures doutb_past {t_b 28.889n} {resolved %d resolve_ns %.1f}
} -result {0 0 27.0}

# The worst resolve time is taken over rising and falling decisions, 20.0
# ns for 20 ns of slewing either way round (20.5 ns before the fall moved
# to the 90 % point). The stand-in's outputs start to slew about 10 ps
# after it decides, so resolve times are compared to 0.1 ns.
test quant-bench-slow-rise {a slow rising DOUT gives the worst resolve time} -body {
    quant_figures slow_rise {t_rise 20n t_fall 1n} {resolved %d resolve_ns %.1f}
} -result {0 1 20.0}

test quant-bench-slow-fall {a slow falling DOUT gives the worst resolve time} -body {
    quant_figures slow_fall {t_rise 1n t_fall 20n} {resolved %d resolve_ns %.1f}
} -result {0 1 20.0}

# THE HOLD
# Decision 3 (+3 mV after -3 mV) has its deadline at 15.6575 us and the
# next p1 leaves 10 % at 17.608625 us, 20 ns and 20.5 ns later than with
# the old ideal sources. DOUT that heads for the wrong rail inside that
# span fails the decision, as a miss.
test quant-bench-hold-after-deadline {DOUT that flips 1 ns after the deadline does not resolve} -body {
    quant_figures hold_after_deadline {flip_start 15.6585u flip_stop 15.68u} \
        {resolved %d resolve_ns %.1f}
} -result {0 0 27.0}

test quant-bench-hold-before-p1 {DOUT that flips until 1 ns before the next p1 does not resolve} -body {
    quant_figures hold_before_p1 {flip_start 17.58u flip_stop 17.6075u} \
        {resolved %d resolve_ns %.1f}
} -result {0 0 27.0}

test quant-bench-hold-in-p1 {DOUT that flips 1 ns after the next p1 begins to rise resolves} -body {
    quant_figures hold_in_p1 {flip_start 17.609625u flip_stop 17.63u} \
        {resolved %d resolve_ns %.1f}
} -result {0 1 2.9}

# THE RAILS
# Outputs that settle 9 % inside the rails and slew 0.82 vdd in 1 ns reach
# the 10 % band 0.81 / 0.82 ns after the stand-in decides, 2.0 ns after p1
# begins to fall. At 11 % they never do.
test quant-bench-rails-inside {outputs settled 9 % inside the rails resolve} -body {
    quant_figures rails_inside {margin 0.09} {resolved %d resolve_ns %.1f}
} -result {0 1 3.0}

test quant-bench-rails-past {outputs settled 11 % inside the rails do not resolve} -body {
    quant_figures rails_past {margin 0.11} {resolved %d resolve_ns %.1f}
} -result {0 0 27.0}

# Outputs that never enter their bands are flat past the deadline, where
# the interpolation of an entry would divide by zero.
test quant-bench-rails-past-clean {outputs that never reach their bands give no simulator error} -body {
    lassign [quant_run rails_past_clean $quant_standins {margin 0.11}] status figures log
    list $status [dict get $figures resolved] [lsearch -all -inline [split $log \n] *rror*]
} -result {0 0 {}}

# HYSTERESIS AND SETTLING
# A prior decision shifts the input by +-hyst/2, so the bench's figure,
# the shift between the two priors, is hyst. It is printed to 0.001 mV.
test quant-bench-hysteresis {2 mV of hysteresis is printed as 2.000 mV} -body {
    quant_figures hysteresis {hyst 2m} {resolved %d preamp_gain %.2f hysteresis_mv %.3f}
} -result {0 1 100.00 2.000}

test quant-bench-hysteresis-negative {-2 mV of hysteresis is printed as -2.000 mV} -body {
    quant_figures hysteresis_negative {hyst -2m} {resolved %d hysteresis_mv %.3f}
} -result {0 1 -2.000}

# The stand-in's preamp settles from the middle of p1's rise, and the
# bench reads it where P1 leaves 90 %, 1926.125 ns later. With tau a
# quarter of that span the output has moved (1 - e^-2) / (1 - e^-4) =
# 88.08 % of its change at half of it, and (1 - e^-3) / (1 - e^-4) =
# 96.79 % at three quarters, compared to 0.1 %. The old bench took the
# span to the middle of the fall, 1928.125 ns, with tau 482.03125 ns.
test quant-bench-settling {a preamp with tau of a quarter of p1 gives the hand values} -body {
    quant_figures settling {tau_pre 481.53125n} {resolved %d settle50_pct %.1f settle75_pct %.1f}
} -result {0 1 88.1 96.8}

# STOPS
test quant-bench-inverted {a preamp whose output falls as INP - INN rises stops the run} -body {
    quant_error inverted $quant_standins {a0 -100}
} -result {1 {} {error: the preamp output does not rise with INP - INN, so its gain and the hysteresis cannot be taken}}

# Decision 3 takes p1 from 13.70 us to 15.63 us.
test quant-bench-still {a preamp that does not move in p1 of decision 3 stops the run} -body {
    quant_error still $quant_standins {quiet_start 13u quiet_stop 16u}
} -result {1 {} {error: the preamp output moves less than 1 uV in p1 of decision 3, so its settling cannot be taken}}

# Deliberate test bugs in a copy of the deck: a transient that ends at
# 50 us, and an input source at twice vsmall.
test quant-bench-short-transient {a transient that ends early stops the run} -body {
    quant_error short_transient $quant_standins {} {{tran 0.1n $&tstop} {tran 0.1n 50u}}
} -result {1 {} {error: the transient stopped before its end}}

test quant-bench-wrong-level {an input source that is not at vsmall stops the run} -body {
    quant_error wrong_level $quant_standins {} {{{-vsmall} {3.25*tclk+tramp} {vsmall}} {{-vsmall} {3.25*tclk+tramp} {2*vsmall}}}
} -result {1 {} {error: the input of decision 3 is not vsmall}}

test quant-bench-no-preamp {a stand-in without ON and OP stops the run} -body {
    quant_error no_preamp {quantizer_no_preamp.spice clockgen.spice}
} -result {1 {} {error: the transient or a probe of DOUT, DOUTB, P1, xdut.on or xdut.op failed}}

test quant-bench-no-quantizer {a missing quantizer subcircuit stops the run} -body {
    lrange [quant_run no_quantizer clockgen.spice] 0 1
} -result {1 {}}

test quant-bench-no-file {a stand-in file that is not there stops the run} -body {
    lrange [quant_run no_file {quantizer_gone.spice clockgen.spice}] 0 1
} -result {1 {}}

test quant-bench-cut {a stand-in cut off inside its subcircuit stops the run} -body {
    lrange [quant_run cut {quantizer_cut.spice clockgen.spice}] 0 1
} -result {1 {}}

test quant-bench-garbled {a stand-in with a garbled value stops the run} -body {
    lrange [quant_run garbled {quantizer_garbled.spice clockgen.spice}] 0 1
} -result {1 {}}

# THE CLOCK GENERATOR
# With 60 ns between the phases the window grows by 40 ns to 67.0 ns, and
# the resolve time still counts from where P1 leaves 90 %. An output that
# slews in 40 ns enters its band 2.0 + 36 ns after that, which misses the
# 27.0 ns window of a 20 ns gap.
test quant-bench-long-gap {a 60 ns gap gives the same resolve time} -body {
    quant_figures long_gap {clock_gap 60n} {resolved %d resolve_ns %.1f}
} -result {0 1 2.9}

test quant-bench-long-gap-slow {a 60 ns gap gives a slow DOUT its longer window} -body {
    quant_figures long_gap_slow {clock_gap 60n t_rise 40n} {resolved %d resolve_ns %.1f}
} -result {0 1 38.0}

# The grid follows the generator. With 60 ns from CLK to the first edge
# and a 60 ns gap, p1 falls 60.5 ns after CLK and the deadline lies 67.0
# ns after that, and the 128 steps span 71.0 ns, about 0.55 ns each.
test quant-bench-late-clock {a generator 60 ns late with a 60 ns gap resolves} -body {
    quant_figures late_clock {clock_gap 60n clock_delay 60n} {resolved %d resolve_ns %.1f grid_step_ns %.2f}
} -result {0 1 2.9 0.55}

# Deliberate test bugs in a copy of the deck: the grid placed 0.1 ns
# after the start of p1's fall, or ending 0.1 ns before the deadline, and
# both 0.1 ns inside, which resolves.
test quant-bench-grid-late {a grid that starts after p1 begins to fall stops the run} -body {
    quant_error grid_late $quant_standins {} {{first_fall - tclk - 2n} {first_fall - tclk + 0.1n}}
} -result {1 {} {error: the fine time grid does not cover the fall of P1 to the deadline of decision 0}}

test quant-bench-grid-short {a grid that ends before the deadline stops the run} -body {
    quant_error grid_short $quant_standins {} {{- first_fall + 4n} {- first_fall + 1.9n}}
} -result {1 {} {error: the fine time grid does not cover the fall of P1 to the deadline of decision 0}}

test quant-bench-grid-tight {a grid 0.1 ns wider than p1's fall to the deadline resolves} -body {
    quant_figures grid_tight {} {resolved %d resolve_ns %.1f} \
        {{first_fall - tclk - 2n} {first_fall - tclk - 0.1n} {- first_fall + 4n} {- first_fall + 0.2n}}
} -result {0 1 2.9}

# A generator whose clock stops: low from the start, high from inside p1
# of decision 5 (21.51 us to 23.44 us), and low from after p1 of decision
# 23 has fallen (93.76 us) and before the next p1 (95.73 us).
test quant-bench-clock-still {a generator whose phases never toggle stops the run} -body {
    quant_error clock_still $quant_standins {clock_freeze 0 clock_hold 0}
} -result {1 {} {error: P1 does not rise and fall for decision 0 in the first run}}

test quant-bench-clock-stuck {a generator whose p1 never falls stops the run} -body {
    quant_error clock_stuck $quant_standins {clock_freeze 22.5u clock_hold 1}
} -result {1 {} {error: P1 does not fall for decision 5}}

test quant-bench-clock-no-next {a generator that stops before the last next p1 stops the run} -body {
    quant_error clock_no_next $quant_standins {clock_freeze 94.5u clock_hold 0}
} -result {1 {} {error: P1 does not rise again after decision 23}}

test quant-bench-no-clockgen {a missing clock generator subcircuit stops the run} -body {
    lrange [quant_run no_clockgen quantizer.spice] 0 1
} -result {1 {}}

# MAKE
test quant-bench-make-fails {make fails and leaves no deck when FS is missing from the table} -body {
    set build [file join build test quant_bench make]
    file delete -force [file join $::project_dir $build]
    lassign [run_program env -u MAKEFLAGS -u MAKELEVEL \
        ARA_SIZES=[case_file sizes/no_modulator.tcl] \
        make -C $::project_dir BUILD=$build $build/benches/quant_tb.spice] code output
    list [expr {$code != 0}] [lsearch -all -inline [split $output \n] error:*] \
        [file exists [file join $::project_dir $build benches quant_tb.spice]]
} -result {1 {{error: quant_tb.sch: the sizing table has no modulator dictionary}} 0}
