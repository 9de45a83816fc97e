source [file join [file dirname [info script]] helpers.tcl]

test netlist-small-pair {the writer's netlist of a small pair equals the hand-written one} -setup sky130 -body {
    set frag [ara::diffpair {type n w 1 l 0.5 fingers 2 rows 1}]
    expr {[spice_lines [ara::netlist dpair_small $frag]] eq [spice_lines [read_file [case_file dpair_small.spice]]]}
} -result 1

test netlist-guard-double {the writer's netlist of a double-ringed device equals the hand-written one} -setup sky130 -body {
    set frag [ara::guarded_device {ring double w 1 l 0.5}]
    expr {[spice_lines [ara::netlist guard_small $frag]] eq [spice_lines [read_file [case_file guard_small.spice]]]}
} -result 1

test netlist-two-rows-sum {fingers of one side in two rows add up in one device} -setup sky130 -body {
    set frag [ara::diffpair {type p w 2 l 1 fingers 4 rows 2}]
    lmap name {M1 M2} {dict get $frag devices $name nf}
} -result {4 4}

test netlist-port-order {ports come in the order the primitive gives} -setup sky130 -body {
    dict get [ara::diffpair {type p w 2 l 1 fingers 2 rows 1}] ports
} -result {INP INN DP DN TAIL VDD}
