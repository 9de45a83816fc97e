* 1:1:2 array written without its port C.
.subckt caparray_112 TOP A B VSS
CA TOP A 250f
CB TOP B 250f
.ends
