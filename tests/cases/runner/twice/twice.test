tcltest::test twice {the first test of this name} -body {
    list 0 right
} -result {0 right}

tcltest::test twice {a second test of the same name} -body {
    list 0 right
} -result {0 right}
