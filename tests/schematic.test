source [file join [file dirname [info script]] helpers.tcl]

# Netlist a schematic with xschem as the Makefile does, into
# build/test/schematic/NAME, with the kit variables given (ARA_KIT is
# sky130 unless given) and no others. Returns the exit status, the error
# lines and the netlist ("" if none).
proc schematic_run {name {settings {}} {schematic ""}} {
    if {![dict exists $settings ARA_KIT]} {
        dict set settings ARA_KIT sky130
    }
    set variables {}
    foreach {key value} $settings {
        if {$key in {ARA_TABLES ARA_SIZES}} {
            set value [file join $::tests_dir cases $value]
        }
        lappend variables $key=$value
    }
    schematic_netlist $name $variables $schematic
}

# The same with exactly the environment settings given (KEY=VALUE).
proc schematic_netlist {name variables {schematic ""}} {
    if {$schematic eq ""} {
        set schematic [file join $::project_dir xschem ota.sch]
    }
    set dir [file join $::project_dir build test schematic $name]
    file delete -force $dir
    file mkdir [file join $dir home .xschem]
    lassign [run_program env -u ARA_KIT -u ARA_SIZES -u ARA_TABLES HOME=[file join $dir home] \
        {*}$variables xschem -n -s -q -x -r \
        --rcfile [file join $::project_dir xschem xschemrc] \
        --tcl {set undo_type memory; set top_is_subckt 1} \
        -o $dir -N netlist.spice $schematic] status output
    set errors [lsearch -all -inline [split $output \n] error:*]
    set netlist ""
    if {[file exists [file join $dir netlist.spice]]} {
        set netlist [read_file [file join $dir netlist.spice]]
    }
    list $status [join $errors \n] $netlist
}

# Status and error of a run that should fail, and whether it left a netlist.
proc schematic_error {name settings {schematic ""}} {
    lassign [schematic_run $name $settings $schematic] status errors netlist
    list $status $errors [expr {$netlist ne ""}]
}

proc sizes_error {name} {
    schematic_error $name [list ARA_SIZES sizes/$name.tcl]
}

proc device_line {netlist name} {
    lsearch -inline [lindex [spice_lines $netlist] 1] "$name *"
}

# THE OTA ON SKY130
test schematic-ota {the OTA netlist that make writes equals the hand-written one} -body {
    spice_lines [read_file [file join $::project_dir build sky130 spice ota.spice]]
} -result [spice_lines [read_file [case_file ota.spice]]]

test schematic-default-kit {without ARA_KIT the netlist stops with a message naming it} -body {
    lassign [schematic_netlist default {}] code errors netlist
    list $code $errors [expr {$netlist ne ""}]
} -result {1 {error: ota.sch: ARA_KIT is not set; it must name a kit, such as sky130} 0}

test schematic-empty-kit {an empty ARA_KIT stops the netlist as an unset one does} -body {
    schematic_error empty_kit {ARA_KIT {}}
} -result {1 {error: ota.sch: ARA_KIT is not set; it must name a kit, such as sky130} 0}

test schematic-hierarchy {the OTA placed in a parent schematic is sized as on its own} -body {
    lassign [schematic_run hierarchy {} [case_file schematic/ota_top.sch]] code errors netlist
    set first [string first ".subckt ota " $netlist]
    set last [string first ".ends" $netlist $first]
    list $code $errors [spice_lines [string range $netlist $first $last+4]]
} -result [list 0 {} [spice_lines [read_file [case_file ota.spice]]]]

test schematic-net-brackets {a net named D[1] reaches the netlist as it is} -body {
    lassign [schematic_run brackets {ARA_SIZES sizes/busnet.tcl} [case_file schematic/busnet.sch]] \
        code errors netlist
    list $code $errors [device_line $netlist XM1]
} -result {0 {} {XM1 D[1] G S B sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2}}

