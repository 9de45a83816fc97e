namespace eval ara {}

# Wide enough for a via to the first metal below and one to the third above.
proc ara::track_width {} {
    ara::max [ara::r via1,size] [ara::r via2,size] [ara::r m2,width]
}

proc ara::track_pitch {} {
    expr {[ara::track_width] + [ara::r m2,space]}
}

# Extend every stub on one side (up or down) to a track of its net, with a
# wire as wide as the via. Tracks are stacked away from the row in the order
# their nets first appear from the left, and all tracks of the band span the
# same length, at least span about the middle of the stubs.
proc ara::route_band {frag side {span 0}} {
    set mine {}
    set rest {}
    foreach stub [dict get $frag stubs] {
        if {[lindex $stub end] eq $side} {
            lappend mine $stub
        } else {
            lappend rest $stub
        }
    }
    dict set frag stubs $rest
    if {![llength $mine]} {
        return $frag
    }
    set mine [lsort -integer -index 2 $mine]
    set nets {}
    foreach stub $mine {
        set net [lindex $stub 0]
        if {$net ni $nets} {
            lappend nets $net
        }
    }

    set width [ara::track_width]
    set pitch [ara::track_pitch]
    set gap [ara::r m2,space]
    set enc [ara::r via1,enc_dir]
    if {$side eq "down"} {
        set start [expr {[::tcl::mathfunc::min {*}[lmap s $mine {lindex $s 3}]] - $gap}]
    } else {
        set start [expr {[ara::max {*}[lmap s $mine {lindex $s 5}]] + $gap}]
    }
    set tracks {}
    foreach net $nets {
        set k [llength $tracks]
        if {$side eq "down"} {
            set y2 [expr {$start - $k * $pitch}]
            set y1 [expr {$y2 - $width}]
        } else {
            set y1 [expr {$start + $k * $pitch}]
            set y2 [expr {$y1 + $width}]
        }
        dict set tracks $net [list $y1 $y2]
    }

    set left {}
    set right {}
    foreach stub $mine {
        lassign $stub net layer x1 y1 x2 y2
        lassign [dict get $tracks $net] ty1 ty2
        set cx [expr {($x1 + $x2) / 2}]
        set cy [expr {($ty1 + $ty2) / 2}]
        set cut [ara::via frag 1 $cx $cy y x]
        lassign $cut wx1 - wx2
        if {$side eq "down"} {
            ara::add frag $layer $wx1 [expr {[lindex $cut 1] - $enc}] $wx2 $y1
        } else {
            ara::add frag $layer $wx1 $y2 $wx2 [expr {[lindex $cut 3] + $enc}]
        }
        lappend left [expr {[lindex $cut 0] - $enc}]
        lappend right [expr {[lindex $cut 2] + $enc}]
    }
    set x1 [::tcl::mathfunc::min {*}$left]
    set x2 [ara::max {*}$right]
    if {$x2 - $x1 < $span} {
        set middle [expr {($x1 + $x2) / 2}]
        set x1 [expr {$middle - $span / 2}]
        set x2 [expr {$x1 + $span}]
    }
    dict for {net extent} $tracks {
        lassign $extent y1 y2
        ara::add frag m2 $x1 $y1 $x2 $y2
        ara::add_track frag $net m2 $x1 $y1 $x2 $y2
    }
    return $frag
}

# Join the tracks of each listed net that has more than one, with a column
# to the left of everything drawn so far: first metal for second-metal
# tracks and second metal for first-metal ones. Returns the fragment with
# every track of those nets reaching its column.
proc ara::join_columns {frag nets} {
    set width [ara::r via1,size]
    set enc [ara::r via1,enc_dir]
    set pitch [expr {$width + [ara::max [ara::r m1,space] [ara::r m2,space]]}]
    lassign [ara::bbox $frag] bx1
    set x2 [expr {$bx1 - [ara::r m1,space] - $enc}]
    foreach net $nets {
        set mine [lsearch -all -inline -index 0 [dict get $frag tracks] $net]
        if {[llength $mine] < 2} {
            continue
        }
        set x1 [expr {$x2 - $width}]
        set cx [expr {($x1 + $x2) / 2}]
        set ys {}
        set others [lsearch -all -inline -not -index 0 [dict get $frag tracks] $net]
        set moved {}
        set column [expr {[lindex $mine 0 1] eq "m1" ? "m2" : "m1"}]
        foreach track $mine {
            lassign $track name layer tx1 ty1 tx2 ty2
            set cy [expr {($ty1 + $ty2) / 2}]
            if {$layer eq "m2"} {
                set cut [ara::via frag 1 $cx $cy y x]
            } else {
                set cut [ara::via frag 1 $cx $cy x y]
            }
            ara::add frag $layer [expr {[lindex $cut 0] - $enc}] $ty1 $tx2 $ty2
            lappend moved [list $name $layer [expr {[lindex $cut 0] - $enc}] $ty1 $tx2 $ty2]
            lappend ys [expr {[lindex $cut 1] - $enc}] [expr {[lindex $cut 3] + $enc}]
        }
        dict set frag tracks [concat $others $moved]
        ara::add frag $column $x1 [::tcl::mathfunc::min {*}$ys] $x2 [ara::max {*}$ys]
        set x2 [expr {$x2 - $pitch}]
    }
    return $frag
}

# Label each port on the first track of its net.
proc ara::label_tracks {frag nets} {
    foreach net $nets {
        set track [lsearch -inline -index 0 [dict get $frag tracks] $net]
        if {$track eq ""} {
            error "port $net has no track to carry its label"
        }
        ara::add_pin frag {*}$track
    }
    return $frag
}
