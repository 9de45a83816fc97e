# Deliberate test bug: a check script that stops at top level before it
# prints a verdict, as one with an error outside any catch does.
error "check script stopped at top level"
