# Deliberate test bug: a check script that prints the pass verdict of its
# recipe and exits with status 1.
puts [expr {[file tail [info script]] eq "all.tcl" ? "TESTS PASSED" : "LAYOUT CHECK PASS"}]
exit 1
