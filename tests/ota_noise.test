source [file join [file dirname [info script]] helpers.tcl]
source [file join $::project_dir benches ota_noise.tcl]

# Report of a hand-written ngspice output from tests/cases/ota_noise, with
# the devices of the hand-written extraction in tests/cases/ota_gmro.
proc noise_report {name} {
    lassign [noise::sources [read_file [case_file ota_noise/$name]]] sources total
    noise::report [noise::groups $sources $total] \
        [noise::by_gate $sources [rerun::devices [case_file ota_gmro/cells.spice]]]
}

# HAND-WRITTEN SOURCES
# x4 (gate INP) has 3 uV of flicker and 2 uV of thermal noise, x2 (gate
# CMC) 2 uV and 1 uV, and the bias device xmbn 1 uV of thermal noise, so
# the OTA has sqrt(5) uV thermal and sqrt(13) uV flicker noise, and the
# total is sqrt(19) uV.
test noise-hand {flicker and thermal noise of the OTA and of the bias, and by gate} -body {
    noise_report noise2.txt
} -result {OTA thermal      2.236 uV rms
OTA flicker      3.606 uV rms
bias thermal     1.000 uV rms
bias flicker     0.000 uV rms
total            4.359 uV rms
gate inp   flicker    3.000 uV rms, thermal    2.000 uV rms
gate cmc   flicker    2.000 uV rms, thermal    1.000 uV rms}

test noise-total-inside {a total 0.09 % above the sum of the sources is taken} -body {
    lindex [split [noise_report total_inside.txt] \n] 4
} -result {total            4.363 uV rms}

test noise-total-past {a total 0.11 % above the sum of the sources stops the script} -body {
    message_of {noise_report total_past.txt}
} -result {the sources add up to 4.3589e-06 V, not to inoise_total = 4.36369e-06 V}

test noise-source-missing {a source left out of the output makes the sum fall short} -body {
    message_of {noise_report no_source.txt}
} -result {the sources add up to 4.24264e-06 V, not to inoise_total = 4.3589e-06 V}

test noise-device-total-missing {sources whose device has no total are not taken, and the sum falls short} -body {
    message_of {noise_report no_device_total.txt}
} -result {the sources add up to 2.44949e-06 V, not to inoise_total = 4.3589e-06 V}

test noise-garbled {a value that is not a number stops the script} -body {
    message_of {noise_report garbled.txt}
} -result {unparsed line: inoise_total.m.xdut.x4.msky130_fd_pr__nfet_01v8.id = 2.000000e-06x}

test noise-no-total {an output without inoise_total stops the script} -body {
    message_of {noise_report no_total.txt}
} -result {ngspice printed no inoise_total}

test noise-unknown-device {a source of an OTA device that the netlist does not hold stops the script} -body {
    lassign [noise::sources [read_file [case_file ota_noise/noise2.txt]]] sources
    message_of {noise::by_gate $sources [rerun::devices [case_file ota_noise/one_device.spice]]}
} -result {noise source of m.xdut.x4.msky130_fd_pr__nfet_01v8, which the netlist does not hold}

# RUNS
# Level-1 channel noise is 8kT gm/3. Referred to the input of both halves
# it is 2 (8kT/3) (1 + gm3/gm1 + gm5/gm1) / gm1 with gm1 = 30.74 uS,
# gm3 = 7.163 uS and gm5 = 6.193 uS at this operating point, which is
# 1.031e-15 V^2/Hz at 27 C, or 1.015 uV rms from 1 Hz to 1 kHz. The
# cascodes add less than 0.01 uV.
test noise-level1 {on level-1 stand-ins the OTA's thermal noise is the hand value} -body {
    set dir [level1_run_folder ota_noise level1 [case_file ota_noise/level1_ota.spice]]
    lassign [run_program tclsh [file join $::project_dir benches ota_noise.tcl] $dir \
        [file join $dir work]] code output
    regexp -line {^OTA thermal\s+(\S+) uV rms$} $output -> thermal
    regexp -line {^OTA flicker\s+(\S+) uV rms$} $output -> flicker
    list $code [format %.2f $thermal] [expr {$flicker > 0}]
} -result {0 1.02 1}

test noise-no-run {a run folder that is not there stops the script} -body {
    lassign [run_program tclsh [file join $::project_dir benches ota_noise.tcl] \
        [file join $::project_dir build test ota_noise none]] code output
    list $code $output
} -match glob -result {1 {error: netlist */none/cells.spice cannot be read}}
