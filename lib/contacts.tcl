namespace eval ara {}

# Diffusion contact over one source/drain column, capped with li, mcon and
# first metal, or with li alone when metal is 0. Returns the first-metal
# rectangle. Magic draws a contact as the region its cuts fill and makes
# the cut array itself, so the procedures here paint that region with the
# enclosures the kit table asks for.
proc ara::diff_contact {fragVar type x1 x2 y1 y2 {metal 1}} {
    upvar 1 $fragVar frag
    set size [ara::r cont,size]
    set end [ara::r cont,diff_enc_dir]
    set width [expr {$x2 - $x1}]
    if {$width < $size + 2 * [ara::r cont,diff_enc]} {
        error "diffusion column of [ara::um $width] um is too narrow for a contact"
    }
    set cx1 [expr {$x1 + ($width - $size) / 2}]
    set cx2 [expr {$cx1 + $size}]
    set cy1 [expr {$y1 + $end}]
    set cy2 [expr {$y2 - $end}]
    if {$cy2 - $cy1 < $size} {
        error "diffusion of [ara::um [expr {$y2 - $y1}]] um is too short for a contact"
    }
    set li [ara::r li,cont_enc_dir]
    set m1 [ara::r m1,mcon_enc]
    set m1dir [ara::r m1,mcon_enc_dir]
    ara::add frag li $cx1 [expr {$cy1 - $li}] $cx2 [expr {$cy2 + $li}]
    ara::add frag $type,diffcont $cx1 $cy1 $cx2 $cy2
    if {!$metal} {
        return {}
    }
    ara::add frag mcon $cx1 $cy1 $cx2 $cy2
    set box [list [expr {$cx1 - $m1}] [expr {$cy1 - $m1dir}] \
                  [expr {$cx2 + $m1}] [expr {$cy2 + $m1dir}]]
    ara::add frag m1 {*}$box
    return $box
}

# Width of the poly contact for a gate of length l, with the parity of l so
# that the contact stays centred on the gate.
proc ara::polycont_width {l} {
    set size [ara::r cont,size]
    set width [expr {max($size, $l - 2 * [ara::r polycont,poly_enc])}]
    if {($l - $width) % 2} {
        incr width
    }
    return $width
}

# Poly contact with its poly pad, li, mcon and first metal, on a gate from
# gx1 to gx2, with the cut's lower edge at y1. Returns the first-metal rectangle.
proc ara::poly_contact {fragVar gx1 gx2 y1} {
    upvar 1 $fragVar frag
    set l [expr {$gx2 - $gx1}]
    set width [ara::polycont_width $l]
    set cx1 [expr {$gx1 + ($l - $width) / 2}]
    set cx2 [expr {$cx1 + $width}]
    set cy2 [expr {$y1 + [ara::r cont,size]}]
    set enc [ara::r polycont,poly_enc]
    set encdir [ara::r polycont,poly_enc_dir]
    set li [ara::r li,cont_enc_dir]
    set m1 [ara::r m1,mcon_enc]
    set m1dir [ara::r m1,mcon_enc_dir]
    ara::add frag poly [expr {min($gx1, $cx1 - $enc)}] [expr {$y1 - $encdir}] \
        [expr {max($gx2, $cx2 + $enc)}] [expr {$cy2 + $encdir}]
    ara::add frag li [expr {$cx1 - $li}] $y1 [expr {$cx2 + $li}] $cy2
    ara::add frag polycont $cx1 $y1 $cx2 $cy2
    ara::add frag mcon $cx1 $y1 $cx2 $cy2
    set metal [list [expr {$cx1 - $m1dir}] [expr {$y1 - $m1}] \
                   [expr {$cx2 + $m1dir}] [expr {$cy2 + $m1}]]
    ara::add frag m1 {*}$metal
    return $metal
}

