* 1:2 array cut off before its group B and its end.
.subckt caparray_12 TOP A B VSS
CA TOP A 500f