# NAMES FROM THE KIT TABLE
# The nokit table of the relabel case is SKY130 with other model names,
# instance prefix and finger parameter.
test schematic-kit-names {model, prefix and finger parameter come from the kit table} -body {
    lassign [schematic_run relabel {ARA_TABLES kits/relabel ARA_KIT nokit}] code errors netlist
    set kinds [lsort -unique [lmap line [lindex [spice_lines $netlist] 1] {
        list [string index $line 0] [lindex $line 5] [lindex [split [lindex $line end] =] 0]
    }]]
    list $code $kinds [device_line $netlist MM1] [device_line $netlist MM9]
} -result {0 {{M test_nfet ng} {M test_pfet ng}} {MM1 F1 INP TAIL VSS test_nfet w=20 l=2 ng=4} {MM9 OUTN VCP F1 VDD test_pfet w=16 l=0.5 ng=2}}

# KIT AND SIZING TABLES THAT DO NOT LOAD
test schematic-nokit {a kit without a table stops the netlist} -body {
    schematic_error nokit {ARA_KIT nokit}
} -result {1 {error: ota.sch: kit 'nokit' has no table: nokit/rules.tcl is missing from kits/} 0}

test schematic-kit-garbled {a kit name that is not a plain word stops the netlist} -body {
    schematic_error kit_garbled {ARA_KIT ../kits/sky130}
} -result {1 {error: ota.sch: kit name '../kits/sky130' is not a plain word} 0}

test schematic-kit-broken {a kit table that is not valid Tcl stops the netlist} -body {
    schematic_error kit_broken {ARA_TABLES kits/broken ARA_KIT nokit}
} -match glob -result {1 {error: ota.sch: kit 'nokit': its table does not load: *} 0}

test schematic-no-sizes {a kit without a sizing table stops the netlist} -body {
    schematic_error no_sizes {ARA_TABLES kits/nosizes ARA_KIT nokit}
} -result {1 {error: ota.sch: kit 'nokit' has no sizing table: nokit/sizes.tcl is missing from nosizes/} 0}

test schematic-sizes-absent {a sizing table given in ARA_SIZES that does not exist stops the netlist} -body {
    sizes_error absent
} -result {1 {error: ota.sch: sizing table absent.tcl is missing} 0}

test schematic-sizes-garbled {a sizing table that is not valid Tcl stops the netlist} -body {
    sizes_error garbled
} -match glob -result {1 {error: ota.sch: kit 'sky130': its sizing table does not load: missing close-brace*} 0}

test schematic-no-dictionary {a sizing table without the ota dictionary stops the netlist} -body {
    sizes_error no_ota
} -result {1 {error: ota.sch: the sizing table has no ota dictionary} 0}

test schematic-dictionary-garbled {an ota dictionary with an odd number of words stops the netlist} -body {
    sizes_error ota_garbled
} -result {1 {error: ota.sch: the ota sizing table is not a dictionary} 0}

# ROLES
test schematic-missing-role {a role missing from the sizing table is named} -body {
    sizes_error no_input
} -result {1 {error: ota.sch: device M1: the ota sizing table has no role input} 0}

test schematic-role-type {a PMOS role of type n is refused on the PMOS symbol} -body {
    sizes_error psource_n
} -result {1 {error: ota.sch: ota role psource is type n, device M3 is type p} 0}

test schematic-role-garbled {a role entry with an odd number of words is refused} -body {
    sizes_error role_garbled
} -result {1 {error: ota.sch: ota role input: 'type n w 5 l' is not a list of parameters} 0}

test schematic-role-unknown {a role entry with an unknown parameter is refused} -body {
    sizes_error unknown
} -result {1 {error: ota.sch: ota role input: unknown parameter m (known: type, w, l, fingers)} 0}

test schematic-role-no-length {a role entry without l is refused} -body {
    sizes_error l_missing
} -result {1 {error: ota.sch: ota role input: parameter l is missing} 0}

# SIZES AND THEIR LIMITS
test schematic-width-garbled {a width that is not a number is refused} -body {
    sizes_error w_garbled
} -result {1 {error: ota.sch: ota role input: parameter w = 5u is not a length in um} 0}

