magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 4 4
<< labels >>
flabel metal1 0 0 4 4 0 FreeSans 80 0 0 0 A
<< properties >>
string FIXED_BBOX 0 0 4 4
<< end >>
