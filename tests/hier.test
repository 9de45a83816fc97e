source [file join [file dirname [info script]] helpers.tcl]

# Riser routes on made-up tracks: a track is {m2 x1 y1 x2 y2} in grid steps.
proc track {x1 x2 y} {
    list m2 $x1 $y $x2 [expr {$y + 56}]
}

test columns-overlap {two risers whose spans overlap stand a pitch apart} -setup sky130 -body {
    set columns [ara::riser_columns [list \
        [list A [list [track -2000 2000 0] [track -2000 2000 4000]]] \
        [list B [list [track -2000 2000 1000] [track -2000 2000 3000]]]] 0]
    set pitch [expr {[ara::riser_width] + [ara::r m3,space]}]
    set a [lindex [dict get $columns A] 0]
    set b [lindex [dict get $columns B] 0]
    list $a [expr {abs($b - $a) >= $pitch}]
} -result {0 1}

test columns-apart {risers whose spans do not overlap may share a column} -setup sky130 -body {
    set columns [ara::riser_columns [list \
        [list A [list [track -2000 2000 0] [track -2000 2000 1000]]] \
        [list B [list [track -2000 2000 3000] [track -2000 2000 4000]]]] 0]
    list [lindex [dict get $columns A] 0] [lindex [dict get $columns B] 0]
} -result {0 0}

test columns-mirrored {a pair of nets stands mirrored about the middle} -setup sky130 -body {
    set columns [ara::riser_columns [list \
        [list P [list [track -2000 2000 0] [track -2000 2000 4000]] N] \
        [list N [list [track -2000 2000 0] [track -2000 2000 4000]] P]] 0]
    lassign [dict get $columns P] p
    lassign [dict get $columns N] n
    expr {$p == -$n && $p != 0}
} -result 1

test columns-narrow-first {the riser with least room keeps the middle} -setup sky130 -body {
    set columns [ara::riser_columns [list \
        [list WIDE [list [track -3000 3000 0] [track -3000 3000 4000]]] \
        [list NARROW [list [track -60 60 2000]]]] 0]
    list [lindex [dict get $columns NARROW] 0] [expr {[lindex [dict get $columns WIDE] 0] != 0}]
} -result {0 1}

test columns-no-room {a track too short for any free column is an error} -setup sky130 -body {
    message_of {ara::riser_columns [list \
        [list A [list [track -60 60 0] [track -60 60 4000]]] \
        [list B [list [track -60 60 2000]]]] 0}
} -result {no column for the riser of B}

test riser-misses-track {a riser placed off its track is an error} -setup sky130 -body {
    set frag [ara::frag]
    message_of {ara::riser frag A 5000 [list [track -2000 2000 0]]}
} -result {riser of A at 25 um misses its track}

test risers-one-point-reaches {a riser with one point reaches past it; one with two ends at their vias} -setup sky130 -body {
    set frag [ara::frag]
    set half [expr {[ara::riser_width] / 2}]
    set pins [ara::risers frag [list \
        [list A [list [track -2000 2000 0] [track -2000 2000 4000]]] \
        [list B [list [track -2000 2000 2000]]]] 100]
    lassign [dict get $pins A] layer ax1 ay1 ax2 ay2
    lassign [dict get $pins B] layer bx1 by1 bx2 by2
    list [expr {$ay1 == 28 - $half && $ay2 == 4028 + $half}] \
         [expr {$by1 == 2028 - $half - 100 && $by2 == 2028 + $half + 100}] \
         [expr {$ax1 != $bx1}]
} -result {1 1 1}

test place-carries-tracks {a placed cell's tracks and rings move with it} -setup sky130 -body {
    set child [ara::guarded_device {ring ptap w 1 l 0.5}]
    set parent [ara::frag]
    set moved [ara::place parent guard $child 1000 2000]
    set before [lindex [lsearch -inline -index 0 [dict get $child tracks] G] 2]
    set after [lindex [lsearch -inline -index 0 [dict get $moved tracks] G] 2]
    set ring [ara::ring_of $moved VSS]
    list [expr {$after - $before}] [llength [dict get $parent instances]] [lindex $ring 1]
} -result {1000 1 VSS}