test schematic-width-off-grid {a width between grid steps is refused} -body {
    sizes_error w_off_grid
} -result {1 {error: ota.sch: ota role input: parameter w = 5.002 um is not on the 0.005 um grid} 0}

test schematic-width-below {an NMOS width one grid step below the kit minimum is refused} -body {
    sizes_error w_below
} -result {1 {error: ota.sch: ota role input: parameter w = 0.415 um is below the kit minimum 0.42 um} 0}

test schematic-length-below {a PMOS length one grid step below the kit minimum is refused} -body {
    sizes_error l_below
} -result {1 {error: ota.sch: ota role pcasc: parameter l = 0.145 um is below the kit minimum 0.15 um} 0}

test schematic-limits {the kit minimum width and length and one finger are taken} -body {
    lassign [schematic_run limits {ARA_SIZES sizes/limits.tcl}] code errors netlist
    list $code $errors [device_line $netlist XM1] [device_line $netlist XM9] \
        [device_line $netlist XDA1] [device_line $netlist XDP1]
} -result {0 {} {XM1 F1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1} {XM9 OUTN VCP F1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1} {XDA1 TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1} {XDP1 OUTN VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1}}

test schematic-fingers-zero {zero fingers are refused} -body {
    sizes_error fingers_zero
} -result {1 {error: ota.sch: ota role input: parameter fingers = 0 must be a whole number of at least 1} 0}

test schematic-fingers-garbled {a finger count that is not whole is refused} -body {
    sizes_error fingers_garbled
} -result {1 {error: ota.sch: ota role input: parameter fingers = 2.5 must be a whole number of at least 1} 0}

# DUMMIES
test schematic-dummies-two {two dummies a row end, which the schematic does not draw, are refused} -body {
    sizes_error dummies_two
} -result {1 {error: ota.sch: ota: dummies = 2, but the schematic draws one dummy at each row end} 0}

test schematic-dummies-missing {a sizing table without dummies is refused} -body {
    sizes_error no_dummies
} -result {1 {error: ota.sch: ota: parameter dummies is missing} 0}

# INSTANCES
test schematic-instance-no-role {an instance without a role is refused} -body {
    schematic_error no_role {} [case_file schematic/norole.sch]
} -result {1 {error: norole.sch: device M1 has no role} 0}

test schematic-instance-two-roles {an instance whose role is two words is refused} -body {
    schematic_error two_roles {} [case_file schematic/tworoles.sch]
} -result {1 {error: tworoles.sch: device M1: role 'input tail' is not one word} 0}

test schematic-instance-dummy-garbled {a dummy flag other than true or false is refused} -body {
    schematic_error dummy_garbled {} [case_file schematic/baddummy.sch]
} -result {1 {error: baddummy.sch: device D1: dummy = 'yes' must be true or false} 0}

test schematic-no-cell-dictionary {a schematic with no dictionary of its name is refused} -body {
    schematic_error single {} [case_file schematic/single.sch]
} -result {1 {error: single.sch: the sizing table has no single dictionary} 0}

# TESTBENCH DEVICES AND TABLE VALUES
test schematic-table-attribute {a device with table=ota is sized from the ota dictionary in any schematic} -body {
    lassign [schematic_run tabled {} [case_file schematic/tabled.sch]] code errors netlist
    list $code $errors [device_line $netlist XM1] [device_line $netlist XM2] \
        [lsearch -inline [split $netlist \n] .param*]
} -result {0 {} {XM1 D G S B sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2} {XM2 D G S B sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2} {.param itail=0.8e-6}}

test schematic-table-missing {a table attribute naming no dictionary is refused} -body {
    schematic_error table_missing {} [case_file schematic/tablemissing.sch]
} -result {1 {error: tablemissing.sch: the sizing table has no nosuch dictionary} 0}

