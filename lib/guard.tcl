namespace eval ara {}

proc ara::ring_band {kind} {
    set band [ara::r tap,width]
    if {$kind eq "ntap"} {
        set band [ara::max $band [expr {[ara::r nwell,width] - 2 * [ara::r nwell,ntap_enc]}]]
    }
    return $band
}

# Paint one ring of a kind between an inner and an outer rectangle.
proc ara::ring {fragVar kind inner outer} {
    upvar 1 $fragVar frag
    lassign $inner ix1 iy1 ix2 iy2
    lassign $outer ox1 oy1 ox2 oy2
    set layer [dict get {ptap ptap nwell ntap ntap ntap} $kind]
    set band [expr {$ix1 - $ox1}]
    set end [ara::r cont,tap_enc_dir]
    ara::tap_band frag $layer $ox1 $oy1 $ox2 $iy1 [expr {$band + $end}]
    ara::tap_band frag $layer $ox1 $iy2 $ox2 $oy2 [expr {$band + $end}]
    ara::tap_band frag $layer $ox1 $iy1 $ix1 $iy2 $end
    ara::tap_band frag $layer $ix2 $iy1 $ox2 $iy2 $end

    set enc [ara::r nwell,ntap_enc]
    if {$kind eq "nwell"} {
        ara::add frag nwell {*}[ara::grow $outer $enc]
    } elseif {$kind eq "ntap"} {
        lassign [ara::grow $outer $enc] wx1 wy1 wx2 wy2
        lassign [ara::grow $inner [expr {-$enc}]] vx1 vy1 vx2 vy2
        ara::add frag nwell $wx1 $wy1 $wx2 $vy1
        ara::add frag nwell $wx1 $vy2 $wx2 $wy2
        ara::add frag nwell $wx1 $vy1 $vx1 $vy2
        ara::add frag nwell $vx2 $vy1 $wx2 $vy2
    }
}

# What a ring keeps its distance from, by the layers that carry it.
set ara::ring_groups {
    ndiff {n,diff n,diffcont n,gate}
    pdiff {p,diff p,diffcont p,gate}
    ptap  {ptap ptapcont}
    ntap  {ntap ntapcont}
    nwell {nwell}
}

# Least distance from each layer group inside a ring to its tap band. An
# ntap ring's n-well reaches inwards by ntap_enc and stays a well of its
# own, because a well inside may be biased from another net.
proc ara::ring_keepout {kind} {
    set enc [ara::r nwell,ntap_enc]
    set tap [ara::r tap,diff_space]
    switch -- $kind {
        ptap {
            dict create nwell [ara::r nwell,ptap_space] \
                ndiff $tap pdiff $tap ptap $tap ntap $tap
        }
        ntap {
            dict create ptap [expr {[ara::r nwell,ptap_space] + $enc}] \
                ndiff [expr {[ara::r nwell,ndiff_space] + $enc}] \
                nwell [expr {[ara::r nwell,space] + $enc}] pdiff $tap ntap $tap
        }
        nwell {
            dict create pdiff $tap ntap $tap
        }
    }
}

# Inner edge of a new ring of a kind around everything in the fragment.
# Every layer but the n-well keeps one clearance, and each layer group its
# own distance on top. Placed cells are taken to hold every layer.
proc ara::ring_inner {frag kind} {
    variable ring_groups
    set clear [ara::max [ara::r tap,diff_space] [ara::r li,space] [ara::r m1,space] \
                        [ara::r poly,diff_space]]
    set layers [ara::layers_of $frag]
    set placed [lmap inst [ara::optional $frag instances {}] {lrange $inst 1 4}]
    set drawn [ara::enclose [ara::layer_box $frag [lsearch -all -inline -not -exact $layers nwell]] \
        {*}$placed]
    if {$drawn eq ""} {
        error "guard ring: the fragment holds nothing but n-well to put a ring around"
    }
    set inner [ara::grow $drawn $clear]
    dict for {group distance} [ara::ring_keepout $kind] {
        set box [ara::enclose [ara::layer_box $frag [dict get $ring_groups $group]] {*}$placed]
        if {$box ne ""} {
            set inner [ara::enclose $inner [ara::grow $box $distance]]
        }
    }
    return $inner
}

