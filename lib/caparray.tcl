namespace eval ara {}

# Common-centroid array of MIM unit capacitors. map gives the active sites,
# one string per row from the top, one letter per site naming its group; a
# ring of dummy units (device CDUM) surrounds them. All top plates of the active units
# form the common plate TOP. The bottom plates of each group are joined on
# a first-metal bus per row, reached from every unit by the same tab, via
# and second-metal stub, so that each unit carries equal wiring.
proc ara::caparray {params} {
    set who "capacitor array"
    ara::check_known $who $params {map unit strap top vss}
    set map [ara::need $who $params map]
    set unit [ara::need_length $who $params unit [ara::kitvalue rule mim,width]]
    set strap [ara::grid [ara::optional $params strap 1.0] "strap"]
    set top [ara::need_net $who $params top TOP]
    set vss [ara::need_net $who $params vss VSS]
    if {![llength $map]} {
        error "$who: parameter map is empty"
    }
    set columns [string length [lindex $map 0]]
    set groups {}
    foreach line $map {
        if {[string length $line] != $columns} {
            error "$who: rows of map differ in length: [join $map { }]"
        }
        foreach letter [split $line ""] {
            if {![string is upper $letter]} {
                error "$who: site '$letter' in map is not a group letter A to Z"
            }
            dict incr groups $letter
        }
    }
    set groups [dict create {*}[lsort -stride 2 -index 0 $groups]]
    if {[dict exists $groups $top] || [dict exists $groups $vss]} {
        error "$who: a group letter clashes with the net $top or $vss"
    }

    # site grid with the dummy ring, row 0 at the bottom
    set cols [expr {$columns + 2}]
    set rows [expr {[llength $map] + 2}]
    set site {}
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $cols} {incr i} {
            set net $vss
            if {$i > 0 && $i < $cols - 1 && $j > 0 && $j < $rows - 1} {
                set net [string index [lindex $map [expr {$rows - 2 - $j}]] [expr {$i - 1}]]
            }
            dict set site $i,$j $net
        }
    }

    # pitch: a bottom plate, or the tab below it, keeps m3_space from the
    # neighbouring unit's MIM
    set enc [ara::r mim,m3_enc]
    set keep [ara::r mim,m3_space]
    set v2 [ara::r via2,size]
    set v2enc [ara::r via2,m3_enc]
    set tab_depth [expr {[ara::r mim,via2_space] + $v2 + $v2enc}]
    set tab_width [expr {$v2 + 2 * $v2enc}]
    set px [expr {$unit + $enc + $keep}]
    set py [expr {$unit + $tab_depth + $keep}]

    # bus slots under each row: one per group, then the dummies' net
    set nets [concat [dict keys $groups] [list $vss]]
    set v1 [ara::r via1,size]
    set v1enc [ara::r via1,enc_dir]
    set bus_pitch [expr {$v1 + [ara::max [ara::r m1,space] [ara::r m2,space]]}]
    set bus_base [expr {[ara::r m1,space]}]
    set slot {}
    set index 0
    foreach net $nets {
        dict set slot $net [expr {$bus_base + $index * $bus_pitch}]
        incr index
    }
    set stub_top [expr {$bus_base + ($index - 1) * $bus_pitch + $v1 + $v1enc}]
    if {$stub_top > $unit} {
        error "$who: [llength $nets] buses do not fit under a unit of [ara::um $unit] um"
    }

    set frag [ara::frag]
    set cont [ara::r mim,cont_enc]
    set m4enc [ara::r mim,m4_enc]
    set model [ara::kitvalue device mim,model]
    set uum [ara::um $unit]
    set width [expr {($cols - 1) * $px + $unit}]
    for {set j 0} {$j < $rows} {incr j} {
        set y0 [expr {$j * $py}]
        set present {}
        for {set i 0} {$i < $cols} {incr i} {
            set x0 [expr {$i * $px}]
            set net [dict get $site $i,$j]
            if {$net ni $present} {
                lappend present $net
            }

            # unit: MIM, bottom plate with its tab, top-plate contact
            ara::add frag mim $x0 $y0 [expr {$x0 + $unit}] [expr {$y0 + $unit}]
            ara::add frag m3 [expr {$x0 - $enc}] [expr {$y0 - $enc}] \
                [expr {$x0 + $unit + $enc}] [expr {$y0 + $unit + $enc}]
            set tx1 [expr {$x0 - $enc}]
            ara::add frag m3 $tx1 [expr {$y0 - $tab_depth}] [expr {$tx1 + $tab_width}] [expr {$y0 - $enc}]
            ara::add frag mimcont [expr {$x0 + $cont}] [expr {$y0 + $cont}] \
                [expr {$x0 + $unit - $cont}] [expr {$y0 + $unit - $cont}]
            ara::add frag m4 [expr {$x0 + $cont - $m4enc}] [expr {$y0 + $cont - $m4enc}] \
                [expr {$x0 + $unit - $cont + $m4enc}] [expr {$y0 + $unit - $cont + $m4enc}]

            # tab via and stub down to the buses, the same for every unit
            set vx1 [expr {$tx1 + $v2enc}]
            set vy1 [expr {$y0 - $tab_depth + $v2enc}]
            ara::add frag via2 $vx1 $vy1 [expr {$vx1 + $v2}] [expr {$vy1 + $v2}]
            ara::add frag m2 $vx1 [expr {$vy1 - [ara::r via2,enc_dir]}] [expr {$vx1 + $v2}] [expr {$y0 + $stub_top}]
            set cx [expr {$vx1 + $v2 / 2}]
            ara::via frag 1 $cx [expr {$y0 + [dict get $slot $net] + $v1 / 2}] x y

            if {$net eq $vss} {
                ara::add_device frag CDUM [dict create type mim model $model \
                    top $vss bottom $vss w $uum l $uum m 1]
            } else {
                ara::add_device frag C$net [dict create type mim model $model \
                    top $top bottom $net w $uum l $uum m 1]
            }
        }

        # buses of the nets with units in this row, across the array
        foreach net $nets {
            if {$net ni $present} {
                continue
            }
            set by1 [expr {$y0 + [dict get $slot $net]}]
            set bx1 [expr {-$enc}]
            set bx2 [expr {$width + $enc}]
            ara::add frag m1 $bx1 $by1 $bx2 [expr {$by1 + $v1}]
            ara::add_track frag $net m1 $bx1 $by1 $bx2 [expr {$by1 + $v1}]
        }
    }

    # top-plate straps: the active units form TOP, the dummy ring its own mesh
    set half [expr {$strap / 2}]
    set inset [expr {$cont - $m4enc}]
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $cols} {incr i} {
            set here [dict get $site $i,$j]
            set x0 [expr {$i * $px}]
            set y0 [expr {$j * $py}]
            if {$i + 1 < $cols} {
                set right [dict get $site [expr {$i + 1}],$j]
                if {($here eq $vss) == ($right eq $vss)} {
                    set cy [expr {$y0 + $unit / 2}]
                    ara::add frag m4 [expr {$x0 + $unit - $inset}] [expr {$cy - $half}] \
                        [expr {$x0 + $px + $inset}] [expr {$cy - $half + $strap}]
                }
            }
            if {$j + 1 < $rows} {
                set above [dict get $site $i,[expr {$j + 1}]]
                if {($here eq $vss) == ($above eq $vss)} {
                    set cx [expr {$x0 + $unit / 2}]
                    ara::add frag m4 [expr {$cx - $half}] [expr {$y0 + $unit - $inset}] \
                        [expr {$cx - $half + $strap}] [expr {$y0 + $py + $inset}]
                }
            }
        }
    }

    # dummy top plates down to the dummies' bus beside the right column
    set stack [expr {$width + $keep + [ara::r via3,size]}]
    foreach j [list 0 [expr {$rows - 1}]] {
        set y0 [expr {$j * $py}]
        set cy [expr {$y0 + [dict get $slot $vss] + $v1 / 2}]
        ara::add frag m4 [expr {$width - $inset}] [expr {$cy - $half}] $stack [expr {$cy - $half + $strap}]
        ara::via_stack frag 1 [expr {[llength [ara::kitvalue stack metals]]}] $stack $cy
    }

    # ports: TOP on the first active unit's plate, groups on their buses
    set first [lsearch -exact -not [dict values $site] $vss]
    lassign [split [lindex [dict keys $site] $first] ,] i j
    set x0 [expr {$i * $px}]
    set y0 [expr {$j * $py}]
    ara::add_pin frag $top m4 [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
        [expr {$x0 + $unit - $inset}] [expr {$y0 + $unit - $inset}]
    set signals [dict keys $groups]
    set frag [ara::join_columns $frag $signals]
    set frag [ara::label_tracks $frag $signals]
    ara::guard_ring $frag {ptap} [list $vss]
}