test schematic-value-missing {a table value that the dictionary lacks is refused} -body {
    schematic_error value_missing {ARA_SIZES sizes/no_itail.tcl} [case_file schematic/tabled.sch]
} -result {1 {error: tabled.sch: the ota sizing table has no itail} 0}

test schematic-value-garbled {a table value that is not a number is refused} -body {
    schematic_error value_garbled {ARA_SIZES sizes/itail_garbled.tcl} [case_file schematic/tabled.sch]
} -result {1 {error: tabled.sch: ota itail = 0.9uA is not a number} 0}

test schematic-value-path {more keys reach a number inside an entry} -body {
    lassign [schematic_run value_path {} [case_file schematic/tabled_path.sch]] code errors netlist
    list $code $errors [lsearch -inline [split $netlist \n] .param*]
} -result {0 {} {.param fingers=2 stack=4}}

test schematic-value-path-missing {a path that the dictionary lacks is refused} -body {
    schematic_error value_path_missing {} [case_file schematic/tabled_path_missing.sch]
} -result {1 {error: tabled_path_missing.sch: the bias sizing table has no stacks nosuch} 0}

test schematic-value-path-type {a path that ends on a word is refused} -body {
    schematic_error value_path_type {} [case_file schematic/tabled_path_type.sch]
} -result {1 {error: tabled_path_type.sch: ota tail type = n is not a number} 0}

# FINGERS APART
test schematic-apart {apart gives each finger a device of its own in parallel} -body {
    lassign [schematic_run apart {} [case_file schematic/apart.sch]] code errors netlist
    list $code $errors [device_line $netlist XM1] [device_line $netlist XM2]
} -result {0 {} {XM1 D G S B sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=2} {XM2 D G S B sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 m=2}}

test schematic-apart-garbled {an apart that is neither true nor false is refused} -body {
    schematic_error apart_garbled {} [case_file schematic/apart_garbled.sch]
} -result {1 {error: apart_garbled.sch: device M1: apart = 'yes' must be true or false} 0}

test schematic-apart-dummy {apart on a dummy is refused} -body {
    schematic_error apart_dummy {} [case_file schematic/apart_dummy.sch]
} -result {1 {error: apart_dummy.sch: device M1: apart cannot go with dummy or count} 0}

# COUNTED DEVICES
test schematic-count {a count attribute places that many devices in parallel} -body {
    lassign [schematic_run counted {} [case_file schematic/counted.sch]] code errors netlist
    list $code $errors [device_line $netlist XM1] [device_line $netlist XM2]
} -result {0 {} {XM1 D G S B sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=14} {XM2 D G S B sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=4}}

test schematic-count-one-word {a count that names no entry is refused} -body {
    schematic_error count_one_word {} [case_file schematic/count_one_word.sch]
} -result {1 {error: count_one_word.sch: device M1: count 'clock_load' is not a dictionary and an entry} 0}

test schematic-count-missing {a count whose entry the dictionary lacks is refused} -body {
    schematic_error count_missing {ARA_SIZES sizes/no_clock_load.tcl} [case_file schematic/counted.sch]
} -result {1 {error: counted.sch: the sizing table has no clock_load dictionary} 0}

test schematic-count-fraction {a count that is not whole is refused} -body {
    schematic_error count_fraction {ARA_SIZES sizes/count_fraction.tcl} [case_file schematic/counted.sch]
} -result {1 {error: counted.sch: device M1: clock_load p1_switch_n = 2.5 must be a whole number of at least 1} 0}

test schematic-count-zero {a count of zero is refused} -body {
    schematic_error count_zero {ARA_SIZES sizes/count_zero.tcl} [case_file schematic/counted.sch]
} -result {1 {error: counted.sch: device M1: clock_load p1_switch_n = 0 must be a whole number of at least 1} 0}

# The quant bench takes the quantizer's own two switches off the 14 on P1.
test schematic-count-less {a count with less places the entry less that number} -body {
    lassign [schematic_run counted_less {} [case_file schematic/counted_less.sch]] code errors netlist
    list $code $errors [device_line $netlist XM1]
} -result {0 {} {XM1 D G S B sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=12}}

