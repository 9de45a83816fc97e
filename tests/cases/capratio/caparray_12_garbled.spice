* 1:2 array with a value typed with the letter O for zeros.
.subckt caparray_12 TOP A B VSS
CA TOP A 500f
CB TOP B 1OOOf
.ends
