# A table cut off in the middle of a line.
set kit(magic_tech) sky130A
set rule(m1,space) {0.14
