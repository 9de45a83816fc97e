namespace eval ara {}

# Source/drain net of every diffusion column, left to right, turning each
# finger so that neighbours share a net. A dummy (-) takes whatever net the
# finger on either side brings, and a finger turns its drain towards a
# dummy where it can. Returns "" when none fits.
proc ara::ShareFrom {pattern devices index left} {
    if {$index == [llength $pattern]} {
        return [list $left]
    }
    set next [lindex $pattern [expr {$index + 1}]]
    if {[lindex $pattern $index] eq "-"} {
        set far [expr {$next eq "-" ? [dict get $devices - s] : ""}]
        set rest [ara::ShareFrom $pattern $devices [expr {$index + 1}] $far]
        if {$rest eq ""} {
            return ""
        }
        return [concat [list $left] $rest]
    }
    set spec [dict get $devices [lindex $pattern $index]]
    set d [dict get $spec d]
    set s [dict get $spec s]
    set turns [list $d $s $s $d]
    if {$next eq "-"} {
        set turns [list $s $d $d $s]
    }
    foreach {near far} $turns {
        if {$left ne "" && $near ne $left} {
            continue
        }
        set rest [ara::ShareFrom $pattern $devices [expr {$index + 1}] $far]
        if {$rest ne ""} {
            return [concat [list $near] $rest]
        }
    }
    return ""
}

proc ara::share_diffusion {who pattern devices} {
    set columns [ara::ShareFrom $pattern $devices 0 ""]
    if {$columns eq ""} {
        error "$who: fingers [join $pattern] cannot share diffusion,\
               some neighbours have no source or drain net in common"
    }
    return $columns
}

# Width of a source/drain column: room for the contact beside each gate and
# for the poly contacts of neighbouring gates. Keeps the contact centred.
proc ara::sd_width {l} {
    set size [ara::r cont,size]
    set width [expr {max($size + 2 * [ara::r cont,gate_space], \
                         [ara::r diff,gate_ext], [ara::polycont_pitch $l] - $l)}]
    if {($width - $size) % 2} {
        incr width
    }
    return $width
}