# MIM capacitors side by side, each with plates of its own: caps gives each
# capacitor's top and bottom net, in order. Both plates reach second-metal
# tracks in a band above the capacitors, the bottom plate by a third-metal
# tab at the outer side of the unit and the top plate by a fourth-metal
# strap and a via stack, so that nothing else in third metal comes within
# m3_space of a MIM. The top plates' tracks come first, between two tracks
# of the ground net, so that each top plate has the same neighbours; the
# bottom plates' tracks follow. The tracks carry the ports.
proc ara::capacitors {params} {
    set who "capacitors"
    ara::check_known $who $params {unit caps vss}
    set unit [ara::need_length $who $params unit [ara::kitvalue rule mim,width]]
    set caps [ara::need $who $params caps]
    set vss [ara::need_net $who $params vss VSS]
    if {![llength $caps] || [llength $caps] % 2} {
        error "$who: parameter caps must pair each capacitor with its top and bottom nets"
    }
    set enc [ara::r mim,m3_enc]
    set keep [ara::r mim,m3_space]
    set cont [ara::r mim,cont_enc]
    set m4enc [ara::r mim,m4_enc]
    set width [ara::riser_width]
    set pitch [expr {$unit + 2 * $enc + $keep + $width}]
    set model [ara::kitvalue device mim,model]
    set uum [ara::um $unit]
    set count [expr {[llength $caps] / 2}]

    # band of tracks, clear of every MIM by m3_space and a via pad
    set pad [ara::max [expr {[ara::r via3,size] + 2 * [ara::r via3,enc_dir]}] \
        [expr {int(ceil(sqrt([ara::kitvalue rule m3,area]) / [ara::kitvalue kit grid] - 1e-6))}]]
    set base [expr {$unit + $keep + $pad}]
    set track_pitch [ara::track_pitch]
    set frag [ara::frag]
    set ports {}
    set index 0
    set tops {}
    set bottoms {}
    dict for {name spec} $caps {
        set top [ara::need_net "$who, capacitor $name" $spec top]
        set bottom [ara::need_net "$who, capacitor $name" $spec bottom]
        set x0 [expr {$index * $pitch}]
        ara::add frag mim $x0 0 [expr {$x0 + $unit}] $unit
        ara::add frag m3 [expr {$x0 - $enc}] [expr {-$enc}] [expr {$x0 + $unit + $enc}] [expr {$unit + $enc}]
        ara::add frag mimcont [expr {$x0 + $cont}] $cont [expr {$x0 + $unit - $cont}] [expr {$unit - $cont}]
        ara::add frag m4 [expr {$x0 + $cont - $m4enc}] [expr {$cont - $m4enc}] \
            [expr {$x0 + $unit - $cont + $m4enc}] [expr {$unit - $cont + $m4enc}]
        ara::add_device frag $name [dict create type mim model $model \
            top $top bottom $bottom w $uum l $uum m 1]

        # the first capacitor's tab is on its left, the others' on their right
        if {$index == 0} {
            set tab [expr {$x0 - $enc + $width / 2}]
        } else {
            set tab [expr {$x0 + $unit + $enc - $width / 2}]
        }
        lappend tops [list $top [expr {$x0 + $unit / 2}] m4]
        lappend bottoms [list $bottom $tab m3]
        lappend ports $top $bottom
        incr index
    }
    set stubs [concat [list [list $vss {} {}]] $tops [list [list $vss {} {}]] $bottoms]

    set left [expr {-$enc}]
    set right [expr {($count - 1) * $pitch + $unit + $enc}]
    set k 0
    foreach stub $stubs {
        lassign $stub net x layer
        set ty1 [expr {$base + $k * $track_pitch}]
        set ty2 [expr {$ty1 + [ara::track_width]}]
        set cy [expr {($ty1 + $ty2) / 2}]
        ara::add frag m2 $left $ty1 $right $ty2
        ara::add_track frag $net m2 $left $ty1 $right $ty2
        set half [expr {$width / 2}]
        if {$layer eq ""} {
            # a shield, carried onto the guard ring with the ground net
        } elseif {$layer eq "m3"} {
            ara::add frag m3 [expr {$x - $half}] [expr {$unit + $enc}] [expr {$x + $half}] [expr {$cy + $half}]
            ara::via frag 2 $x $cy x y
        } else {
            ara::add frag m4 [expr {$x - $half}] [expr {$unit - $cont}] [expr {$x + $half}] [expr {$cy + $half}]
            # the second metal stays as narrow as the track
            ara::via frag 2 $x $cy x y
            ara::via_stack frag 3 4 $x $cy
        }
        incr k
    }
    set frag [ara::label_tracks $frag $ports]
    ara::guard_ring $frag {ptap} [list $vss]
}
