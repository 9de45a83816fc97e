source [file join [file dirname [info script]] helpers.tcl]

test kit-nokit {a kit without a table stops with a message} -body {
    message_of {ara::kit_load nokit}
} -result {kit 'nokit' has no table: nokit/rules.tcl is missing from kits/}

test kit-nokit-makefile {the Makefile's kit lookup fails for nokit} -body {
    list [catch {exec tclsh [file join $::project_dir lib kitinfo.tcl] nokit magicrc} message] \
         [string match "*kit 'nokit' has no table*" $message]
} -result {1 1}

test kit-partial-table {a table that leaves out a rule is refused} -body {
    message_of {ara::kit_load partial [file join $::tests_dir cases kits]}
} -result {kit 'partial': its table sets no rule(m1,space)}

test kit-broken-table {a table that is not valid Tcl is refused} -body {
    message_of {ara::kit_load broken [file join $::tests_dir cases kits]}
} -match glob -result {kit 'broken': its table does not load: *}

test kit-grid-steps {lengths turn into whole grid steps} -setup sky130 -body {
    list [ara::grid 0.42] [ara::grid 2] [ara::um 84]
} -result {84 400 0.42}

test kit-grid-off {a length between grid steps is an error} -setup sky130 -body {
    message_of {ara::grid 0.4123 w}
} -result {w 0.4123 um is not on the 0.005 um grid}

test kit-grid-garbled {a length that is not a number is an error} -setup sky130 -body {
    message_of {ara::grid 1u w}
} -result {w '1u' is not a number}
