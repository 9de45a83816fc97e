# PRIMITIVE PARAMETER SETS
set prims {
    dpair_n_abba {diffpair {type n w 2 l 0.5 fingers 2 rows 1}}
    dpair_p_2row {diffpair {type p w 2 l 1 fingers 4 rows 2}}
    dpair_n_long {diffpair {type n w 2 l 4 fingers 8 rows 2}}
    guard_ptap   {guarded_device {ring ptap w 1 l 0.5}}
    guard_ntap   {guarded_device {ring ntap w 1 l 0.5}}
    guard_double {guarded_device {ring double w 1 l 0.5}}
    mirror_n11   {mirror {type n w 2 l 1 outputs {O {net OUT ratio 1}} rows {{R O O R}}}}
    mirror_n14   {mirror {type n w 2 l 1 outputs {O {net OUT ratio 4}}
                          rows {{O O O O R R O O O O}}}}
    mirror_p124  {mirror {type p w 2 l 1
                          outputs {A {net OUT1 ratio 1} B {net OUT2 ratio 2} C {net OUT4 ratio 4}}
                          rows {{R C C B B C C A} {A C C B B C C R}}}}
    tgate_min    {tgate {wn 0.42 wp 0.42}}
    tgate_x4     {tgate {wn 0.84 wp 0.84 fingers 2}}
    tgate_dummy  {tgate {wn 0.84 wp 0.84 fingers 2 half_dummies 1}}
    caparray_12   {caparray {unit 8 map {BBAB BAAB BABB}}}
    caparray_112  {caparray {unit 8 map {CBAC CABC}}}
    caparray_1248 {caparray {unit 8 map {DDCCD DBABD DCCDD}}}
}
