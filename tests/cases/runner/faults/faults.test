tcltest::test fault-other-result {a listed test that returns another wrong result} -body {
    list 0 other
} -result {0 right}

tcltest::test fault-error {a listed test that stops with its listed result as the message} -body {
    error {0 wrong}
} -result {0 right}

tcltest::test fault-passes {a listed test that passes} -body {
    list 0 right
} -result {0 right}

tcltest::test fault-unlisted {a failing test that is not listed} -body {
    list 0 wrong
} -result {0 right}

tcltest::test fault-setup {a listed test whose setup stops} -setup {
    error "setup stopped"
} -body {
    list 0 wrong
} -result {0 right}

tcltest::test fault-cleanup {a listed test with its listed result whose cleanup stops} -body {
    list 0 wrong
} -cleanup {
    error "cleanup stopped"
} -result {0 right}

tcltest::test fault-skipped {a listed test that is skipped} -constraints knownBug -body {
    list 0 wrong
} -result {0 right}

tcltest::test fault-lines {a failing test of two lines that is not listed} -body {
    return "first \"line\"\nsecond \\ line"
} -result {first "line"}

tcltest::test fault-error-code {a listed test that stops with its listed message and another error code} -body {
    error {0 wrong} {} {ARA OTHER}
} -returnCodes error -errorCode {ARA LISTED} -result {0 right}