# An nwell ring fills its inside, so it may enclose only what sits in an
# n-well anyway.
proc ara::check_nwell_inside {who frag} {
    variable ring_groups
    set held {}
    foreach {group what} {ndiff n-diffusion ptap p-tap nwell "an n-well"} {
        if {[ara::layer_box $frag [dict get $ring_groups $group]] ne ""} {
            lappend held $what
        }
    }
    if {[llength [ara::optional $frag instances {}]]} {
        lappend held "placed cells, whose layers it does not see"
    }
    if {[llength $held] > 1} {
        set held [list "[join [lrange $held 0 end-1] {, }] or [lindex $held end]"]
    }
    if {[llength $held]} {
        error "$who: an nwell ring fills its inside with n-well, so it cannot enclose\
               [lindex $held 0]; use an ntap ring"
    }
}

# Rings around everything in the fragment, of these kinds:
#   ptap   p-tap ring on the substrate
#   nwell  n-tap ring in an n-well that also covers everything inside it
#   ntap   n-tap ring in an n-well ring of its own, for an outer collector ring
# kinds and nets are parallel lists, innermost first. Each ring keeps the
# kit's distances from what is already inside it, earlier rings included.
# Tracks of a ring's net are carried onto that ring's first metal at both
# ends; the ring's net is labelled on its left side.
proc ara::guard_ring {frag kinds nets} {
    set who "guard ring"
    if {[llength $kinds] == 0 || [llength $kinds] != [llength $nets]} {
        error "$who: needs one net for each ring kind, got kinds {$kinds} and nets {$nets}"
    }
    foreach kind $kinds {
        if {$kind ni {ptap nwell ntap}} {
            error "$who: ring kind $kind is not ptap, nwell or ntap"
        }
    }
    if {[lsearch -exact [lrange $kinds 1 end] nwell] >= 0} {
        error "$who: an nwell ring fills its inside, so only the innermost ring can be one"
    }
    set enc [ara::r via1,enc_dir]
    foreach kind $kinds net $nets {
        if {$kind eq "nwell"} {
            ara::check_nwell_inside $who $frag
        }
        set inner [ara::ring_inner $frag $kind]
        set outer [ara::grow $inner [ara::ring_band $kind]]
        ara::ring frag $kind $inner $outer

        # carry this net's tracks onto the ring
        set kept {}
        foreach track [dict get $frag tracks] {
            lassign $track tnet layer tx1 ty1 tx2 ty2
            if {$tnet ne $net} {
                lappend kept $track
                continue
            }
            if {$layer eq "m1"} {
                foreach ring [ara::optional $frag rings {}] {
                    if {[lindex $ring 1] ne $net} {
                        error "$who: the first-metal track of $net would cross the\
                               [lindex $ring 0] ring of [lindex $ring 1] to reach its own ring"
                    }
                }
                set tx1 [expr {([lindex $outer 0] + [lindex $inner 0]) / 2}]
                set tx2 [expr {([lindex $outer 2] + [lindex $inner 2]) / 2}]
            } else {
                set cy [expr {($ty1 + $ty2) / 2}]
                set left [ara::via frag 1 [expr {([lindex $outer 0] + [lindex $inner 0]) / 2}] $cy y x]
                set right [ara::via frag 1 [expr {([lindex $outer 2] + [lindex $inner 2]) / 2}] $cy y x]
                set tx1 [expr {[lindex $left 0] - $enc}]
                set tx2 [expr {[lindex $right 2] + $enc}]
            }
            ara::add frag $layer $tx1 $ty1 $tx2 $ty2
            lappend kept [list $tnet $layer $tx1 $ty1 $tx2 $ty2]
        }
        dict set frag tracks $kept
        ara::add_pin frag $net m1 [lindex $outer 0] [lindex $inner 1] [lindex $inner 0] [lindex $inner 3]
        dict lappend frag rings [list $kind $net {*}$inner {*}$outer]
    }
    return $frag
}
