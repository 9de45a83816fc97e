namespace eval ara {}

proc ara::default_bulk {type} {
    dict get {n VSS p VDD} $type
}

proc ara::ring_kind {type} {
    dict get {n ptap p nwell} $type
}

# Stack row groups upwards, every other one mirrored, so that the gate bands
# of a pair of rows face each other.
proc ara::stack_rows {groups} {
    set space [ara::max [ara::r m1,space] [ara::r m2,space] [ara::r li,space] \
                        [ara::r diff,space] [ara::r poly,space]]
    set frag [ara::frag]
    set top ""
    set index 0
    foreach group $groups {
        if {$index % 2} {
            set group [ara::mirror_y $group]
        }
        lassign [ara::bbox $group] x1 y1 x2 y2
        if {$top eq ""} {
            set frag [ara::merge $frag $group]
        } else {
            set frag [ara::merge $frag [ara::move $group 0 [expr {$top + $space - $y1}]]]
        }
        lassign [ara::bbox $frag] x1 y1 x2 top
        incr index
    }
    return $frag
}

proc ara::routed_row {params} {
    set row [ara::finger_row $params]
    set row [ara::route_band $row down]
    ara::route_band $row up
}

# Common-centroid differential pair. Each row holds fingers/rows fingers of
# each side in ABBA order, the next row BAAB, with one dummy at each end.
proc ara::diffpair {params} {
    set who "diffpair"
    ara::check_known $who $params {type w l fingers rows dummies inp inn dp dn tail bulk}
    set type [ara::need_type $who $params]
    ara::need_length $who $params w [ara::kitvalue device $type,wmin]
    ara::need_length $who $params l [ara::kitvalue device $type,lmin]
    set fingers [ara::need_count $who $params fingers]
    set rows [ara::need_count $who $params rows 1 1]
    set dummies [ara::need_count $who $params dummies 0 1]
    if {$fingers % $rows} {
        error "$who: parameter fingers = $fingers per side does not split evenly over $rows rows"
    }
    set each [expr {$fingers / $rows}]
    if {$each % 2} {
        error "$who: parameter fingers = $fingers gives $each per side in each row,\
               and ABBA needs an even count"
    }
    set nets {}
    foreach {name default} [list inp INP inn INN dp DP dn DN tail TAIL \
                                 bulk [ara::default_bulk $type]] {
        dict set nets $name [ara::need_net $who $params $name $default]
    }
    set bulk [dict get $nets bulk]
    set devices [dict create \
        M1 [dict create d [dict get $nets dp] g [dict get $nets inp] s [dict get $nets tail]] \
        M2 [dict create d [dict get $nets dn] g [dict get $nets inn] s [dict get $nets tail]]]

    set groups {}
    for {set r 0} {$r < $rows} {incr r} {
        set unit [expr {$r % 2 ? {M2 M1 M1 M2} : {M1 M2 M2 M1}}]
        set pattern [concat {*}[lrepeat [expr {$each / 2}] $unit]]
        lappend groups [ara::routed_row [dict create type $type \
            w [dict get $params w] l [dict get $params l] pattern $pattern \
            devices $devices dummies $dummies bulk $bulk tag [expr {$r + 1}]]]
    }
    set frag [ara::stack_rows $groups]
    set signals [lmap key {inp inn dp dn tail} {dict get $nets $key}]
    set frag [ara::join_columns $frag $signals]
    set frag [ara::label_tracks $frag $signals]
    ara::guard_ring $frag [list [ara::ring_kind $type]] [list $bulk]
}

# One small device inside a guard ring of the given style:
#   ptap    NMOS in a p-tap ring
#   ntap    PMOS in an n-tap ring in n-well
#   double  NMOS in a p-tap ring inside an n-tap ring
proc ara::guarded_device {params} {
    set who "guard ring"
    ara::check_known $who $params {ring w l d g s vss vdd}
    set ring [ara::need $who $params ring]
    switch -- $ring {
        ptap    { set type n; set kinds {ptap} }
        ntap    { set type p; set kinds {nwell} }
        double  { set type n; set kinds {ptap ntap} }
        default { error "$who: parameter ring = $ring must be ptap, ntap or double" }
    }
    ara::need_length $who $params w [ara::kitvalue device $type,wmin]
    ara::need_length $who $params l [ara::kitvalue device $type,lmin]
    set vss [ara::need_net $who $params vss VSS]
    set vdd [ara::need_net $who $params vdd VDD]
    set signals [lmap {key default} {d D g G s S} {ara::need_net $who $params $key $default}]
    lassign $signals d g s
    set nets [dict get [list ptap [list $vss] ntap [list $vdd] double [list $vss $vdd]] $ring]
    set bulk [lindex $nets 0]
    set frag [ara::routed_row [dict create type $type w [dict get $params w] \
        l [dict get $params l] pattern {M1} dummies 0 bulk $bulk \
        devices [dict create M1 [dict create d $d g $g s $s]]]]
    set frag [ara::label_tracks $frag $signals]
    ara::guard_ring $frag $kinds $nets
}
