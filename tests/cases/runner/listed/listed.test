tcltest::test listed-exact {a wrong result held in the known misses} -body {
    list 0 wrong
} -result {0 right}

tcltest::test listed-glob {a wrong result of a glob match held in the known misses} -body {
    return "count 3"
} -match glob -result {count 1*}

tcltest::test listed-lines {a wrong result of two lines held in the known misses} -body {
    return "first \"line\"\nsecond \\ line"
} -result {first "line"}

tcltest::test passes-exact {an exact match that passes} -body {
    list 0 right
} -result {0 right}

tcltest::test passes-glob {a glob match that passes} -body {
    return "count 12"
} -match glob -result {count 1*}

tcltest::test passes-regexp {a regexp match that passes} -body {
    return "count 12"
} -match regexp -result {^count [0-9]+$}

tcltest::test passes-error {an error that the test expects} -body {
    error "stopped here"
} -returnCodes error -result {stopped here}

tcltest::test passes-cleanup {a test with a cleanup that runs} -body {
    set ::runner_case 1
} -cleanup {
    unset ::runner_case
} -result 1
