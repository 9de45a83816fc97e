namespace eval ara {}

# Place a cell drawn from child as an instance in the parent, moved by dx
# and dy. Returns the child moved, whose tracks and rings the parent routes
# to; the child's shapes stay in the child's cell.
proc ara::place {fragVar cell child dx dy} {
    upvar 1 $fragVar frag
    set moved [ara::move $child $dx $dy]
    dict lappend frag instances [list $cell {*}[ara::bbox $moved]]
    return $moved
}

# Place the named blocks one above the other, bottom first, each centred
# on x = 0 and gap above the one below. Returns each cell's placed child.
proc ara::stack {fragVar blocks cells gap} {
    upvar 1 $fragVar frag
    set placed {}
    set y 0
    foreach cell $cells {
        set child [dict get $blocks $cell]
        lassign [ara::bbox $child] x1 y1 x2 y2
        dict set placed $cell [ara::place frag $cell $child \
            [expr {-($x1 + $x2) / 2}] [expr {$y - $y1}]]
        set y [expr {$y + $y2 - $y1 + $gap}]
    }
    return $placed
}

# The track of a net in a placed child; index picks one of several.
proc ara::track_of {child net {index 0}} {
    set found [lsearch -all -inline -index 0 [dict get $child tracks] $net]
    if {$index >= [llength $found]} {
        error "no track $index of net $net in the placed cell"
    }
    lrange [lindex $found $index] 1 end
}

proc ara::ring_of {child net} {
    set ring [lsearch -inline -index 1 [ara::optional $child rings {}] $net]
    if {$ring eq ""} {
        error "no guard ring of net $net in the placed cell"
    }
    return $ring
}

proc ara::riser_width {} {
    ara::max [ara::r m3,width] [expr {[ara::r via2,size] + 2 * [ara::r via2,m3_enc]}] \
             [expr {[ara::r via3,size] + 2 * [ara::r via3,enc_dir]}]
}

# A third-metal riser at x joining a net's points, each a track
# {layer x1 y1 x2 y2} reached by a via from second metal, or a ring band
# reached by a stack from first metal, and running over at least span
# {y1 y2} where that is given. Returns the riser's rectangle.
proc ara::riser {fragVar net x points {reach 0} {span {}}} {
    upvar 1 $fragVar frag
    set width [ara::riser_width]
    set half [expr {$width / 2}]
    set ys {}
    foreach point $points {
        lassign $point layer x1 y1 x2 y2
        set cy [expr {($y1 + $y2) / 2}]
        if {$layer eq "m2"} {
            set enc [ara::r via2,enc_dir]
            set cut [ara::square $x $cy [ara::r via2,size]]
            if {[lindex $cut 0] - $enc < $x1 || [lindex $cut 2] + $enc > $x2} {
                error "riser of $net at [ara::um $x] um misses its track"
            }
            ara::via frag 2 $x $cy x y
        } elseif {$layer eq "m1"} {
            # the riser is the third metal, so no pad is padded out to its area
            ara::via_stack frag 1 2 $x $cy
            ara::via frag 2 $x $cy x y
        } else {
            error "riser of $net cannot reach $layer"
        }
        lappend ys $cy
    }
    set y1 [expr {[::tcl::mathfunc::min {*}$ys] - $half - $reach}]
    set y2 [expr {[ara::max {*}$ys] + $half + $reach}]
    if {[llength $span]} {
        set y1 [expr {min($y1, [lindex $span 0])}]
        set y2 [expr {max($y2, [lindex $span 1])}]
    }
    ara::add frag m3 [expr {$x - $half}] $y1 [expr {$x - $half + $width}] $y2
    list m3 [expr {$x - $half}] $y1 [expr {$x - $half + $width}] $y2
}

# The third-metal rectangles of placed cells, as obstacles for risers.
proc ara::obstacles {args} {
    set boxes {}
    foreach child $args {
        foreach shape [dict get $child shapes] {
            if {[lindex $shape 0] eq "m3"} {
                lappend boxes [lrange $shape 1 end]
            }
        }
    }
    return $boxes
}

# The bottom or top band of a ring, as a first-metal point for a riser.
proc ara::ring_bottom {ring} {
    lassign $ring kind net ix1 iy1 ix2 iy2 ox1 oy1 ox2 oy2
    list m1 $ox1 $oy1 $ox2 $iy1
}

proc ara::ring_top {ring} {
    lassign $ring kind net ix1 iy1 ix2 iy2 ox1 oy1 ox2 oy2
    list m1 $ox1 $iy2 $ox2 $oy2
}

# Where a riser may stand on one of its points: inside the track, or inside
# the ring band, with room for its via.
proc ara::riser_room {point} {
    lassign $point layer x1 y1 x2 y2
    if {$layer eq "m2"} {
        set margin [expr {[ara::r via2,size] / 2 + [ara::r via2,enc_dir]}]
    } else {
        set margin [expr {[ara::r via1,size] / 2 + [ara::r via1,enc_dir] + [ara::r m1,space]}]
    }
    list [expr {$x1 + $margin}] [expr {$x2 - $margin}]
}

