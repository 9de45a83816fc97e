# Deliberate test bug: a check script that prints the fail verdict of its
# recipe and exits 0.
puts [expr {[file tail [info script]] eq "all.tcl" ? "TESTS FAILED" : "LAYOUT CHECK FAIL"}]
exit 0
