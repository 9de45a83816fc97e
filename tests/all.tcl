namespace eval runner {
    variable outcomes {}  ;# test name to passed, skipped, result or other
    variable answers {}   ;# test name to the result of a failed comparison
    variable compares {}
    variable cleanup_code 0
}

# KNOWN MISSES
# One miss a line: the test's name, its wrong result and the reason, as a
# Tcl list of three words.
proc runner::read_misses {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "known-misses file [file tail $path] cannot be read"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set misses {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        set where "[file tail $path] line $number"
        if {[catch {llength $line} count] || $count != 3} {
            error "$where is not a name, a result and a reason: $trimmed"
        }
        lassign $line name result reason
        if {![regexp {^\S+$} $name]} {
            error "$where has no test name: $trimmed"
        }
        if {[string trim $reason] eq ""} {
            error "$where gives no reason for $name"
        }
        if {[dict exists $misses $name]} {
            error "$where lists $name a second time"
        }
        dict set misses $name [list $result $reason]
    }
    return $misses
}

# A result as one word on one line, for a line of the known misses.
proc runner::word {text} {
    set word [list $text]
    if {[string first \n $word] < 0 && [string first \r $word] < 0} {
        return $word
    }
    return "\"[string map {\\ \\\\ \" \\\" \n \\n \r \\r} $text]\""
}

# RECORDING TESTS
# The built-in match modes are registered again so that each comparison
# keeps the actual result. tcltest compares the output and error output of
# a test, where it checks them, and then its result. A test that fails on
# its result alone has made each comparison, and only the last has failed.
# A failed error code is not recorded, so a test that checks one is never
# taken for a listed miss.
# A test stopped by its setup or by a wrong return code never compares its
# result. A test with a match mode of its own is not recorded, so it cannot
# be a listed miss.
proc runner::Compare {command expected actual} {
    variable compares
    set matched [{*}$command $expected $actual]
    lappend compares [list $matched $actual]
    return $matched
}

proc runner::Cleanup {script} {
    variable cleanup_code
    set cleanup_code [catch {uplevel 1 $script} message options]
    dict incr options -level
    return -options $options $message
}

# Takes the place of tcltest::test, which is renamed tcltest::RealTest.
proc runner::Test {name description args} {
    upvar #0 ::runner::outcomes outcomes ::runner::answers answers
    set ::runner::compares {}
    set ::runner::cleanup_code 0
    if {[dict exists $outcomes $name]} {
        error "test $name is defined a second time"
    }
    set comparisons 1
    if {[string index [lindex $args 0] 0] eq "-"} {
        if {[dict exists $args -cleanup]} {
            dict set args -cleanup [list ::runner::Cleanup [dict get $args -cleanup]]
        }
        foreach option {-output -errorOutput} {
            if {[dict exists $args $option]} {
                incr comparisons
            }
        }
        if {[dict exists $args -errorCode]} {
            set comparisons 0
        }
    }
    foreach count {Failed Passed} {
        set before($count) $::tcltest::numTests($count)
    }
    uplevel 1 [list ::tcltest::RealTest $name $description {*}$args]

    set matched [lmap compare $::runner::compares {lindex $compare 0}]
    if {$::tcltest::numTests(Failed) > $before(Failed)} {
        if {[llength $matched] == $comparisons && [lindex $matched end] == 0
                && 0 ni [lrange $matched 0 end-1] && !$::runner::cleanup_code} {
            dict set outcomes $name result
            dict set answers $name [lindex $::runner::compares end 1]
        } else {
            dict set outcomes $name other
        }
    } elseif {$::tcltest::numTests(Passed) > $before(Passed)} {
        dict set outcomes $name passed
    } else {
        dict set outcomes $name skipped
    }
}

# RUN
# ARA_TESTS names another folder of test files and ARA_MISSES another list
# of known misses, so that the runner can be tried on cases of its own.
set status 0
if {[catch {
    set tests_dir [file dirname [file normalize [info script]]]
    set project_dir [file dirname $tests_dir]
    if {[info exists env(ARA_TESTS)] && $env(ARA_TESTS) ne ""} {
        set tests_dir [file normalize $env(ARA_TESTS)]
    }
    set misses_path [file join $tests_dir misses]
    if {[info exists env(ARA_MISSES)] && $env(ARA_MISSES) ne ""} {
        set misses_path [file normalize $env(ARA_MISSES)]
    }
    package require tcltest
    foreach {mode command} {exact {string equal} glob {string match} regexp {regexp --}} {
        tcltest::customMatch $mode [list ::runner::Compare $command]
    }
    rename tcltest::test tcltest::RealTest
    rename runner::Test tcltest::test
    tcltest::configure -verbose {body error}
    lappend auto_path [file join $project_dir lib]
    package require aralayout
    set misses [runner::read_misses $misses_path]

    set files [lsort [glob -nocomplain -directory $tests_dir *.test]]
    foreach file $files {
        if {[catch {source $file} message]} {
            puts "error: [file tail $file] stopped: $message"
            set status 1
        }
    }
    set total $tcltest::numTests(Total)
    tcltest::cleanupTests
    if {$total == 0} {
        error "no test ran in [file tail $tests_dir]"
    }

    # A failing test fails the run unless it is listed with the result it
    # gave, and a listed test that does anything else fails it too.
    dict for {name outcome} $runner::outcomes {
        set listed [dict exists $misses $name]
        if {$listed} {
            lassign [dict get $misses $name] expected reason
        }
        switch -- $outcome {
            result {
                set answer [dict get $runner::answers $name]
                if {$listed && $answer eq $expected} {
                    puts "listed miss: $name ($reason)"
                } elseif {$listed} {
                    puts "FAILED: $name returned [runner::word $answer], not its listed miss [runner::word $expected]"
                    set status 1
                } else {
                    puts "FAILED: $name returned [runner::word $answer]"
                    set status 1
                }
            }
            other {
                if {$listed} {
                    puts "FAILED: $name is a listed miss but failed in another way"
                } else {
                    puts "FAILED: $name"
                }
                set status 1
            }
            passed {
                if {$listed} {
                    puts "FAILED: listed miss $name passes now: take it off the known misses"
                    set status 1
                }
            }
            skipped {
                if {$listed} {
                    puts "FAILED: listed miss $name was skipped"
                    set status 1
                }
            }
        }
    }
    foreach name [dict keys $misses] {
        if {![dict exists $runner::outcomes $name]} {
            puts "error: listed miss $name names no test that ran"
            set status 1
        }
    }
} message]} {
    puts "error: $message"
    set status 1
}
puts [expr {$status ? "TESTS FAILED" : "TESTS PASSED"}]
exit $status