test schematic-count-less-all {a count with less that leaves no device is refused} -body {
    schematic_error count_less_all {} [case_file schematic/count_less_all.sch]
} -result {1 {error: count_less_all.sch: device M1: clock_load p1d_switch_n less 4 leaves 0, and at least 1 device is needed} 0}

test schematic-count-less-garbled {a count with less and no whole number is refused} -body {
    schematic_error count_less_garbled {} [case_file schematic/count_less_garbled.sch]
} -result {1 {error: count_less_garbled.sch: device M1: count 'clock_load p1_switch_n less two' takes away 'two', which is not a whole number} 0}

# MAKE
# The rule is run on a build folder of the test's own, so the built netlist
# stays as it is.
test schematic-make-fails {make fails and leaves no netlist when a device cannot be sized} -body {
    set build [file join build test schematic make]
    file delete -force [file join $::project_dir $build]
    lassign [run_program env -u MAKEFLAGS -u MAKELEVEL \
        ARA_SIZES=[case_file sizes/no_input.tcl] \
        make -C $::project_dir BUILD=$build $build/spice/ota.spice] code output
    list [expr {$code != 0}] [lsearch -all -inline [split $output \n] error:*] \
        [file exists [file join $::project_dir $build spice ota.spice]]
} -result {1 {{error: ota.sch: device M1: the ota sizing table has no role input}} 0}

test schematic-make-question {make fails and removes a netlist in which xschem wrote a "?"} -body {
    set build [file join build test schematic make_question]
    file delete -force [file join $::project_dir $build]
    lassign [run_program env -u MAKEFLAGS -u MAKELEVEL make -C $::project_dir BUILD=$build \
        "XSCHEM_CELL=tclsh [case_file schematic/question_xschem.tcl]" $build/spice/ota.spice] code output
    list [expr {$code != 0}] [lsearch -all -inline [split $output \n] error:*] \
        [file exists [file join $::project_dir $build spice ota.spice]]
} -result {1 {{error: xschem/ota.sch: xschem could not evaluate the device lines above}} 0}

# THE QUANTIZER
proc quantizer_error {name settings {cell quantizer}} {
    schematic_error $name $settings [file join $::project_dir xschem $cell.sch]
}

test schematic-quantizer {the quantizer netlist that make writes equals the hand-written one} -body {
    spice_lines [read_file [file join $::project_dir build sky130 spice quantizer.spice]]
} -result [spice_lines [read_file [case_file quantizer.spice]]]

test schematic-quantizer-split {the netlist of approach A equals the hand-written one} -body {
    spice_lines [read_file [file join $::project_dir build sky130 spice quantizer_split.spice]]
} -result [spice_lines [read_file [case_file quantizer_split.spice]]]

test schematic-quantizer-study {the study's copy of approach A is the same subcircuit under the cell's name} -body {
    spice_lines [read_file [file join $::project_dir build sky130 spice split quantizer.spice]]
} -result [spice_lines [string map {".subckt quantizer_split " ".subckt quantizer "} \
    [read_file [case_file quantizer_split.spice]]]]

test schematic-quantizer-missing-role {a role missing from the quantizer dictionary is named} -body {
    quantizer_error quantizer_no_input {ARA_SIZES sizes/no_quantizer_input.tcl}
} -result {1 {error: quantizer.sch: device M1: the quantizer sizing table has no role input} 0}

test schematic-quantizer-split-missing-role {a role missing from the quantizer_split dictionary is named} -body {
    quantizer_error split_no_reset {ARA_SIZES sizes/no_reset_n.tcl} quantizer_split
} -result {1 {error: quantizer_split.sch: device RN: the quantizer_split sizing table has no role reset_n} 0}

# THE CLOCK GENERATOR
test schematic-clockgen {the clock generator netlist that make writes equals the hand-written one} -body {
    spice_lines [read_file [file join $::project_dir build sky130 spice clockgen.spice]]
} -result [spice_lines [read_file [case_file clockgen.spice]]]

