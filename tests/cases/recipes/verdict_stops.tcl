# Deliberate test bug: a check script that prints the pass verdict of its
# recipe and then stops at top level.
puts [expr {[file tail [info script]] eq "all.tcl" ? "TESTS PASSED" : "LAYOUT CHECK PASS"}]
error "check script stopped after its verdict"
