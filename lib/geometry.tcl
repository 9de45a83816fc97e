namespace eval ara {}

# A fragment, in whole grid steps:
#   shapes   {layer x1 y1 x2 y2} ...
#   pins     {net layer x1 y1 x2 y2} ...        labelled ports
#   tracks   {net layer x1 y1 x2 y2} ...        routing tracks, by net
#   stubs    {net layer x1 y1 x2 y2 side} ...   wire ends that a router extends
#   devices  name -> {type model d g s b w l nf}, or for a MIM unit
#            {type mim model top bottom w l m}
#   ports    ordered port names
#   rings    {kind net inner outer} of each guard ring, innermost first
#   instances {cell x1 y1 x2 y2} of each placed cell, by its bounding box
#   labels   {net layer x1 y1 x2 y2} ...        named nets that are not ports
proc ara::frag {} {
    dict create shapes {} pins {} tracks {} stubs {} devices {} ports {}
}

proc ara::rect {layer x1 y1 x2 y2} {
    foreach v [list $x1 $y1 $x2 $y2] {
        if {![string is integer -strict $v]} {
            error "rectangle on $layer has a coordinate '$v' off the grid"
        }
    }
    if {$x2 < $x1} { lassign [list $x2 $x1] x1 x2 }
    if {$y2 < $y1} { lassign [list $y2 $y1] y1 y2 }
    if {$x1 == $x2 || $y1 == $y2} {
        error "rectangle on $layer has no area: $x1 $y1 $x2 $y2"
    }
    list $layer $x1 $y1 $x2 $y2
}

proc ara::add {fragVar layer x1 y1 x2 y2} {
    upvar 1 $fragVar frag
    dict lappend frag shapes [ara::rect $layer $x1 $y1 $x2 $y2]
}

proc ara::add_pin {fragVar net layer x1 y1 x2 y2} {
    upvar 1 $fragVar frag
    lassign [ara::rect $layer $x1 $y1 $x2 $y2] layer x1 y1 x2 y2
    dict lappend frag pins [list $net $layer $x1 $y1 $x2 $y2]
    if {$net ni [dict get $frag ports]} {
        dict lappend frag ports $net
    }
}

# A label that names a net for benches to probe, without making it a port.
proc ara::add_label {fragVar net layer x1 y1 x2 y2} {
    upvar 1 $fragVar frag
    lassign [ara::rect $layer $x1 $y1 $x2 $y2] layer x1 y1 x2 y2
    dict lappend frag labels [list $net $layer $x1 $y1 $x2 $y2]
}

proc ara::add_track {fragVar net layer x1 y1 x2 y2} {
    upvar 1 $fragVar frag
    lassign [ara::rect $layer $x1 $y1 $x2 $y2] layer x1 y1 x2 y2
    dict lappend frag tracks [list $net $layer $x1 $y1 $x2 $y2]
}

proc ara::add_stub {fragVar net layer x1 y1 x2 y2 side} {
    upvar 1 $fragVar frag
    lassign [ara::rect $layer $x1 $y1 $x2 $y2] layer x1 y1 x2 y2
    dict lappend frag stubs [list $net $layer $x1 $y1 $x2 $y2 $side]
}

proc ara::add_device {fragVar name spec} {
    upvar 1 $fragVar frag
    set devices [dict get $frag devices]
    if {[dict exists $devices $name]} {
        set old [dict get $devices $name]
        set count [expr {[dict get $spec type] eq "mim" ? "m" : "nf"}]
        foreach key [dict keys $spec] {
            if {$key ne $count && [dict get $old $key] ne [dict get $spec $key]} {
                error "device $name is drawn twice with different $key"
            }
        }
        dict set old $count [expr {[dict get $old $count] + [dict get $spec $count]}]
        dict set devices $name $old
    } else {
        dict set devices $name $spec
    }
    dict set frag devices $devices
}

# Bounding box of shapes, optionally of some layers only; the boxes of
# placed instances always count.
proc ara::bbox {frag {layers {}}} {
    if {![llength $layers]} {
        set layers [ara::layers_of $frag]
    }
    set box [ara::layer_box $frag $layers]
    foreach inst [ara::optional $frag instances {}] {
        set box [ara::enclose $box [lrange $inst 1 4]]
    }
    if {$box eq ""} {
        error "bounding box of an empty fragment"
    }
    return $box
}

# Layers of the shapes, pins and tracks of a fragment.
proc ara::layers_of {frag} {
    lsort -unique [concat [lmap shape [dict get $frag shapes] {lindex $shape 0}] \
        [lmap pin [dict get $frag pins] {lindex $pin 1}] \
        [lmap track [dict get $frag tracks] {lindex $track 1}]]
}