test schematic-clockgen-missing-role {a role missing from the clockgen dictionary is named} -body {
    schematic_error clockgen_no_delay_p {ARA_SIZES sizes/no_clockgen_delay_p.tcl} \
        [file join $::project_dir xschem clockgen.sch]
} -result {1 {error: clockgen.sch: device DL1AP: the clockgen sizing table has no role delay_p} 0}

# THE BIAS CELL
test schematic-bias {the bias netlist that make writes equals the hand-written one} -body {
    spice_lines [read_file [file join $::project_dir build sky130 spice bias.spice]]
} -result [spice_lines [read_file [case_file bias.spice]]]

test schematic-bias-missing-role {a role missing from the bias dictionary is named} -body {
    schematic_error bias_no_vcp_unit {ARA_SIZES sizes/no_bias_vcp_unit.tcl} \
        [file join $::project_dir xschem bias.sch]
} -result {1 {error: bias.sch: device MDC4: the bias sizing table has no role vcp_unit} 0}

# MIM UNITS
test schematic-mim-kit-names {the MIM model and the prefix come from the kit table} -body {
    lassign [schematic_run quantizer_relabel {ARA_TABLES kits/relabel ARA_KIT nokit} \
        [file join $::project_dir xschem quantizer.sch]] code errors netlist
    list $code $errors [device_line $netlist MC1] [device_line $netlist MC2]
} -result {0 {} {MC1 G1 A1 test_mim w=8 l=8} {MC2 G2 A2 test_mim w=8 l=8}}

test schematic-mim-missing {a MIM role missing from the dictionary is named} -body {
    quantizer_error no_cap_unit {ARA_SIZES sizes/no_cap_unit.tcl}
} -result {1 {error: quantizer.sch: device C1: the quantizer sizing table has no role cap_unit} 0}

test schematic-mim-least {a unit as wide as the kit's narrowest MIM is taken} -body {
    lassign [schematic_run cap_unit_least {ARA_SIZES sizes/cap_unit_least.tcl} \
        [file join $::project_dir xschem quantizer.sch]] code errors netlist
    list $code $errors [device_line $netlist XC1]
} -result {0 {} {XC1 G1 A1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1}}

test schematic-mim-below {a unit one grid step narrower than the kit's MIM width is refused} -body {
    quantizer_error cap_unit_below {ARA_SIZES sizes/cap_unit_below.tcl}
} -result {1 {error: quantizer.sch: quantizer: parameter cap_unit = 0.995 um is below the kit's MIM width 1.0 um} 0}

test schematic-mim-off-grid {a unit between grid steps is refused} -body {
    quantizer_error cap_unit_off_grid {ARA_SIZES sizes/cap_unit_off_grid.tcl}
} -result {1 {error: quantizer.sch: quantizer: parameter cap_unit = 8.002 um is not on the 0.005 um grid} 0}

test schematic-mim-garbled {a unit that is not a number is refused} -body {
    quantizer_error cap_unit_garbled {ARA_SIZES sizes/cap_unit_garbled.tcl}
} -result {1 {error: quantizer.sch: quantizer: parameter cap_unit = 8u is not a length in um} 0}

test schematic-quantizer-make-fails {make fails and leaves no netlist when a quantizer role is missing} -body {
    set build [file join build test schematic make_quantizer]
    file delete -force [file join $::project_dir $build]
    lassign [run_program env -u MAKEFLAGS -u MAKELEVEL \
        ARA_SIZES=[case_file sizes/no_cap_unit.tcl] \
        make -C $::project_dir BUILD=$build $build/spice/quantizer.spice] code output
    list [expr {$code != 0}] [lsearch -all -inline [split $output \n] error:*] \
        [file exists [file join $::project_dir $build spice quantizer.spice]]
} -result {1 {{error: quantizer.sch: device C1: the quantizer sizing table has no role cap_unit}} 0}
