source [file join [file dirname [info script]] helpers.tcl]

set clock_figures {
    gap_p1p2_ns gap_p2p1_ns gap_min_ns gap_max_ns delayed_min_ns lag_min_ns edge_max_ns supply_ua
}

# Gaps of 35 ns (p1 to p2) and 45 ns (p2 to p1), P1D 12 ns behind P1 and
# P2D 16 ns behind P2, 1 ns edges everywhere, and 1 pF taken from DVDD
# each period.
set clock_nominal {
    vdd 1.8 period 3.90625u clk_out 5n gap_p1p2 35n gap_p2p1 45n lag1 12n lag2 16n cdvdd 1p
}
foreach output {p1 p1b p1d p1db p2 p2b p2d p2db} {
    dict set clock_nominal rise_$output 1n
    dict set clock_nominal fall_$output 1n
    dict set clock_nominal skew_$output 0
}

# Run the built clock deck on a stand-in clockgen from
# tests/cases/clock_bench, with level-1 load devices, the supply and the
# stand-in's values as parameters after the title line, and the string
# map edits applied to a copy of the deck. Returns the exit status, the
# figures printed and the whole output.
proc clock_run {name files {params {}} {edits {}}} {
    run_deck [standin_deck clock_tb.spice clock_bench $name [dict merge $::clock_nominal $params] \
        [concat [list [case_file ota_bench/devices.spice]] \
            [lmap file $files {case_file [file join clock_bench $file]}]] clockgen $edits] \
        $::clock_figures
}

# Status and each figure named in hand against its hand value, as ok or
# the figure itself when it is further off than 0.05 ns, or 2 % for the
# current.
proc clock_check {name params hand} {
    lassign [clock_run $name clockgen.spice $params] status figures
    set result [list $status]
    dict for {key expected} $hand {
        if {![dict exists $figures $key]} {
            lappend result "$key missing"
            continue
        }
        set value [dict get $figures $key]
        if {$key eq "supply_ua"} {
            set close [expr {abs($value / $expected - 1) <= 0.02}]
        } else {
            set close [expr {abs($value - $expected) <= 0.05}]
        }
        lappend result [expr {$close ? "$key ok" : "$key $value"}]
    }
    return $result
}

# Status, figures and the deck's own error line of a run that should stop.
proc clock_error {name files {params {}} {edits {}}} {
    lassign [clock_run $name $files $params $edits] status figures log
    list $status $figures [lsearch -inline [split $log \n] error:*]
}

# HAND FIGURES
# The stand-in pins the 10 % crossings of each true phase and the 90 %
# crossings of each complement, so every gap is the difference of two
# set times. The delayed gaps are 35 - 12 = 23 ns and 45 - 16 = 29 ns.
# DVDD gives 1 pF x 1.8 V each period of 3.90625 us, 0.4608 uA.
test clock-bench-standin {the nominal stand-in prints its hand figures} -body {
    clock_check standin {} {
        gap_p1p2_ns 35 gap_p2p1_ns 45 gap_min_ns 35 gap_max_ns 45
        delayed_min_ns 23 lag_min_ns 12 edge_max_ns 1 supply_ua 0.4608
    }
} -result {0 {gap_p1p2_ns ok} {gap_p2p1_ns ok} {gap_min_ns ok} {gap_max_ns ok} {delayed_min_ns ok} {lag_min_ns ok} {edge_max_ns ok} {supply_ua ok}}

# THE GAP LIMITS
# P1D follows P1 by 5 ns here, so that its gap to P2 stays above 10 ns.
test clock-bench-gap-inside {a 20 ns gap from p1 to p2 prints 20} -body {
    clock_check gap_inside {gap_p1p2 20n lag1 5n} {gap_min_ns 20 gap_max_ns 45}
} -result {0 {gap_min_ns ok} {gap_max_ns ok}}

test clock-bench-gap-past {a 19 ns gap from p1 to p2 prints 19} -body {
    clock_check gap_past {gap_p1p2 19n lag1 5n} {gap_min_ns 19 gap_max_ns 45}
} -result {0 {gap_min_ns ok} {gap_max_ns ok}}

test clock-bench-gap-max-inside {a 60 ns gap from p2 to p1 prints 60} -body {
    clock_check gap_max_inside {gap_p2p1 60n} {gap_min_ns 35 gap_max_ns 60}
} -result {0 {gap_min_ns ok} {gap_max_ns ok}}

