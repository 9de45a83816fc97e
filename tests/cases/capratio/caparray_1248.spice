* Stand-in 1:2:4:8 array of ideal 125 fF units, groups B, C and D off
* nominal by e1248_b, e1248_c and e1248_d percent.
.subckt caparray_1248 TOP A B C D VSS
CA TOP A 125f
CB TOP B {250f * (1 + e1248_b / 100)}
CC TOP C {500f * (1 + e1248_c / 100)}
CD TOP D {1000f * (1 + e1248_d / 100)}
CTOP TOP VSS 50f
CDS D VSS 120f
.ends