# Parameters:
#   type n|p, w and l of one finger in um, pattern (device name per finger),
#   devices (name -> d, g and s nets, and l where a device has a length of
#   its own), dummies per end (default 1, each as long as its neighbour),
#   bulk net, rail net for the dummies' gates and outer diffusion
#   (default bulk), tag added to dummy names, local nets (see below), who
#   names the row in messages.
# A - in the pattern is a dummy between two fingers, as long as the finger
# on its left, with its gate on the rail. It keeps the drains of unlike
# nets apart in one diffusion, and one device DI<tag> stands for the
# dummies between each pair of nets.
# A local net is joined by the diffusion alone. It must be exactly one
# column of the row with a finger on each side and no gate, and that column
# keeps its contact and li but gets no first metal and no stub.
# The diffusion runs from y 0 to w with its first column at x 0. Each column
# leaves a first-metal stub downwards and each gate one upwards.
proc ara::finger_row {params} {
    set who [ara::optional $params who "finger row"]
    ara::check_known $who $params {who type w l pattern devices dummies bulk rail tag local}
    set type [ara::need_type $who $params]
    set w [ara::need_length $who $params w [ara::kitvalue device $type,wmin]]
    set l [ara::need_length $who $params l [ara::kitvalue device $type,lmin]]
    set pattern [ara::need $who $params pattern]
    set devices [ara::need $who $params devices]
    set dummies [ara::need_count $who $params dummies 0 1]
    set bulk [ara::need_net $who $params bulk]
    set rail [ara::need_net $who $params rail $bulk]
    set tag [ara::optional $params tag ""]
    set local [ara::optional $params local {}]
    if {[llength $pattern] == 0} {
        error "$who: parameter pattern is empty, a row needs at least one finger"
    }
    if {[dict exists $devices -]} {
        error "$who: parameter devices names a device -, which marks a dummy in the pattern"
    }
    if {"-" in [list [lindex $pattern 0] [lindex $pattern end]]} {
        error "$who: pattern [join $pattern] begins or ends with a dummy (-),\
               but parameter dummies places those at the row ends"
    }
    dict set devices - [dict create d $rail g $rail s $rail]
    set lengths {}
    foreach name $pattern {
        if {$name eq "-"} {
            lappend lengths [lindex $lengths end]
            continue
        }
        if {![dict exists $devices $name]} {
            error "$who: pattern names device $name, which devices does not define"
        }
        set spec [dict get $devices $name]
        foreach terminal {d g s} {
            ara::need_net "$who, device $name" $spec $terminal
        }
        if {[dict exists $spec l]} {
            lappend lengths [ara::need_length "$who, device $name" $spec l \
                [ara::kitvalue device $type,lmin]]
        } else {
            lappend lengths $l
        }
    }

    set inner [ara::share_diffusion $who $pattern $devices]
    set ends [dict create L $dummies R $dummies]
    set columns [concat [lrepeat [dict get $ends L] $rail] $inner [lrepeat [dict get $ends R] $rail]]
    set gates [concat [lrepeat [dict get $ends L] $rail] \
                      [lmap name $pattern {dict get $devices $name g}] \
                      [lrepeat [dict get $ends R] $rail]]
    set lengths [concat [lrepeat [dict get $ends L] [lindex $lengths 0]] $lengths \
                        [lrepeat [dict get $ends R] [lindex $lengths end]]]
    ara::check_local $who $pattern $devices $columns $gates [dict get $ends L] $local
    set model [ara::kitvalue device $type,model]
    set wum [ara::um $w]
    set frag [ara::frag]

    # devices, with the dummy next to each end sharing that end's net
    set index [dict get $ends L]
    set position 0
    set between {}
    foreach name $pattern {
        set lum [ara::um [lindex $lengths $index]]
        if {$name eq "-"} {
            set sides [lsort [lrange $inner $position [expr {$position + 1}]]]
            if {![dict exists $between $sides]} {
                set count [dict size $between]
                dict set between $sides DI$tag[expr {$count ? "_[incr count]" : ""}]
            }
            ara::add_device frag [dict get $between $sides] [dict create type $type \
                model $model d [lindex $sides 0] g $rail s [lindex $sides 1] \
                b $bulk w $wum l $lum nf 1]
        } else {
            set spec [dict get $devices $name]
            ara::add_device frag $name [dict create type $type model $model \
                d [dict get $spec d] g [dict get $spec g] s [dict get $spec s] \
                b $bulk w $wum l $lum nf 1]
        }
        incr index
        incr position
    }
    foreach {side net} [list L [lindex $inner 0] R [lindex $inner end]] {
        set count [dict get $ends $side]
        set lum [ara::um [lindex $lengths [expr {$side eq "L" ? 0 : "end"}]]]
        if {$count > 0} {
            ara::add_device frag D$side$tag [dict create type $type model $model \
                d $net g $rail s $rail b $bulk w $wum l $lum nf 1]
        }
        if {$count > 1} {
            ara::add_device frag D$side${tag}X [dict create type $type model $model \
                d $rail g $rail s $rail b $bulk w $wum l $lum nf [expr {$count - 1}]]
        }
    }

    # column widths: each column suits the gates on both its sides
    set count [llength $gates]
    set widths {}
    for {set i 0} {$i <= $count} {incr i} {
        set near [lrange $lengths [expr {max($i - 1, 0)}] [expr {min($i, $count - 1)}]]
        lappend widths [ara::max {*}[lmap length $near {ara::sd_width $length}]]
    }

    # diffusion, gates and poly
    set endcap [ara::r poly,endcap]
    set padrow [expr {$w + [ara::r polycont,${type}diff_space]}]
    set x 0
    set starts {}
    for {set i 0} {$i < $count} {incr i} {
        lappend starts $x
        set gx1 [expr {$x + [lindex $widths $i]}]
        set gx2 [expr {$gx1 + [lindex $lengths $i]}]
        ara::add frag poly $gx1 [expr {-$endcap}] $gx2 $padrow
        ara::add frag $type,gate $gx1 0 $gx2 $w
        set metal [ara::poly_contact frag $gx1 $gx2 $padrow]
        ara::add_stub frag [lindex $gates $i] m1 {*}$metal up
        set x $gx2
    }
    lappend starts $x
    ara::add frag $type,diff 0 0 [expr {$x + [lindex $widths end]}] $w

    # source and drain contacts
    for {set i 0} {$i <= $count} {incr i} {
        set x1 [lindex $starts $i]
        set net [lindex $columns $i]
        set joined [expr {$net ni $local}]
        set metal [ara::diff_contact frag $type $x1 [expr {$x1 + [lindex $widths $i]}] 0 $w $joined]
        if {$joined} {
            ara::add_stub frag $net m1 {*}$metal down
        }
    }
    return $frag
}

# Each local net must be one column of the row, between two fingers that
# are not dummies, and no gate.
proc ara::check_local {who pattern devices columns gates ends local} {
    foreach net $local {
        set found [lsearch -all -exact $columns $net]
        set shared 0
        if {[llength $found] == 1} {
            set i [lindex $found 0]
            set left [expr {$i - 1 - $ends}]
            set right [expr {$i - $ends}]
            set shared [expr {$left >= 0 && $right < [llength $pattern]
                              && [lindex $pattern $left] ne "-" && [lindex $pattern $right] ne "-"}]
        }
        if {!$shared || $net in $gates} {
            error "$who: local net $net is not the shared diffusion of exactly two\
                   neighbouring fingers in one row"
        }
    }
}
