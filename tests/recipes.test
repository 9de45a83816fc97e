source [file join [file dirname [info script]] helpers.tcl]

# Lines of a run that the tests compare, with each run of spaces and tabs
# written as one space.
proc report_lines {output pattern} {
    set lines {}
    foreach line [split $output \n] {
        if {[regexp $pattern $line]} {
            lappend lines [regsub -all {\s+} [string trim $line] " "]
        }
    }
    return $lines
}

# THE TEST RUNNER
# tests/all.tcl is run under Magic on a folder of cases from
# tests/cases/runner, with the known misses of that folder or another list.
proc runner_run {folder {misses ""}} {
    ara::kit_load sky130
    set variables [list ARA_TESTS=[case_file runner/$folder]]
    if {$misses ne ""} {
        lappend variables ARA_MISSES=[case_file runner/$misses]
    }
    lassign [run_program env -u ARA_TESTS -u ARA_MISSES {*}$variables \
        magic -dnull -noconsole -rcfile [magicrc] [file join $::project_dir tests all.tcl] < /dev/null] \
        status output
    list $status [report_lines $output {^(FAILED|listed miss|error|TESTS|all\.tcl)}]
}

test runner-listed {listed misses that give their listed results pass the run} -body {
    runner_run listed
} -result {0 {{all.tcl: Total 8 Passed 5 Skipped 0 Failed 3} {listed miss: listed-exact (the case returns the wrong word on purpose)} {listed miss: listed-glob (the case returns a count that the pattern does not match)} {listed miss: listed-lines (the case returns a second line with a quote and a backslash)} {TESTS PASSED}}}

# fault-lines returns the result of listed-lines, and the runner prints it
# as the word that the listed case's known misses hold for it.
test runner-faults {a listed test that fails otherwise, passes, is skipped or is absent fails the run} -body {
    runner_run faults
} -result {1 {{all.tcl: Total 9 Passed 1 Skipped 1 Failed 7} {FAILED: fault-other-result returned {0 other}, not its listed miss {0 wrong}} {FAILED: fault-error is a listed miss but failed in another way} {FAILED: listed miss fault-passes passes now: take it off the known misses} {FAILED: fault-unlisted returned {0 wrong}} {FAILED: fault-setup is a listed miss but failed in another way} {FAILED: fault-cleanup is a listed miss but failed in another way} {FAILED: listed miss fault-skipped was skipped} {FAILED: fault-lines returned "first \"line\"\nsecond \\ line"} {FAILED: fault-error-code is a listed miss but failed in another way} {error: listed miss fault-absent names no test that ran} {TESTS FAILED}}}

# The brace case holds a line that no braced result can quote.
test runner-garbled {each garbled known-misses list stops the run before any test} -body {
    set results {}
    foreach name {brace words noreason emptyreason noname twice} {
        lappend results $name {*}[runner_run listed garbled/$name]
    }
    return $results
} -result [list \
    brace 1 [list "error: brace line 2 is not a name, a result and a reason:\
        [lindex [split [read_file [case_file runner/garbled/brace]] \n] 1]" {TESTS FAILED}] \
    words 1 {{error: words line 2 is not a name, a result and a reason: listed-exact the case returns the wrong word on purpose} {TESTS FAILED}} \
    noreason 1 {{error: noreason line 2 is not a name, a result and a reason: listed-exact {0 wrong}} {TESTS FAILED}} \
    emptyreason 1 {{error: emptyreason line 2 gives no reason for listed-exact} {TESTS FAILED}} \
    noname 1 {{error: noname line 2 has no test name: {} {0 wrong} {the case returns the wrong word on purpose}} {TESTS FAILED}} \
    twice 1 {{error: twice line 3 lists listed-exact a second time} {TESTS FAILED}}]

test runner-misses-absent {a known-misses list that cannot be read stops the run} -body {
    runner_run listed garbled/absent
} -result {1 {{error: known-misses file absent cannot be read} {TESTS FAILED}}}

test runner-file-stops {a test file that stops at top level fails the run} -body {
    runner_run stops
} -result {1 {{error: stops.test stopped: test file stopped at top level} {all.tcl: Total 1 Passed 1 Skipped 0 Failed 0} {TESTS FAILED}}}

test runner-no-tests {a folder without tests fails the run} -body {
    runner_run empty
} -result {1 {{all.tcl: Total 0 Passed 0 Skipped 0 Failed 0} {error: no test ran in empty} {TESTS FAILED}}}

test runner-name-twice {a test name used twice fails the run} -body {
    runner_run twice
} -result {1 {{error: twice.test stopped: test twice is defined a second time} {all.tcl: Total 1 Passed 1 Skipped 0 Failed 0} {TESTS FAILED}}}

