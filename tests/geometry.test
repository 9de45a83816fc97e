source [file join [file dirname [info script]] helpers.tcl]

proc shapes_on {frag layer} {
    lmap shape [dict get $frag shapes] {
        if {[lindex $shape 0] ne $layer} continue
        lrange $shape 1 end
    }
}

test via-stack-cuts {a stack from the first to the third metal has one cut of each via's size} -setup sky130 -body {
    set frag [ara::frag]
    ara::via_stack frag 1 3 1000 1000
    list [shapes_on $frag via1] [shapes_on $frag via2]
} -result {{{974 974 1026 1026}} {{972 972 1028 1028}}}

test via-stack-enclosure {the middle metal encloses both cuts by the larger rule on every side} -setup sky130 -body {
    set frag [ara::frag]
    ara::via_stack frag 1 3 1000 1000
    set pads [shapes_on $frag m2]
    lassign [lindex $pads 1] x1 y1 x2 y2
    list [llength $pads] [expr {972 - $x1}] [expr {$y2 - 1028}]
} -result {2 9 9}

test via-stack-nowhere {a stack that does not climb is refused} -setup sky130 -body {
    set frag [ara::frag]
    message_of {ara::via_stack frag 3 3 0 0}
} -result {via stack from metal 3 to metal 3 goes nowhere}

test via-stack-too-high {a stack past the kit's top via is refused} -setup sky130 -body {
    set frag [ara::frag]
    message_of {ara::via_stack frag 1 5 0 0}
} -result {no via above metal 4 in this kit}

test diff-contact-centred {a source/drain contact sits in the middle of its column, inset at the ends} -setup sky130 -body {
    set frag [ara::frag]
    ara::diff_contact frag n 0 56 0 400
    shapes_on $frag n,diffcont
} -result {{11 12 45 388}}

test diff-contact-too-short {diffusion too short for a contact is an error} -setup sky130 -body {
    set frag [ara::frag]
    message_of {ara::diff_contact frag n 0 56 0 50}
} -result {diffusion of 0.25 um is too short for a contact}

test sd-width-short-gate {a short gate widens the column so that poly contacts keep their spacing} -setup sky130 -body {
    list [ara::sd_width 30] [ara::sd_width 100]
} -result {70 56}

test rect-no-area {a rectangle without area is an error} -setup sky130 -body {
    message_of {ara::rect m1 0 0 0 10}
} -result {rectangle on m1 has no area: 0 0 0 10}

test mirror-swaps-sides {mirroring a fragment turns its stubs around} -setup sky130 -body {
    set frag [ara::frag]
    ara::add_stub frag A m1 0 0 10 20 up
    lindex [dict get [ara::mirror_y $frag] stubs] 0
} -result {A m1 0 -20 10 0 down}