# Bounding box of the shapes, pins and tracks on some layers, or "" when
# there are none. Placed instances are not looked into.
proc ara::layer_box {frag layers} {
    set box ""
    foreach key {shapes pins tracks} {
        foreach item [dict get $frag $key] {
            if {$key eq "shapes"} {
                lassign $item layer x1 y1 x2 y2
            } else {
                lassign $item net layer x1 y1 x2 y2
            }
            if {$layer in $layers} {
                set box [ara::enclose $box [list $x1 $y1 $x2 $y2]]
            }
        }
    }
    return $box
}

# Smallest rectangle holding every rectangle given; "" entries are skipped.
proc ara::enclose {args} {
    set out ""
    foreach rect $args {
        if {$rect eq ""} {
            continue
        }
        if {$out eq ""} {
            set out $rect
            continue
        }
        lassign $out bx1 by1 bx2 by2
        lassign $rect x1 y1 x2 y2
        set out [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
                      [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
    }
    return $out
}

# Apply x' = sx*x + dx, y' = sy*y + dy to every rectangle of a fragment.
proc ara::transform {frag sx sy dx dy} {
    set out $frag
    foreach {key offset} {shapes 1 pins 2 tracks 2 stubs 2} {
        set moved {}
        foreach item [dict get $frag $key] {
            lassign [lrange $item $offset [expr {$offset + 3}]] x1 y1 x2 y2
            set nx1 [expr {$sx * $x1 + $dx}]
            set nx2 [expr {$sx * $x2 + $dx}]
            set ny1 [expr {$sy * $y1 + $dy}]
            set ny2 [expr {$sy * $y2 + $dy}]
            set item [lreplace $item $offset [expr {$offset + 3}] \
                [expr {min($nx1, $nx2)}] [expr {min($ny1, $ny2)}] \
                [expr {max($nx1, $nx2)}] [expr {max($ny1, $ny2)}]]
            if {$key eq "stubs" && $sy < 0} {
                set side [lindex $item end]
                set item [lreplace $item end end [dict get {up down down up} $side]]
            }
            lappend moved $item
        }
        dict set out $key $moved
    }
    set moved {}
    foreach ring [ara::optional $frag rings {}] {
        lassign $ring kind net
        set boxes {}
        foreach {x1 y1 x2 y2} [lrange $ring 2 end] {
            set nx1 [expr {$sx * $x1 + $dx}]
            set nx2 [expr {$sx * $x2 + $dx}]
            set ny1 [expr {$sy * $y1 + $dy}]
            set ny2 [expr {$sy * $y2 + $dy}]
            lappend boxes [expr {min($nx1, $nx2)}] [expr {min($ny1, $ny2)}] \
                          [expr {max($nx1, $nx2)}] [expr {max($ny1, $ny2)}]
        }
        lappend moved [list $kind $net {*}$boxes]
    }
    dict set out rings $moved
    if {[llength [ara::optional $frag instances {}]]} {
        if {$sx != 1 || $sy != 1} {
            error "a fragment with placed cells can only be moved, not mirrored"
        }
        dict set out instances [lmap inst [dict get $frag instances] {
            lassign $inst cell x1 y1 x2 y2
            list $cell [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
        }]
    }
    return $out
}

proc ara::move {frag dx dy} {
    ara::transform $frag 1 1 $dx $dy
}

proc ara::mirror_y {frag} {
    ara::transform $frag 1 -1 0 0
}

proc ara::mirror_x {frag} {
    ara::transform $frag -1 1 0 0
}

proc ara::merge {frag args} {
    set out $frag
    foreach other $args {
        foreach key {shapes pins tracks stubs} {
            dict set out $key [concat [dict get $out $key] [dict get $other $key]]
        }
        dict for {name spec} [dict get $other devices] {
            ara::add_device out $name $spec
        }
        foreach port [dict get $other ports] {
            if {$port ni [dict get $out ports]} {
                dict lappend out ports $port
            }
        }
    }
    return $out
}

# Grow a rectangle by dx and dy on each side.
proc ara::grow {rect dx {dy ""}} {
    if {$dy eq ""} { set dy $dx }
    lassign $rect x1 y1 x2 y2
    list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

# A square of the given size centred on a point, kept on the grid.
proc ara::square {cx cy size} {
    set x1 [expr {$cx - $size / 2}]
    set y1 [expr {$cy - $size / 2}]
    list $x1 $y1 [expr {$x1 + $size}] [expr {$y1 + $size}]
}
