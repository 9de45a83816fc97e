* Stand-in 1:2 array of ideal 125 fF units. Group B is off nominal by
* e12_b percent, and the couplings to VSS and between the groups are
* ones that the integrator does not see.
.subckt caparray_12 TOP A B VSS
CA TOP A 500f
CB TOP B {1000f * (1 + e12_b / 100)}
CTOP TOP VSS 40f
CAS A VSS 60f
CBS B VSS 90f
CAB A B 5f
.ends
