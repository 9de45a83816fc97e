source [file join [file dirname [info script]] helpers.tcl]

set standin {caparray_12.spice caparray_112.spice caparray_1248.spice}
set nominal {vdd 1.8 e12_b 0 e112_b 0 e112_c 0 e1248_b 0 e1248_c 0 e1248_d 0}

# Run the built capratio deck on stand-in arrays from tests/cases/capratio,
# with the supply and the off-nominal percentages given as parameters after
# the title line, where signoff puts its own. Returns the exit status, the
# ratio errors printed and the whole output.
proc capratio_run {name files {params {}}} {
    set deck [file join $::project_dir build sky130 benches capratio.spice]
    set dir [file join $::project_dir build test capratio $name]
    file delete -force $dir
    file mkdir $dir
    set lines [split [read_file $deck] \n]
    set out [open [file join $dir run.sp] w]
    puts $out [lindex $lines 0]
    dict for {key value} [dict merge $::nominal $params] {
        puts $out ".param $key=$value"
    }
    foreach file $files {
        puts $out ".include [case_file [file join capratio $file]]"
    }
    puts $out [join [lrange $lines 1 end] \n]
    close $out

    set here [pwd]
    cd $dir
    lassign [run_program ngspice -b run.sp] status log
    cd $here
    set errors {}
    foreach line [split $log \n] {
        if {[regexp {^ratio_error_pct = (.*)$} $line -> value]} {
            lappend errors $value
        }
    }
    list $status $errors $log
}

proc capratio_errors {name files {params {}}} {
    lrange [capratio_run $name $files $params] 0 1
}

proc every_ratio {percent} {
    dict create e12_b $percent e112_b $percent e112_c $percent \
        e1248_b $percent e1248_c $percent e1248_d $percent
}

# NOMINAL AND OFF-NOMINAL ARRAYS
test capratio-exact {exact arrays print six zero errors} -body {
    capratio_errors exact $standin
} -result {0 {0 0 0 0 0 0}}

test capratio-plus-0.6 {ratios 0.6 % high print 0.6} -body {
    capratio_errors plus $standin [every_ratio 0.6]
} -result {0 {0.6 0.6 0.6 0.6 0.6 0.6}}

test capratio-minus-0.6 {ratios 0.6 % low print 0.6 too, not -0.6} -body {
    capratio_errors minus $standin [every_ratio -0.6]
} -result {0 {0.6 0.6 0.6 0.6 0.6 0.6}}

test capratio-past-high {ratios 0.51 % high print 0.51, past the 0.5 row} -body {
    capratio_errors past_high $standin [every_ratio 0.51]
} -result {0 {0.51 0.51 0.51 0.51 0.51 0.51}}

test capratio-past-low {ratios 0.51 % low print 0.51, past the 0.5 row} -body {
    capratio_errors past_low $standin [every_ratio -0.51]
} -result {0 {0.51 0.51 0.51 0.51 0.51 0.51}}

test capratio-inside {ratios 0.49 % off either way print 0.49} -body {
    capratio_errors inside $standin {e12_b 0.49 e112_b -0.49 e112_c 0.49
        e1248_b -0.49 e1248_c 0.49 e1248_d -0.49}
} -result {0 {0.49 0.49 0.49 0.49 0.49 0.49}}

test capratio-each-ratio {each ratio is printed from its own groups, in port order} -body {
    capratio_errors each $standin {e12_b 0.1 e112_b -0.2 e112_c 0.3
        e1248_b -0.4 e1248_c 0.5 e1248_d -0.6}
} -result {0 {0.1 0.2 0.3 0.4 0.5 0.6}}

test capratio-charge {the charge is C vdd/2, without the couplings to VSS or between groups} -body {
    lassign [capratio_run charge $standin {vdd 1.62}] status errors log
    regexp -line {^q12_a\s+=\s+(\S+)} $log -> charge
    list $status [format %.6g $charge]
} -result {0 4.05e-13}

# MISSING AND GARBLED ARRAYS
test capratio-no-group {a group with no units stops the run before any figure} -body {
    capratio_errors no_group {caparray_12.spice caparray_112.spice caparray_1248_no_group.spice}
} -result {1 {}}

test capratio-no-port {an array without one of its ports stops the run} -body {
    capratio_errors no_port {caparray_12.spice caparray_112_no_port.spice caparray_1248.spice}
} -result {1 {}}

test capratio-no-array {a missing array stops the run} -body {
    capratio_errors no_array {caparray_12.spice caparray_112.spice}
} -result {1 {}}

test capratio-garbled-value {a capacitor value that is not a number stops the run} -body {
    capratio_errors garbled {caparray_12_garbled.spice caparray_112.spice caparray_1248.spice}
} -result {1 {}}

test capratio-cut {an array cut off before its end stops the run} -body {
    capratio_errors cut {caparray_12_cut.spice caparray_112.spice caparray_1248.spice}
} -result {1 {}}

test capratio-no-file {a stand-in file that is not there stops the run} -body {
    capratio_errors no_file {caparray_12.spice caparray_112.spice caparray_1248_gone.spice}
} -result {1 {}}
