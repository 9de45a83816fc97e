* 1:2:4:8 array whose group C has no units: its port carries only wiring,
* 1 fF to the common plate and 8 fF to VSS.
.subckt caparray_1248 TOP A B C D VSS
CA TOP A 125f
CB TOP B 250f
CC TOP C 1f
CD TOP D 1000f
CCS C VSS 8f
.ends
