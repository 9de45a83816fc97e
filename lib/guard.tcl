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

# Rings around everything in the fragment, of these kinds:
#   ptap   p-tap ring on the substrate
#   nwell  n-tap ring in an n-well that also covers everything inside it
#   ntap   n-tap ring in an n-well ring of its own, for an outer collector ring
# kinds and nets are parallel lists, innermost first. Tracks of a ring's net are carried onto that
# ring's first metal at both ends; the ring's net is labelled on its left side.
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
    set clear [ara::max [ara::r tap,diff_space] [ara::r li,space] [ara::r m1,space] \
                        [ara::r poly,diff_space]]
    set inner [ara::grow [ara::bbox $frag] $clear]
    set enc [ara::r via1,enc_dir]
    set previous ""
    foreach kind $kinds net $nets {
        if {$previous ne ""} {
            if {$previous eq "ptap" && $kind eq "ptap"} {
                set gap [ara::r tap,diff_space]
            } else {
                set gap [expr {[ara::r nwell,ptap_space] + [ara::r nwell,ntap_enc]}]
            }
            set inner [ara::grow $outer $gap]
        }
        set band [ara::ring_band $kind]
        set outer [ara::grow $inner $band]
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
        set previous $kind
    }
    return $frag
}