# Columns for risers. routes is a list of {net points partner}: a net with a
# partner stands mirrored to it about x 0 and runs over the span of both,
# so that the two see the same wiring; a net that is its own partner stands
# at x 0; the others stand as near x 0 as they can. A riser may not come
# within a pitch of another whose span it overlaps, nor within the third
# metal's spacing of an obstacle {x1 y1 x2 y2} (the third metal of the
# placed cells). Those with the least room are placed first. Returns
# net -> {x y1 y2}.
proc ara::riser_columns {routes reach {obstacles {}}} {
    set pitch [expr {[ara::riser_width] + [ara::r m3,space]}]
    set half [expr {[ara::riser_width] / 2}]
    set span {}
    set room {}
    foreach route $routes {
        lassign $route net points
        set low -inf
        set high inf
        set ys {}
        foreach point $points {
            lassign [ara::riser_room $point] left right
            set low [expr {max($low, $left)}]
            set high [expr {min($high, $right)}]
            lassign $point layer x1 y1 x2 y2
            lappend ys [expr {($y1 + $y2) / 2}]
        }
        set extra [expr {[llength $points] == 1 ? $reach : 0}]
        dict set span $net [list [expr {[::tcl::mathfunc::min {*}$ys] - $half - $extra}] \
                                 [expr {[ara::max {*}$ys] + $half + $extra}]]
        dict set room $net [list $low $high]
    }
    set own $span
    foreach route $routes {
        lassign $route net points partner
        if {$partner ne "" && $partner ne $net && [dict exists $own $partner]} {
            lassign [dict get $own $net] a1 a2
            lassign [dict get $own $partner] b1 b2
            dict set span $net [list [expr {min($a1, $b1)}] [expr {max($a2, $b2)}]]
        }
    }

    set order {}
    foreach route $routes {
        lassign $route net points partner
        lassign [dict get $room $net] low high
        set width [expr {$high - $low}]
        if {$partner eq $net} {
            set width -1
        } elseif {$partner ne ""} {
            lassign [dict get $room $partner] low high
            set width [expr {min($width, $high - $low)}]
        }
        lappend order [list $width $route]
    }
    set placed {}
    set done {}
    foreach route [lmap item [lsort -integer -index 0 $order] {lindex $item 1}] {
        lassign $route net points partner
        if {$net in $done} {
            continue
        }
        set found 0
        for {set k 0} {$k < 100 && !$found} {incr k} {
            if {$partner eq $net} {
                if {$k > 0} break
                set tries [list [list $net 0]]
            } elseif {$partner ne ""} {
                if {$k == 0} continue
                set tries [list [list $net [expr {-$k * $pitch}] $partner [expr {$k * $pitch}]]]
            } else {
                set tries [list [list $net [expr {-$k * $pitch}]] [list $net [expr {$k * $pitch}]]]
            }
            foreach try $tries {
                set fits 1
                foreach {name x} $try {
                    lassign [dict get $room $name] low high
                    lassign [dict get $span $name] y1 y2
                    if {$x < $low || $x > $high} {
                        set fits 0
                    }
                    set space [ara::r m3,space]
                    dict for {other spot} $placed {
                        lassign $spot ox oy1 oy2
                        if {abs($x - $ox) < $pitch && $y1 - $space < $oy2 && $oy1 < $y2 + $space} {
                            set fits 0
                        }
                    }
                    foreach box $obstacles {
                        lassign $box bx1 by1 bx2 by2
                        if {$x - $half - $space < $bx2 && $bx1 < $x + $half + $space
                                && $y1 - $space < $by2 && $by1 < $y2 + $space} {
                            set fits 0
                        }
                    }
                }
                if {$fits} {
                    foreach {name x} $try {
                        dict set placed $name [list $x {*}[dict get $span $name]]
                        lappend done $name
                    }
                    set found 1
                    break
                }
            }
        }
        if {!$found} {
            error "no column for the riser of $net"
        }
    }
    return $placed
}

# Risers of every route, in the columns that ara::riser_columns chooses; a
# riser with one point reaches past it, so that its pin has length.
# Returns net -> what ara::riser returns for it.
proc ara::risers {fragVar routes reach {obstacles {}}} {
    upvar 1 $fragVar frag
    set columns [ara::riser_columns $routes $reach $obstacles]
    set pins {}
    foreach route $routes {
        lassign $route net points
        set extra [expr {[llength $points] == 1 ? $reach : 0}]
        lassign [dict get $columns $net] x y1 y2
        dict set pins $net [ara::riser frag $net $x $points $extra [list $y1 $y2]]
    }
    return $pins
}