# STACK
test stack-centres-and-gaps {blocks are stacked bottom first, centred on x = 0, a gap apart} -setup sky130 -body {
    set wide [ara::frag]
    dict lappend wide shapes {m1 0 0 100 50}
    set narrow [ara::frag]
    dict lappend narrow shapes {m1 -10 20 30 60}
    set parent [ara::frag]
    set placed [ara::stack parent [dict create wide $wide narrow $narrow] {wide narrow} 10]
    list [ara::bbox [dict get $placed wide]] [ara::bbox [dict get $placed narrow]] \
        [lmap inst [dict get $parent instances] {lindex $inst 0}]
} -result {{-50 0 50 50} {-20 60 20 100} {wide narrow}}

test stack-order {the list, not the dictionary, sets the order from the bottom} -setup sky130 -body {
    set a [ara::frag]
    dict lappend a shapes {m1 0 0 20 30}
    set b [ara::frag]
    dict lappend b shapes {m1 0 0 40 10}
    set parent [ara::frag]
    set placed [ara::stack parent [dict create a $a b $b] {b a} 5]
    list [ara::bbox [dict get $placed b]] [ara::bbox [dict get $placed a]]
} -result {{-20 0 20 10} {-10 15 10 45}}

test stack-unknown-block {a cell that is not among the blocks stops the stack} -setup sky130 -body {
    set parent [ara::frag]
    ara::stack parent [dict create] {missing} 5
} -returnCodes error -match glob -result {*missing*}

# PER-DEVICE LENGTH
test row-lengths {each device keeps its own gate length in one row} -setup sky130 -body {
    set frag [ara::finger_row {type n w 1 l 2 bulk VSS dummies 1
        pattern {C S S C} devices {S {d X g G s VSS} C {d OUT g VC s X l 0.5}}}]
    lmap name {S C DL DR} {dict get $frag devices $name l}
} -result {2 0.5 0.5 0.5}

test row-length-below-min {a device length under the kit minimum is refused} -setup sky130 -body {
    message_of {ara::finger_row {type n w 1 l 2 bulk VSS
        pattern {S} devices {S {d X g G s VSS l 0.1}}}}
} -result {finger row, device S: parameter l = 0.1 um is below the kit minimum 0.15 um}

# OTA SIZING
test ota-rows-agree {a source and its cascode share a row, so their widths must agree} -setup sky130 -body {
    source [file join $::project_dir cells ota.tcl]
    namespace eval ::sizes [list source [file join $::project_dir kits sky130 sizes.tcl]]
    set sizes [dict set ::sizes::ota pcasc w 3]
    message_of {ota_blocks $sizes}
} -result {ota: psource and pcasc share a row, so their w must agree}

test ota-odd-fingers {an odd finger count cannot be split over mirrored halves} -setup sky130 -body {
    source [file join $::project_dir cells ota.tcl]
    namespace eval ::sizes [list source [file join $::project_dir kits sky130 sizes.tcl]]
    set sizes [dict set ::sizes::ota nsink fingers 3]
    dict set sizes ncasc fingers 3
    message_of {ota_blocks $sizes}
} -result {ota: 3 fingers per device cannot be split over mirrored halves}

test columns-end-to-end {risers in one column keep the third metal's spacing between their ends} -setup sky130 -body {
    set space [ara::r m3,space]
    set half [expr {[ara::riser_width] / 2}]
    # A ends at 1028 + half; B starts space - 1 above that
    set centre [expr {1028 + 2 * $half + $space - 1}]
    set columns [ara::riser_columns [list \
        [list A [list [track -2000 2000 0] [track -2000 2000 1000]]] \
        [list B [list [track -2000 2000 [expr {$centre - 28}]] \
                      [track -2000 2000 3000]]]] 0]
    expr {[lindex [dict get $columns B] 0] != [lindex [dict get $columns A] 0]}
} -result 1
