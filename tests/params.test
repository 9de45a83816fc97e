source [file join [file dirname [info script]] helpers.tcl]

set small {type n w 1 l 0.5 fingers 2 rows 1}

# DIFFERENTIAL PAIR
test pair-fingers-zero {zero fingers stop the build and name the parameter} -setup sky130 -body {
    message_of {ara::diffpair [dict replace $small fingers 0]}
} -match glob -result {diffpair: parameter fingers = 0 *}

test pair-fingers-odd {an odd finger count in one row is refused for ABBA} -setup sky130 -body {
    message_of {ara::diffpair [dict replace $small fingers 3]}
} -match glob -result {diffpair: parameter fingers = 3 gives 3 per side in each row,*even count}

test pair-fingers-odd-per-row {two fingers over two rows leave one per row} -setup sky130 -body {
    message_of {ara::diffpair [dict replace $small fingers 2 rows 2]}
} -match glob -result {diffpair: parameter fingers = 2 gives 1 per side*}

test pair-fingers-uneven-rows {fingers that do not split over the rows} -setup sky130 -body {
    message_of {ara::diffpair [dict replace $small fingers 4 rows 3]}
} -match glob -result {diffpair: parameter fingers = 4 per side does not split evenly over 3 rows}

test pair-width-below-min {one grid step under the kit minimum width} -setup sky130 -body {
    message_of {ara::diffpair [dict replace $small w 0.415]}
} -result {diffpair: parameter w = 0.415 um is below the kit minimum 0.42 um}

test pair-width-at-min {the kit minimum width itself is drawn} -setup sky130 -body {
    dict get [ara::diffpair [dict replace $small w 0.42]] devices M1 w
} -result 0.42

test pair-length-below-min {one grid step under the kit minimum length} -setup sky130 -body {
    message_of {ara::diffpair [dict replace $small l 0.145]}
} -result {diffpair: parameter l = 0.145 um is below the kit minimum 0.15 um}

test pair-length-at-min {the kit minimum length itself is drawn} -setup sky130 -body {
    dict get [ara::diffpair [dict replace $small l 0.15]] devices M2 l
} -result 0.15

test pair-width-off-grid {a width between grid steps is refused, not rounded} -setup sky130 -body {
    message_of {ara::diffpair [dict replace $small w 1.002]}
} -result {diffpair: parameter w = 1.002 um is not on the 0.005 um grid}

foreach key {type w l fingers} {
    test pair-missing-$key "a missing $key is named" -setup sky130 -body {
        message_of {ara::diffpair [dict remove $small $key]}
    } -result "diffpair: parameter $key is missing"
}

test pair-unknown-parameter {a misspelt parameter is not ignored} -setup sky130 -body {
    message_of {ara::diffpair [dict replace $small finger 2]}
} -match glob -result {diffpair: unknown parameter finger *}

test pair-bad-type {a device type other than n or p} -setup sky130 -body {
    message_of {ara::diffpair [dict replace $small type x]}
} -result {diffpair: parameter type = x must be n or p}

test pair-bad-net {a net name that SPICE cannot carry} -setup sky130 -body {
    message_of {ara::diffpair [dict replace $small inp {IN P}]}
} -result {diffpair: parameter inp = 'IN P' is not a net name}

# GUARD RING AND FINGER ROW
test guard-bad-ring {an unknown ring style} -setup sky130 -body {
    message_of {ara::guarded_device {ring moat w 1 l 0.5}}
} -result {guard ring: parameter ring = moat must be ptap, ntap or double}

test guard-width-below-min {the ring's device is held to the kit minimum too} -setup sky130 -body {
    message_of {ara::guarded_device {ring ntap w 0.4 l 0.5}}
} -result {guard ring: parameter w = 0.4 um is below the kit minimum 0.42 um}

test row-empty-pattern {a row needs a finger} -setup sky130 -body {
    message_of {ara::finger_row {type n w 1 l 0.5 pattern {} devices {} bulk VSS}}
} -result {finger row: parameter pattern is empty, a row needs at least one finger}

test row-no-shared-net {neighbours with no common net cannot share diffusion} -setup sky130 -body {
    message_of {ara::finger_row {type n w 1 l 0.5 pattern {A B} bulk VSS
        devices {A {d X g G s Y} B {d Z g G s W}}}}
} -match glob -result {finger row: fingers A B cannot share diffusion*}

test row-undefined-device {a pattern naming a device that is not defined} -setup sky130 -body {
    message_of {ara::finger_row {type n w 1 l 0.5 pattern {A C} bulk VSS
        devices {A {d X g G s Y}}}}
} -result {finger row: pattern names device C, which devices does not define}

test row-dummies-negative {a negative dummy count} -setup sky130 -body {
    message_of {ara::finger_row {type n w 1 l 0.5 pattern {A} bulk VSS dummies -1
        devices {A {d X g G s Y}}}}
} -result {finger row: parameter dummies = -1 must be a whole number of at least 0}

test row-shares-abba {ABBA puts the drains at the ends and the tail between} -setup sky130 -body {
    ara::share_diffusion test {A B B A} {A {d DA s S} B {d DB s S}}
} -result {DA S DB S DA}
