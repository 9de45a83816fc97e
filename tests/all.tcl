package require tcltest
set tests_dir [file normalize [file dirname [info script]]]
set project_dir [file dirname $tests_dir]
lappend auto_path [file join $project_dir lib]
package require aralayout

set failed {}
rename tcltest::test tcltest::RealTest
proc tcltest::test {name args} {
    set before $tcltest::numTests(Failed)
    uplevel 1 [list tcltest::RealTest $name {*}$args]
    if {$tcltest::numTests(Failed) > $before} {
        lappend ::failed $name
    }
}
tcltest::configure -verbose {body error}

proc read_misses {path} {
    set misses {}
    if {![file exists $path]} {
        return $misses
    }
    set in [open $path]
    foreach line [split [read $in] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $in
    return $misses
}

set status 0
if {[catch {
    foreach file [lsort [glob -directory $tests_dir *.test]] {
        source $file
    }
} message]} {
    puts "error: a test file stopped: $message"
    set status 1
}
set total $tcltest::numTests(Total)
tcltest::cleanupTests

# A failing test fails the run unless tests/misses lists it, and a listed
# miss that passes fails it too.
set misses [read_misses [file join $tests_dir misses]]
foreach name $failed {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        puts "FAILED: $name"
        set status 1
    }
}
foreach name [dict keys $misses] {
    if {$name ni $failed} {
        puts "listed miss $name passes now: take it off tests/misses"
        set status 1
    }
}
if {$total == 0} {
    puts "error: no test ran"
    set status 1
}
puts [expr {$status ? "TESTS FAILED" : "TESTS PASSED"}]
exit $status
