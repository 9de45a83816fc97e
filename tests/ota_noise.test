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
# The stand-in bias of the deck follows the sizing table, so the copy gets
# the currents and diode sizes at which the hand value was worked out.
proc pin_bias {path params diodes} {
    set text [read_file $path]
    dict for {key value} $params {
        if {![regsub "(\\.param \[^\n\]*\\m$key)=\\S+" $text "\\1=$value" text]} {
            error "the deck sets no $key"
        }
    }
    dict for {name size} $diodes {
        lassign $size w l
        if {![regsub -line "^($name \[^=\]*) w=\\S+ l=\\S+" $text "\\1 w=$w l=$l" text]} {
            error "the deck has no diode $name"
        }
    }
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# Level-1 channel noise is 8kT gm/3. Referred to the input of both halves
# it is 2 (8kT/3) (1 + gm3/gm1 + gm5/gm1) / gm1 with gm1 = 30.74 uS,
# gm3 = 7.163 uS and gm5 = 6.193 uS at this operating point, which is
# 1.031e-15 V^2/Hz at 27 C, or 1.015 uV rms from 1 Hz to 1 kHz. The
# cascodes add less than 0.01 uV.
test noise-level1 {on level-1 stand-ins the OTA's thermal noise is the hand value} -body {
    set dir [level1_run_folder ota_noise level1 [case_file ota_noise/level1_ota.spice]]
    pin_bias [file join $dir run.sp] {itail 0.9e-6 isource 0.65e-6 vmargin_n 0.2 vmargin_p 0.2} \
        {XMBN {4 2} XMBP {4 4} XMCN {2 0.5} XMCP {4 0.5}}
    lassign [run_program tclsh [file join $::project_dir benches ota_noise.tcl] $dir \
        [file join $dir work]] code output
    regexp -line {^OTA thermal\s+(\S+) uV rms$} $output -> thermal
    regexp -line {^OTA flicker\s+(\S+) uV rms$} $output -> flicker
    list $code [format %.2f $thermal] [expr {$flicker > 0}]
} -result {0 1.02 1}

# KIT DEVICES
# The sky130 library line of the tt corner, as the runs below load it.
proc kit_library {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt"
}

# ngspice's HSPICE compatibility, which the kit's models need, set in a
# .spiceinit of the folder's own.
proc kit_spiceinit {dir} {
    set out [open [file join $dir .spiceinit] w]
    puts $out "set ngbehavior=hsa"
    close $out
}

# Run a deck from tests/cases/ota_noise with the kit's library line after
# its title. Returns the exit status and each "name = value" line printed.
proc kit_deck {name} {
    set dir [file join $::project_dir build test ota_noise $name]
    file delete -force $dir
    file mkdir $dir
    set lines [split [read_file [case_file ota_noise/$name.spice]] \n]
    set out [open [file join $dir run.sp] w]
    puts $out [lindex $lines 0]
    puts $out [kit_library]
    puts $out [join [lrange $lines 1 end] \n]
    close $out
    kit_spiceinit $dir

    set here [pwd]
    cd $dir
    lassign [run_program env SPICE_USERINIT_DIR=$dir ngspice -b run.sp] status log
    cd $here
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> key value]} {
            dict set values $key $value
        }
    }
    list $status $values
}

# A run folder as signoff leaves it, with the kit's models, the built ota
# deck and a stand-in OTA as cells.spice.
proc kit_run_folder {name cells} {
    set dir [file join $::project_dir build test ota_noise $name]
    file delete -force $dir
    file mkdir $dir
    set lines [split [read_file [file join $::project_dir build sky130 benches ota_tb.spice]] \n]
    set out [open [file join $dir run.sp] w]
    puts $out [lindex $lines 0]
    puts $out [kit_library]
    puts $out ".temp 27"
    puts $out ".param vdd=1.8"
    puts $out ".include cells.spice"
    puts $out [join [deck_body $lines] \n]
    close $out
    file copy $cells [file join $dir cells.spice]
    return $dir
}

