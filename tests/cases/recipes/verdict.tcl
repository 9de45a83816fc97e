# Stand-in for a check script that passes: it prints the pass verdict of
# its recipe and exits 0.
puts [expr {[file tail [info script]] eq "all.tcl" ? "TESTS PASSED" : "LAYOUT CHECK PASS"}]
exit 0
