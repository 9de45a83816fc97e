tcltest::test stops-before {a test that passes before the file stops} -body {
    list 0 right
} -result {0 right}

# Deliberate test bug: the file stops at top level, as a test file with an
# error outside its tests does.
error "test file stopped at top level"