test clock-bench-gap-max-past {a 61 ns gap from p2 to p1 prints 61} -body {
    clock_check gap_max_past {gap_p2p1 61n} {gap_min_ns 35 gap_max_ns 61}
} -result {0 {gap_min_ns ok} {gap_max_ns ok}}

# THE DELAYED-PHASE LIMIT
# P2D 35 ns behind P2 turns off 45 - 35 = 10 ns before P1 rises, and 36 ns
# behind it 9 ns before.
test clock-bench-delayed-inside {a delayed phase off 10 ns before the other phase prints 10} -body {
    clock_check delayed_inside {lag2 35n} {delayed_min_ns 10 lag_min_ns 12}
} -result {0 {delayed_min_ns ok} {lag_min_ns ok}}

test clock-bench-delayed-past {a delayed phase off 9 ns before the other phase prints 9} -body {
    clock_check delayed_past {lag2 36n} {delayed_min_ns 9 lag_min_ns 12}
} -result {0 {delayed_min_ns ok} {lag_min_ns ok}}

# THE EDGE LIMIT
test clock-bench-edge-inside {a 5 ns edge prints 5} -body {
    clock_check edge_inside {rise_p2 5n} {edge_max_ns 5 gap_min_ns 35}
} -result {0 {edge_max_ns ok} {gap_min_ns ok}}

test clock-bench-edge-past {a 6 ns edge prints 6} -body {
    clock_check edge_past {rise_p2 6n} {edge_max_ns 6 gap_min_ns 35}
} -result {0 {edge_max_ns ok} {gap_min_ns ok}}

# UNEQUAL VALUES
# The nominal gaps have the shorter one from p1 to p2, the smaller delayed
# gap from P1D and the shorter lag on P1D. These cases turn each round.
test clock-bench-gaps-reversed {the shorter gap from p2 to p1 is the least} -body {
    clock_check gaps_reversed {gap_p1p2 45n gap_p2p1 35n} {
        gap_p1p2_ns 45 gap_p2p1_ns 35 gap_min_ns 35 gap_max_ns 45 delayed_min_ns 19
    }
} -result {0 {gap_p1p2_ns ok} {gap_p2p1_ns ok} {gap_min_ns ok} {gap_max_ns ok} {delayed_min_ns ok}}

test clock-bench-lags-reversed {the shorter lag on P2D is the least} -body {
    clock_check lags_reversed {lag1 20n lag2 8n} {lag_min_ns 8 delayed_min_ns 15}
} -result {0 {lag_min_ns ok} {delayed_min_ns ok}}

# A 3 ns rise of P1 and a 2 ns fall of P2DB, and the other way round. The
# two lie around different edges of CLK, one on a true phase and one on a
# complement.
test clock-bench-edge-p1 {the slow rise of P1 is the longest edge} -body {
    clock_check edge_p1 {rise_p1 3n fall_p2db 2n} {edge_max_ns 3}
} -result {0 {edge_max_ns ok}}

test clock-bench-edge-p2db {the slow fall of P2DB is the longest edge} -body {
    clock_check edge_p2db {rise_p1 2n fall_p2db 3n} {edge_max_ns 3}
} -result {0 {edge_max_ns ok}}

# A gap starts at the later of a phase and its complement turning off and
# ends at the earlier of the next phase and its complement turning on.
# Moving P1B or P1 3 ns later shortens the p1 to p2 gap to 32 ns and the
# lag of P1D to 9 ns. Moving P2B or P2 2 ns earlier shortens it to 33 ns
# and the gap from P1D to 21 ns. The gap from p2 to p1 stays 45 ns.
test clock-bench-late-p1b {P1B turning off after P1 starts the gap} -body {
    clock_check late_p1b {skew_p1b 3n} {gap_p1p2_ns 32 gap_p2p1_ns 45 lag_min_ns 9}
} -result {0 {gap_p1p2_ns ok} {gap_p2p1_ns ok} {lag_min_ns ok}}

test clock-bench-late-p1 {P1 turning off after P1B starts the gap} -body {
    clock_check late_p1 {skew_p1 3n} {gap_p1p2_ns 32 gap_p2p1_ns 45 lag_min_ns 9}
} -result {0 {gap_p1p2_ns ok} {gap_p2p1_ns ok} {lag_min_ns ok}}

