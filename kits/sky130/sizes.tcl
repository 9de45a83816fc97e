# PRIMITIVE PARAMETER SETS
set prims {
    dpair_n_abba {diffpair {type n w 2 l 0.5 fingers 2 rows 1}}
    dpair_p_2row {diffpair {type p w 2 l 1 fingers 4 rows 2}}
    dpair_n_long {diffpair {type n w 2 l 4 fingers 8 rows 2}}
    guard_ptap   {guarded_device {ring ptap w 1 l 0.5}}
    guard_ntap   {guarded_device {ring ntap w 1 l 0.5}}
    guard_double {guarded_device {ring double w 1 l 0.5}}
}