# RECIPES
# make runs the project's own Makefile in a scratch copy under build/test,
# with lib/ and kits/ as they are and the given files in place of the
# project's. The -o options keep make from building the cells, which the
# copy cannot do, and the test lists every file that the run leaves under
# the copy's build/, to show that only the recipe ran.
proc recipe_run {name target files} {
    set dir [file join $::project_dir build test recipes $name]
    file delete -force $dir
    file mkdir [file join $dir build]
    foreach item {Makefile lib kits} {
        file copy [file join $::project_dir $item] $dir
    }
    foreach {path source} $files {
        file mkdir [file dirname [file join $dir $path]]
        file copy $source [file join $dir $path]
    }
    set old [dict get {unit {prims benches schematics} check-layout {prims ota quantizer clockgen bias}} $target]
    lassign [run_program env -u MAKEFLAGS -u MAKELEVEL -u ARA_TESTS -u ARA_MISSES \
        make -C $dir {*}[concat {*}[lmap prerequisite $old {list -o $prerequisite}]] $target] \
        status output
    set built {}
    foreach path [exec find [file join $dir build] -type f] {
        lappend built [string range $path [string length $dir/] end]
    }
    list [expr {$status != 0}] \
        [report_lines $output {^(FAILED|listed miss|error|Error parsing|TESTS|LAYOUT CHECK)}] \
        [lsort $built]
}

proc unit_run {name runner {tests listed/listed.test} {misses listed/misses}} {
    recipe_run $name unit [list tests/all.tcl $runner \
        tests/[file tail $tests] [case_file runner/$tests] tests/misses [case_file runner/$misses]]
}

proc layout_run {name script} {
    recipe_run $name check-layout [list verify/check_layout.tcl [case_file recipes/$script]]
}

test recipe-unit-passes {make unit passes with the project's runner on cases that pass} -body {
    unit_run passes [file join $::project_dir tests all.tcl]
} -result {0 {{listed miss: listed-exact (the case returns the wrong word on purpose)} {listed miss: listed-glob (the case returns a count that the pattern does not match)} {listed miss: listed-lines (the case returns a second line with a quote and a backslash)} {TESTS PASSED}} build/unit.log}

test recipe-unit-garbled {make unit fails on a garbled line in the known misses} -body {
    unit_run garbled [file join $::project_dir tests all.tcl] listed/listed.test garbled/words
} -result {1 {{error: misses line 2 is not a name, a result and a reason: listed-exact the case returns the wrong word on purpose} {TESTS FAILED}} build/unit.log}

test recipe-unit-failed {make unit fails when a test fails} -body {
    unit_run failed [file join $::project_dir tests all.tcl] faults/faults.test faults/misses
} -match glob -result {1 {* {TESTS FAILED}} build/unit.log}

test recipe-unit-verdict {make unit passes on a runner that prints TESTS PASSED and exits 0} -body {
    unit_run verdict [case_file recipes/verdict.tcl]
} -result {0 {{TESTS PASSED}} build/unit.log}

test recipe-unit-stops {make unit fails when the runner stops at top level} -body {
    unit_run stops [case_file recipes/stops.tcl]
} -result {1 {{Error parsing "tests/all.tcl": check script stopped at top level} {error: build/unit.log does not end in a verdict}} build/unit.log}

# A verdict that a stop follows shows twice, in the recipe's summary and in
# the last lines of the log that it prints.
test recipe-unit-stops-after {make unit fails when the runner stops after TESTS PASSED} -body {
    unit_run stops_after [case_file recipes/verdict_stops.tcl]
} -result {1 {{TESTS PASSED} {TESTS PASSED} {Error parsing "tests/all.tcl": check script stopped after its verdict} {error: build/unit.log does not end in a verdict}} build/unit.log}

test recipe-unit-status {make unit fails when the runner prints TESTS PASSED and exits 1} -body {
    unit_run status [case_file recipes/verdict_status.tcl]
} -result {1 {{TESTS PASSED} {error: TESTS PASSED, but Magic exited with status 1}} build/unit.log}

test recipe-unit-fail-status {make unit fails when the runner prints TESTS FAILED and exits 0} -body {
    unit_run fail_status [case_file recipes/verdict_fail.tcl]
} -result {1 {{TESTS FAILED}} build/unit.log}

test recipe-layout-passes {make check-layout passes on a script that prints LAYOUT CHECK PASS and exits 0} -body {
    layout_run passes verdict.tcl
} -result {0 {{LAYOUT CHECK PASS}} build/sky130/check.log}

test recipe-layout-stops {make check-layout fails when the layout script stops at top level} -body {
    layout_run stops stops.tcl
} -result {1 {{Error parsing "verify/check_layout.tcl": check script stopped at top level} {error: build/sky130/check.log does not end in a verdict}} build/sky130/check.log}

test recipe-layout-stops-after {make check-layout fails when the script stops after LAYOUT CHECK PASS} -body {
    layout_run stops_after verdict_stops.tcl
} -result {1 {{LAYOUT CHECK PASS} {LAYOUT CHECK PASS} {Error parsing "verify/check_layout.tcl": check script stopped after its verdict} {error: build/sky130/check.log does not end in a verdict}} build/sky130/check.log}

test recipe-layout-status {make check-layout fails when the script prints LAYOUT CHECK PASS and exits 1} -body {
    layout_run status verdict_status.tcl
} -result {1 {{LAYOUT CHECK PASS} {error: LAYOUT CHECK PASS, but Magic exited with status 1}} build/sky130/check.log}

test recipe-layout-fail-status {make check-layout fails when the script prints LAYOUT CHECK FAIL and exits 0} -body {
    layout_run fail_status verdict_fail.tcl
} -result {1 {{LAYOUT CHECK FAIL}} build/sky130/check.log}
