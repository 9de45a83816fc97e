source [file join [file dirname [info script]] helpers.tcl]

# Violations that Magic's full DRC style finds in a drawn cell, as pairs of
# rule and count. Every rule of the style is kept, since today's cells are
# clean in it. The style is put back afterwards.
proc drc_violations {cell frag} {
    set dir [file join $::project_dir build test rings]
    file mkdir $dir
    ara::emit $cell $frag $dir
    set before [drc list style]
    drc style drc(full)
    if {[drc list style] ne "drc(full)"} {
        error "Magic has no drc(full) style for this kit"
    }
    set failed [catch {
        load $cell -silent
        if {[cellname list self] ne $cell} {
            error "cell $cell did not load"
        }
        set factor [ara::magic_factor]
        box values {*}[lmap v [ara::grow [ara::bbox $frag] 100] {expr {$v * $factor}}]
        drc check
        drc catchup
        set found {}
        foreach {why boxes} [drc listall why] {
            lappend found $why [llength $boxes]
        }
        set found
    } result]
    drc style $before
    if {$failed} {
        error "DRC of $cell did not run: $result"
    }
    return $found
}

# A ring of a kind drawn directly, dx and dy grid steps inside the place
# that the library chooses for it.
proc ring_inside {frag kind dx {dy ""}} {
    if {$dy eq ""} {
        set dy $dx
    }
    set inner [ara::grow [ara::ring_inner $frag $kind] [expr {-$dx}] [expr {-$dy}]]
    ara::ring frag $kind $inner [ara::grow $inner [ara::ring_band $kind]]
    return $frag
}

set ring_prims {
    npair    {diffpair {type n w 2 l 0.5 fingers 2 rows 1}}
    ppair    {diffpair {type p w 2 l 1 fingers 4 rows 2}}
    mirror   {mirror {type n w 2 l 1 outputs {O {net OUT ratio 1}} rows {{R O O R}}}}
    tgate    {tgate {wn 0.42 wp 0.42}}
    gptap    {guarded_device {ring ptap w 1 l 0.5}}
    gntap    {guarded_device {ring ntap w 1 l 0.5}}
    gdouble  {guarded_device {ring double w 1 l 0.5}}
    caparray {caparray {unit 2 map {AB}}}
    matched  {matched {type p w 1 l 1 rows {{A B} {B A}} ports {X Y}
                       devices {A {d X g G1 s T} B {d Y g G2 s T}}}}
    stack    {matched {type n w 0.42 l 1 rows {{A B C}} ports {OUT G} local {X1 X2}
                       devices {A {d OUT g G s X1} B {d X1 g G s X2} C {d X2 g G s VSS}}}}
}
set pmos_row {type p w 1 l 0.5 pattern {M1} dummies 0 bulk VDD devices {M1 {d D g G s S}}}

# Bare NMOS fingers with a contacted p-tap band 2 um above them, which meets the
# latch-up rule (a p-tap within 15 um of n-diffusion) and leaves the
# n-diffusion nearest the ring on the left and right.
proc nmos_row {} {
    set row [ara::routed_row {type n w 1 l 0.5 pattern {M1} dummies 0 bulk VSS
        devices {M1 {d D g G s S}}}]
    set row [ara::label_tracks $row {D G S}]
    lassign [ara::bbox $row] x1 y1 x2 y2
    ara::tap_band row ptap $x1 [expr {$y2 + 400}] $x2 [expr {$y2 + 460}] [ara::r cont,tap_enc_dir]
    return $row
}

# EVERY RING AROUND EVERY PRIMITIVE
foreach {name spec} $ring_prims {
    foreach {kind net} {ptap VSS ntap VDD} {
        test ring-$kind-$name "a $kind ring around $name is clean in DRC" -setup sky130 -body {
            drc_violations ring_${kind}_$name [ara::ringed [dict create inner $spec kinds $kind nets $net]]
        } -result {}
    }
}

set nwell_refusals {
    npair    {n-diffusion or p-tap}
    ppair    {an n-well}
    mirror   {n-diffusion or p-tap}
    tgate    {n-diffusion, p-tap or an n-well}
    gptap    {n-diffusion or p-tap}
    gntap    {an n-well}
    gdouble  {n-diffusion, p-tap or an n-well}
    caparray {p-tap}
    matched  {an n-well}
    stack    {n-diffusion or p-tap}
}
foreach {name spec} $ring_prims {
    test ring-nwell-$name "an nwell ring around $name is refused" -setup sky130 -body {
        message_of {ara::ringed [dict create inner $spec kinds nwell nets VDD]}
    } -result "guard ring: an nwell ring fills its inside with n-well, so it cannot enclose\
               [dict get $nwell_refusals $name]; use an ntap ring"
}

test ring-nwell-pmos-row {an nwell ring around bare PMOS fingers is clean in DRC} -setup sky130 -body {
    drc_violations ring_nwell_prow [ara::guard_ring [ara::routed_row $pmos_row] {nwell} {VDD}]
} -result {}