test clock-bench-early-p2b {P2B turning on before P2 ends the gap} -body {
    clock_check early_p2b {skew_p2b -2n} {gap_p1p2_ns 33 gap_p2p1_ns 45 delayed_min_ns 21}
} -result {0 {gap_p1p2_ns ok} {gap_p2p1_ns ok} {delayed_min_ns ok}}

test clock-bench-early-p2 {P2 turning on before P2B ends the gap} -body {
    clock_check early_p2 {skew_p2 -2n} {gap_p1p2_ns 33 gap_p2p1_ns 45 delayed_min_ns 21}
} -result {0 {gap_p1p2_ns ok} {gap_p2p1_ns ok} {delayed_min_ns ok}}

# MEAN CURRENT
# cdvdd vdd / period: 1 pF x 1.62 V gives 0.41472 uA and 2 pF x 1.8 V
# gives 0.9216 uA.
test clock-bench-current-supply {the current follows the supply} -body {
    clock_check current_supply {vdd 1.62} {supply_ua 0.41472 gap_min_ns 35}
} -result {0 {supply_ua ok} {gap_min_ns ok}}

test clock-bench-current-load {the current follows the load} -body {
    clock_check current_load {cdvdd 2p} {supply_ua 0.9216}
} -result {0 {supply_ua ok}}

# STOPS
test clock-bench-still {a clock generator whose outputs never toggle stops the run} -body {
    clock_error still clockgen_still.spice
} -result {1 {} {error: p1 does not toggle with CLK}}

test clock-bench-stuck {one output that never toggles stops the run} -body {
    clock_error stuck clockgen_stuck.spice
} -result {1 {} {error: p2db does not toggle with CLK}}

test clock-bench-buffered {a complement that follows its phase stops the run} -body {
    clock_error buffered clockgen_buffered.spice
} -result {1 {} {error: p1db is not the complement of p1d in the middles of p1 and p2}}

test clock-bench-early-p1d {P1D falling before P1 stops the run} -body {
    clock_error early_p1d clockgen.spice {lag1 -3n}
} -result {1 {} {error: p1d turns off before p1, not after it}}

test clock-bench-early-p2d {P2D falling before P2 stops the run} -body {
    clock_error early_p2d clockgen.spice {lag2 -3n}
} -result {1 {} {error: p2d turns off before p2, not after it}}

test clock-bench-glitch {an output that crosses a level twice around one edge stops the run} -body {
    clock_error glitch clockgen_glitch.spice
} -result {1 {} {error: p1 crosses 10 % of DVDD more than once around the rise of CLK}}

# A deliberate test bug in a copy of the deck: a transient that ends at
# 10 us.
test clock-bench-short-transient {a transient that ends early stops the run} -body {
    clock_error short_transient clockgen.spice {} {{tran 0.1n $&tstop} {tran 0.1n 10u}}
} -result {1 {} {error: the transient stopped before its end}}

test clock-bench-no-p2d {a stand-in without the P2D port stops the run} -body {
    lrange [clock_run no_p2d clockgen_no_p2d.spice] 0 1
} -result {1 {}}

test clock-bench-open-p2d {a stand-in that leaves P2D undriven stops the run} -body {
    lrange [clock_run open_p2d clockgen_open_p2d.spice] 0 1
} -result {1 {}}

test clock-bench-no-clockgen {a missing clockgen subcircuit stops the run} -body {
    lrange [clock_run no_clockgen {}] 0 1
} -result {1 {}}

test clock-bench-no-file {a stand-in file that is not there stops the run} -body {
    lrange [clock_run no_file clockgen_gone.spice] 0 1
} -result {1 {}}

test clock-bench-garbled {a stand-in with a garbled value stops the run} -body {
    lrange [clock_run garbled clockgen_garbled.spice] 0 1
} -result {1 {}}

# MAKE
test clock-bench-make-fails {make fails and leaves no deck without a clock_load table} -body {
    set build [file join build test clock_bench make]
    file delete -force [file join $::project_dir $build]
    lassign [run_program env -u MAKEFLAGS -u MAKELEVEL \
        ARA_SIZES=[case_file sizes/no_clock_load.tcl] \
        make -C $::project_dir BUILD=$build $build/benches/clock_tb.spice] code output
    list [expr {$code != 0}] [lsearch -all -inline [split $output \n] error:*] \
        [file exists [file join $::project_dir $build benches clock_tb.spice]]
} -result {1 {{error: clock_tb.sch: the sizing table has no clock_load dictionary}} 0}
