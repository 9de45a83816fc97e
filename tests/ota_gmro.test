source [file join [file dirname [info script]] helpers.tcl]
source [file join $::project_dir benches ota_gmro.tcl]

# DEVICES BY THEIR NETS
test gmro-roles {each role is found by gate and channel nets, fingers summed, in either order} -body {
    gmro::roles [rerun::devices [case_file ota_gmro/cells.spice]]
} -result {INP {input {x4 x5} source x8 pcasc x10 ncasc x12 sink {x2 x3}} INN {input {x6 x7} source x9 pcasc x11 ncasc x13 sink {x0 x1}}}

test gmro-role-missing {a role with no device stops the script} -body {
    message_of {gmro::roles [rerun::devices [case_file ota_gmro/no_pcasc.spice]]}
} -result {side INN: no pcasc device with gate VCP between f2 and OUTP}

test gmro-no-netlist {a netlist that is not there stops the script} -body {
    message_of {rerun::devices [case_file ota_gmro/gone.spice]}
} -match glob -result {netlist */gone.spice cannot be read}

# GAIN FROM THE OPERATING POINT
# By hand: the folding node has 2 nS, so up = 1/5n + (1 + 5u/5n)/2n =
# 500.7 GOhm and down = 1/4n + (1 + 4u/4n)/2n = 500.75 GOhm, in parallel
# 250.3625 GOhm. The cascode takes 5.005u/5.007u of the input current, so
# the gain is 10u 0.99960 250.3625G = 2502625.
test gmro-hand {the gain of hand-set conductances} -body {
    gmro::report X [gmro::gain {
        input {gm 10e-6 gmbs 0 gds 1e-9} source {gm 5e-6 gmbs 0 gds 1e-9}
        pcasc {gm 4e-6 gmbs 1e-6 gds 5e-9} ncasc {gm 4e-6 gmbs 0 gds 4e-9}
        sink {gm 3e-6 gmbs 0 gds 2e-9}
    }]
} -result {side X: gm 10.000 uS, share 0.9996, up 500700.0 MOhm, down 500750.0 MOhm, out 250362.5 MOhm, gain 2502625 (127.97 dB)}

test gmro-missing-value {a role without its gds stops the script} -body {
    message_of {gmro::gain {
        input {gm 10e-6 gmbs 0 gds 1e-9} source {gm 5e-6 gmbs 0 gds 1e-9}
        pcasc {gm 4e-6 gmbs 1e-6 gds 5e-9} ncasc {gm 4e-6 gmbs 0 gds 4e-9}
        sink {gm 3e-6 gmbs 0}
    }}
} -result {no gds for the sink device}

test gmro-printed-garbled {a printed value that is not a number stops the script} -body {
    message_of {rerun::printed "@m.x1\[gm\] = 1.2e-6x" "@m.x1\[gm\]"}
} -result {@m.x1[gm] = 1.2e-6x is not a number}

test gmro-printed-missing {a value that ngspice did not print stops the script} -body {
    message_of {rerun::printed "@m.x1\[gm\] = 1.2e-6" "@m.x1\[gds\]"}
} -result {ngspice printed no @m.x1[gds]}

# RUNS
test gmro-level1 {on level-1 stand-ins the gain equals the bench's AC gain within 0.01 dB} -body {
    set dir [level1_run_folder ota_gmro level1]
    lassign [run_program ngspice -b [file join $dir run.sp]] status log
    regexp -line {^dc_gain_db = (\S+)$} $log -> bench
    lassign [run_program tclsh [file join $::project_dir benches ota_gmro.tcl] $dir \
        [file join $dir work]] code output
    regexp -line {^gain = (\S+) dB$} $output -> gain
    list $status $code [expr {abs($gain - $bench) < 0.01}] [expr {$bench > 100}]
} -result {0 0 1 1}

test gmro-no-run {a run folder that is not there stops the script} -body {
    lassign [run_program tclsh [file join $::project_dir benches ota_gmro.tcl] \
        [file join $::project_dir build test ota_gmro none]] code output
    list $code $output
} -match glob -result {1 {error: netlist */none/cells.spice cannot be read}}

test gmro-no-deck {a run folder without run.sp stops the script} -body {
    set dir [level1_run_folder ota_gmro no_deck]
    file delete [file join $dir run.sp]
    message_of {gmro::run $dir [file join $dir work]}
} -match glob -result {run folder */no_deck has no run.sp}

test gmro-no-control {a run.sp without its control block stops the script} -body {
    set dir [level1_run_folder ota_gmro no_control]
    set text [read_file [file join $dir run.sp]]
    regsub {\.control.*\.endc} $text {} text
    set out [open [file join $dir run.sp] w]
    puts $out $text
    close $out
    message_of {gmro::run $dir [file join $dir work]}
} -match glob -result {*/run.sp has no single control block}

test gmro-ngspice-fails {an OTA that ngspice cannot find stops the script} -body {
    set dir [level1_run_folder ota_gmro renamed]
    file copy -force [case_file ota_gmro/renamed.spice] [file join $dir cells.spice]
    message_of {gmro::run $dir [file join $dir work]}
} -match glob -result {ngspice failed, see */work/run.log}
