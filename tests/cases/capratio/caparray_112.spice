* Stand-in 1:1:2 array of ideal 125 fF units, groups B and C off nominal
* by e112_b and e112_c percent.
.subckt caparray_112 TOP A B C VSS
CA TOP A 250f
CB TOP B {250f * (1 + e112_b / 100)}
CC TOP C {500f * (1 + e112_c / 100)}
CTOP TOP VSS 30f
CBC B C 3f
.ends