test ring-ntap-nmos-row {an ntap ring around bare NMOS fingers is clean in DRC} -setup sky130 -body {
    drc_violations ring_ntap_nrow [ara::guard_ring [nmos_row] {ntap} {VDD}]
} -result {}

test ring-nwell-placed {an nwell ring cannot see into placed cells} -setup sky130 -body {
    set frag [ara::frag]
    dict set frag instances {{inner 0 0 400 400}}
    message_of {ara::guard_ring $frag {nwell} {VDD}}
} -result {guard ring: an nwell ring fills its inside with n-well, so it cannot enclose placed cells, whose layers it does not see; use an ntap ring}

# ONE GRID STEP PAST EACH SPACING
test ring-ntap-ptap-limit {an n-tap ring one step nearer a p-tap ring breaks the n-well to p-tap spacing} -setup sky130 -body {
    set frag [ara::guarded_device {ring ptap w 1 l 0.5}]
    drc_violations ring_limit_ntap_ptap [ring_inside $frag ntap 1]
} -result {{P-tap spacing to N-well < 26 (diff/tap.11)} 22}

test ring-ntap-nwell-limit {an n-tap ring one step nearer another n-well breaks the well spacing} -setup sky130 -body {
    set frag [ara::guarded_device {ring ntap w 1 l 0.5}]
    drc_violations ring_limit_ntap_nwell [ring_inside $frag ntap 1]
} -result {{N-well spacing < 254 (nwell.2a)} 6}

test ring-ntap-ndiff-limit {an n-tap ring one step nearer n-diffusion at its sides breaks its spacing to n-well} -setup sky130 -body {
    drc_violations ring_limit_ntap_ndiff [ring_inside [nmos_row] ntap 1 0]
} -result {{N-Diffusion spacing to N-well < 68 (diff/tap.9)} 7}

test ring-ptap-nwell-limit {a p-tap ring one step nearer an n-well breaks the p-tap to n-well spacing} -setup sky130 -body {
    set frag [ara::guarded_device {ring ntap w 1 l 0.5}]
    drc_violations ring_limit_ptap_nwell [ring_inside $frag ptap 1]
} -result {{P-tap spacing to N-well < 26 (diff/tap.11)} 10}

test ring-ptap-ptap-limit {a p-tap ring one step nearer another p-tap ring breaks the tap spacing} -setup sky130 -body {
    set frag [ara::guarded_device {ring ptap w 1 l 0.5}]
    drc_violations ring_limit_ptap_ptap [ring_inside $frag ptap 1]
} -result {{Diffusion spacing < 54 (diff/tap.3)} 22}

# PLACE OF A RING
# A p-tap and an n-diffusion square, each on one side, in both orders: the
# ntap ring keeps 0.31 um from the p-tap and 0.52 um from the n-diffusion.
test ring-inner-ptap-left {each side of an ntap ring keeps the distance of what is nearest it} -setup sky130 -body {
    set frag [ara::frag]
    ara::add frag ptap 0 0 100 100
    ara::add frag n,diff 1000 0 1100 100
    ara::ring_inner $frag ntap
} -result {-62 -104 1204 204}

test ring-inner-ptap-right {the same with the p-tap and the n-diffusion swapped} -setup sky130 -body {
    set frag [ara::frag]
    ara::add frag n,diff 0 0 100 100
    ara::add frag ptap 1000 0 1100 100
    ara::ring_inner $frag ntap
} -result {-104 -104 1162 204}

test ring-inner-metal-only {metal alone keeps the clearance of the tap to diffusion} -setup sky130 -body {
    set frag [ara::frag]
    ara::add frag m2 0 0 100 100
    ara::ring_inner $frag ntap
} -result {-54 -54 154 154}

test ring-double-unchanged {the n-tap ring of the double style keeps 0.31 um from the p-tap ring} -setup sky130 -body {
    set rings [dict get [ara::guarded_device {ring double w 1 l 0.5}] rings]
    lassign [lindex $rings 0] - - - - - - ox1 oy1 ox2 oy2
    lassign [lindex $rings 1] - - ix1 iy1 ix2 iy2
    list [expr {$ox1 - $ix1}] [expr {$oy1 - $iy1}] [expr {$ix2 - $ox2}] [expr {$iy2 - $oy2}]
} -result {62 62 62 62}

# TRACKS CARRIED ACROSS RINGS
test ring-first-metal-track {a first-metal track cannot cross an inner ring of another net} -setup sky130 -body {
    message_of {ara::guard_ring [ara::caparray {unit 2 map {AB}}] {ntap} {A}}
} -result {guard ring: the first-metal track of A would cross the ptap ring of VSS to reach its own ring}

test ring-layer-box-none {a fragment without a layer has no box on it} -setup sky130 -body {
    set frag [ara::frag]
    ara::add frag m1 0 0 10 10
    list [ara::layer_box $frag {nwell}] [ara::layer_box $frag {m1 m2}]
} -result {{} {0 0 10 10}}