# The nfet of flicker_nfet.spice (W = 6 um, L = 3 um, nf = 1, Vgs = 0.8 V,
# Vds = 20 mV, 27 C) takes bin nshort_model.11 (L 2 to 4 um, W 5 to 7 um)
# of subcircuit sky130_fd_pr__nfet_01v8 in
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice, which
# ngspice runs as BSIM4v5 (version = 4.5). Every bin has fnoimod = 1,
# noia = 2.5e42, noib = noic = 0, em = 4.1e7, ef = 0.84, lintnoi = -1e-7
# and kf = 0. At tt, sw_polycd = sw_activecd = 0 (parameters_fet_tt.spice).
# Binned values are taken at Leff and Weff (binunit = 2).
#
# Card values:
#   Leff = L - 2 lint = 2.9761 um, Weff = W - 2 wint = 5.9563 um,
#   Lnoi = Leff - 2 lintnoi = 3.1761 um
#   Cox = 3.9 eps0 / toxe = 8.3248e-3 F/m2 (toxe = 4.148 nm)
#   phi = 0.81884 V and Cdep0 = 1.3126e-3 F/m2 at tnom = 30 C (ndep = 1.7e17)
#   N* = (kT/q) (Cox + Cdep0) / q = 1.5558e15 /m2
#   litl = sqrt(3 xj toxe) = 43.20 nm (xj = 0.15 um)
# Operating point printed by the run:
#   Id = 2.5086 uA, Vth = 0.54042 V, Vgs = 0.79997 V, Vds = 19.946 mV,
#   vdsat = 0.22803 V, gm = 11.09 uS, gmbs = 2.86 uS, gds = 119.9 uS
# Model quantities from both:
#   n = 1 + nfactor Cdep0 / Cox = 1.4266 and Vgsteff = 0.25262 V
#   (voff + voffl / Leff = -0.09972 V, minv = 0)
#   Abulk = 1.2826 (k1, k2, a0, ags, lpeb)
#   ueff = u0 (T / tnom)^ute / (1 + ua E + ub E^2) = 3.4363e-2 m2/Vs with
#   E = (Vgsteff + 2 Vth) / toxe = 3.2147e8 V/m, ua and ub taken to T by
#   ua1 and ub1
#   Esat = 2 vsat(T) / ueff = 4.7321e6 V/m with vsat(T) = vsat - at (T /
#   tnom - 1) = 81305 m/s, with which the model's Vdsat
#   (a2 = 0.4239, Rds = 11.04 Ohm) is 0.22804 V, as printed
#   Vdseff = 19.036 mV (delta = 0.01)
#   N0 = Cox Vgsteff / q = 1.3126e16 /m2 and
#   Nl = N0 (1 - Abulk Vdseff / (Vgsteff + 2 kT/q)) = 1.2073e16 /m2
#   dLclm = litl ln(((Vds - Vdseff) / litl + em) / Esat) = 93.31 nm
# Density at f = 10 Hz:
#   Ssi = q^2 kT Id ueff noia ln((N0 + N*) / (Nl + N*)) / (1e10 f^ef Abulk Cox Lnoi^2)
#       + kT Id^2 noia dLclm / (1e10 f^ef Lnoi^2 Weff (Nl + N*)^2)
#       = 2.2895e-22 + 0.0788e-22 = 2.3683e-22 A^2/Hz
#   Swi = kT noia Id^2 / (1e10 f^ef Weff Leff N*^2) = 2.1962e-20 A^2/Hz
#   S = Ssi Swi / (Ssi + Swi) = 2.3430e-22 A^2/Hz
# The drain and source resistances (rsh nrd = 10.69 Ohm each) return
# 1 / (1 + (gm + gmbs) rs + gds (rd + rs))^2 = 0.9946 of it to the drain,
# so the hand value is 2.330e-22 A^2/Hz. A density off by a factor of 2,
# or read in A/sqrt(Hz) for A^2/Hz, fails the 5 % tolerance.
test noise-flicker-hand {the flicker density of one nfet at 10 Hz is the hand value from its model card} -body {
    lassign [kit_deck flicker_nfet] status values
    set device @m.xm1.msky130_fd_pr__nfet_01v8
    set point {}
    foreach {key format scale} {id %.4f 1e6 vth %.5f 1 vgs %.5f 1 vds %.3f 1e3 vdsat %.5f 1} {
        lappend point $key [format $format [expr {[dict get $values $device\[$key\]] * $scale}]]
    }
    set density [expr {[dict get $values onoise.m.xm1.msky130_fd_pr__nfet_01v8.1overf] ** 2}]
    list $status $point [expr {abs($density / 2.330e-22 - 1) < 0.05
        ? "within 5 %" : [format "%.4g A^2/Hz" $density]}]
} -result {0 {id 2.5086 vth 0.54042 vgs 0.79997 vds 19.946 vdsat 0.22803} {within 5 %}}

# The stand-in of flicker_ota.spice adds 10 kOhm times that nfet's drain
# current to its input, so the script's OTA flicker noise from 1 Hz to
# 1 kHz is 10 kOhm sqrt(S(10 Hz) 10^ef (1000^(1 - ef) - 1) / (1 - ef))
# = 10 kOhm sqrt(2.330e-22 x 6.9183 x 12.6247) = 1.4266 uV rms.
test noise-flicker-integral {the OTA flicker noise of a stand-in holding that nfet is its hand density integrated} -body {
    set dir [kit_run_folder flicker [case_file ota_noise/flicker_ota.spice]]
    lassign [run_program tclsh [file join $::project_dir benches ota_noise.tcl] $dir \
        [file join $dir work]] code output
    if {![regexp -line {^OTA flicker\s+(\S+) uV rms$} $output -> flicker]} {
        error "no OTA flicker line in: $output"
    }
    list $code [expr {abs($flicker / 1.4266 - 1) < 0.05 ? "within 5 %" : "$flicker uV rms"}]
} -result {0 {within 5 %}}

test noise-no-run {a run folder that is not there stops the script} -body {
    lassign [run_program tclsh [file join $::project_dir benches ota_noise.tcl] \
        [file join $::project_dir build test ota_noise none]] code output
    list $code $output
} -match glob -result {1 {error: netlist */none/cells.spice cannot be read}}