# Smallest pitch of side-by-side poly contacts, their li and first metal.
proc ara::polycont_pitch {l} {
    set width [ara::polycont_width $l]
    set poly [expr {max($l, $width + 2 * [ara::r polycont,poly_enc]) + [ara::r poly,space]}]
    set li [expr {$width + 2 * [ara::r li,cont_enc_dir] + [ara::r li,space]}]
    set m1 [expr {$width + 2 * [ara::r m1,mcon_enc_dir] + [ara::r m1,space]}]
    ara::max $poly $li $m1
}

# Via between metal level k and k+1 (1 is the first metal), centred on a
# point, with each metal carried past the cut along the axis given for it.
proc ara::via {fragVar level cx cy {lower_axis y} {upper_axis x}} {
    upvar 1 $fragVar frag
    set vias [ara::kitvalue stack vias]
    set metals [ara::kitvalue stack metals]
    if {$level < 1 || $level > [llength $vias]} {
        error "no via above metal $level in this kit"
    }
    set name [lindex $vias [expr {$level - 1}]]
    set size [ara::r $name,size]
    set enc [ara::r $name,enc_dir]
    set cut [ara::square $cx $cy $size]
    foreach {metal axis} [list [lindex $metals [expr {$level - 1}]] $lower_axis \
                               [lindex $metals $level] $upper_axis] {
        if {$axis eq "x"} {
            ara::add frag $metal {*}[ara::grow $cut $enc 0]
        } else {
            ara::add frag $metal {*}[ara::grow $cut 0 $enc]
        }
    }
    ara::add frag $name {*}$cut
    return $cut
}

# Vias from metal level `from` up to level `to`, stacked on one point. Each
# metal gets a square pad that encloses its cuts on every side and holds
# the metal's least area.
proc ara::via_stack {fragVar from to cx cy} {
    upvar 1 $fragVar frag
    if {$to <= $from} {
        error "via stack from metal $from to metal $to goes nowhere"
    }
    set vias [ara::kitvalue stack vias]
    set metals [ara::kitvalue stack metals]
    for {set level $from} {$level < $to} {incr level} {
        set name [lindex $vias [expr {$level - 1}]]
        if {$name eq ""} {
            error "no via above metal $level in this kit"
        }
        set cut [ara::square $cx $cy [ara::r $name,size]]
        set enc [ara::r $name,enc_dir]
        foreach metal [lrange $metals [expr {$level - 1}] $level] {
            set pad [ara::grow $cut $enc]
            set side [expr {[lindex $pad 2] - [lindex $pad 0]}]
            set area [expr {[ara::kitvalue rule $metal,area] / [ara::kitvalue kit grid] ** 2}]
            set least [ara::max [ara::r $metal,width] [expr {int(ceil(sqrt($area) - 1e-6))}]]
            if {$side < $least} {
                incr least [expr {($least - $side) % 2}]
                set pad [ara::grow $pad [expr {($least - $side) / 2}]]
            }
            ara::add frag $metal {*}$pad
        }
        ara::add frag $name {*}$cut
    }
}

# Straight tap band with a contact strip along its middle, li and first
# metal over it. The strip stops `inset` short of each end.
proc ara::tap_band {fragVar kind x1 y1 x2 y2 inset} {
    upvar 1 $fragVar frag
    ara::add frag $kind $x1 $y1 $x2 $y2
    ara::add frag li $x1 $y1 $x2 $y2
    ara::add frag m1 $x1 $y1 $x2 $y2
    set size [ara::r cont,size]
    if {$x2 - $x1 >= $y2 - $y1} {
        set c1 [expr {$y1 + ($y2 - $y1 - $size) / 2}]
        set strip [list [expr {$x1 + $inset}] $c1 [expr {$x2 - $inset}] [expr {$c1 + $size}]]
        set length [expr {$x2 - $x1 - 2 * $inset}]
    } else {
        set c1 [expr {$x1 + ($x2 - $x1 - $size) / 2}]
        set strip [list $c1 [expr {$y1 + $inset}] [expr {$c1 + $size}] [expr {$y2 - $inset}]]
        set length [expr {$y2 - $y1 - 2 * $inset}]
    }
    if {$length < $size} {
        return
    }
    ara::add frag ${kind}cont {*}$strip
    ara::add frag mcon {*}$strip
}
