source [file join [file dirname [info script]] helpers.tcl]

proc capsum {kit name} {
    run_program tclsh [file join $::project_dir benches capsum.tcl] $kit \
        [case_file [file join capsum $name]]
}

test capsum-hand {the small array sums to the hand-computed groups and ratios} -body {
    capsum sky130 small.spice
} -result {0 {group A: 134.300 fF to TOP
group B: 267.300 fF to TOP
group C: 265.800 fF to TOP
ratio B/A = 1.990320
ratio C/A = 1.979151}}

test capsum-no-group {a group with nothing to the common plate gives no ratio} -body {
    capsum sky130 no_group.spice
} -result {1 {error: group B has no capacitance to TOP}}

test capsum-garbled {a value that is not a SPICE number} -body {
    capsum sky130 garbled.spice
} -result {1 {error: capacitance of Cw0 '1.5q' is not a number}}

test capsum-other-device {a device other than the kit MIM} -body {
    capsum sky130 other_device.spice
} -match glob -result {1 {error: device is not a sky130_fd_pr__cap_mim_m3_1: X2 *}}

test capsum-cut {a netlist cut off inside its subcircuit} -body {
    capsum sky130 cut.spice
} -match glob -result {1 {error: netlist * has no complete subcircuit}}

test capsum-no-file {a netlist that is not there} -body {
    capsum sky130 gone.spice
} -match glob -result {1 {error: netlist * cannot be read}}

test capsum-nokit {a kit without a table} -body {
    capsum nokit small.spice
} -result {1 {error: kit 'nokit' has no table: nokit/rules.tcl is missing from kits/}}
