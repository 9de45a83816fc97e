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

# A finger row with its tracks; span (um) is the least length of a track.
proc ara::routed_row {params} {
    set span [ara::grid [ara::optional $params span 0] span]
    set row [ara::finger_row [dict remove $params span]]
    set row [ara::route_band $row down $span]
    ara::route_band $row up $span
}

# Common-centroid differential pair. Each row holds fingers/rows fingers of
# each side in ABBA order, the next row BAAB, with one dummy at each end.
# Both drains see the same junction and neighbours, and the row ends are
# TAIL. With a multiple of four fingers a side in a row, each letter is two
# fingers that share their drain (AABBBBAA). Otherwise every finger has a
# drain column of its own, and a dummy on the rail stands between each DP
# and DN column.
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
        if {$each % 4 == 0} {
            set unit [expr {$r % 2 ? {M2 M2 M1 M1 M1 M1 M2 M2} : {M1 M1 M2 M2 M2 M2 M1 M1}}]
            set pattern [concat {*}[lrepeat [expr {$each / 4}] $unit]]
        } else {
            set unit [expr {$r % 2 ? {M2 - M1 M1 - M2} : {M1 - M2 M2 - M1}}]
            set pattern [concat {*}[lrepeat [expr {$each / 2}] $unit]]
        }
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

# A primitive inside further guard rings, such as an n-tap collector ring
# around a pair in its p-tap ring. inner is the primitive's procedure and
# its parameters; kinds and nets give the rings from the inside out.
proc ara::ringed {params} {
    set who "ringed"
    ara::check_known $who $params {inner kinds nets}
    set inner [ara::need $who $params inner]
    set kinds [ara::need $who $params kinds]
    set nets [ara::need $who $params nets]
    set primitives {diffpair guarded_device matched mirror tgate caparray capacitors ringed}
    if {[llength $inner] != 2 || [lindex $inner 0] ni $primitives} {
        error "$who: parameter inner must be a primitive ([join $primitives {, }])\
               and its parameters, not '$inner'"
    }
    lassign $inner procedure settings
    foreach net $nets {
        ara::need_net $who [dict create nets $net] nets
    }
    ara::guard_ring [ara::$procedure $settings] $kinds $nets
}

# Matched devices of one type in rows inside a guard ring. devices gives
# each device's d, g and s nets (and l where it differs from the row's), rows
# the finger pattern of each row, so the common-centroid placement is the
# caller's. widths gives a row a finger width other than w, dummies the
# dummy count at each end, for all rows or as a list with one per row, span
# the least length of its tracks. ports lists the nets labelled, in netlist
# order, before the bulk. local lists nets that the shared diffusion of two
# neighbouring fingers joins, with no track.
proc ara::matched {params} {
    set who [ara::optional $params who "matched devices"]
    ara::check_known $who $params {who type w l devices rows widths span dummies bulk ports local}
    set type [ara::need_type $who $params]
    ara::need_length $who $params w [ara::kitvalue device $type,wmin]
    ara::need_length $who $params l [ara::kitvalue device $type,lmin]
    set bulk [ara::need_net $who $params bulk [ara::default_bulk $type]]
    set devices [ara::need $who $params devices]
    set rows [ara::need $who $params rows]
    set ports [ara::need $who $params ports]
    if {![llength $rows]} {
        error "$who: parameter rows is empty, it needs at least one row"
    }
    set dummies [ara::optional $params dummies 1]
    if {[llength $dummies] == 1} {
        set dummies [lrepeat [llength $rows] $dummies]
    } elseif {[llength $dummies] != [llength $rows]} {
        error "$who: parameter dummies gives [llength $dummies] counts for [llength $rows] rows"
    }
    set widths [ara::optional $params widths {}]
    if {[llength $widths] && [llength $widths] != [llength $rows]} {
        error "$who: parameter widths gives [llength $widths] widths for [llength $rows] rows"
    }
    set local [ara::optional $params local {}]
    set within [ara::local_rows $who $devices $rows $local [concat $ports [list $bulk]]]

    set groups {}
    set index 0
    foreach pattern $rows {
        set w [dict get $params w]
        if {[llength $widths]} {
            set w [lindex $widths $index]
        }
        lappend groups [ara::routed_row [dict create type $type w $w \
            l [dict get $params l] pattern $pattern devices $devices \
            dummies [lindex $dummies $index] bulk $bulk tag [incr index] \
            span [ara::optional $params span 0] local [lindex $within $index-1] \
            who "$who, row $index"]]
    }
    # every net in more than one row is joined, port or not
    set nets {}
    dict for {name spec} $devices {
        foreach terminal {d g s} {
            set net [dict get $spec $terminal]
            if {$net ne $bulk && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    set frag [ara::stack_rows $groups]
    set frag [ara::join_columns $frag $nets]
    set frag [ara::label_tracks $frag $ports]
    ara::guard_ring $frag [list [ara::ring_kind $type]] [list $bulk]
}

# The local nets of each row. A local net must be in the devices of exactly
# one row, and neither a port nor the bulk, which need a track.
proc ara::local_rows {who devices rows local ports} {
    set within [lrepeat [llength $rows] {}]
    foreach net $local {
        if {$net in $ports} {
            error "$who: local net $net is a port or the bulk, which needs a track"
        }
        set found {}
        set index 0
        foreach pattern $rows {
            incr index
            foreach name $pattern {
                if {![dict exists $devices $name]} {
                    continue
                }
                set spec [dict get $devices $name]
                if {$net in [list [dict get $spec d] [dict get $spec g] [dict get $spec s]]} {
                    lappend found $index
                    break
                }
            }
        }
        if {[llength $found] > 1} {
            error "$who: local net $net appears in rows [join [lrange $found 0 end-1] {, }]\
                   and [lindex $found end], but the diffusion joins it within one row only"
        }
        if {![llength $found]} {
            error "$who: local net $net is not the shared diffusion of exactly two\
                   neighbouring fingers in one row"
        }
        set k [expr {[lindex $found 0] - 1}]
        lset within $k [concat [lindex $within $k] [list $net]]
    }
    return $within
}

# Ratioed current mirror. The reference R is diode connected; each output
# mirrors it with the ratio of its finger count to R's.
proc ara::mirror {params} {
    set who "mirror"
    ara::check_known $who $params {type w l ref outputs rows dummies source bulk}
    set type [ara::need_type $who $params]
    set ref [ara::need_net $who $params ref IN]
    set bulk [ara::need_net $who $params bulk [ara::default_bulk $type]]
    set source [ara::need_net $who $params source $bulk]
    set outputs [ara::need $who $params outputs]
    set rows [ara::need $who $params rows]
    if {![llength $outputs] || [llength $outputs] % 2} {
        error "$who: parameter outputs must pair each output device with its net and ratio"
    }
    if {![llength $rows]} {
        error "$who: parameter rows is empty, a mirror needs at least one row"
    }

    set devices [dict create R [dict create d $ref g $ref s $source]]
    set ports [list $ref]
    set taken [dict create $bulk "the bulk net" $source "the source net" $ref "the reference net"]
    dict for {name spec} $outputs {
        if {$name eq "R"} {
            error "$who: output device R clashes with the reference"
        }
        set net [ara::need_net "$who, output $name" $spec net]
        if {[dict exists $taken $net]} {
            error "$who: parameter outputs puts output $name on $net, which is [dict get $taken $net]"
        }
        dict set taken $net "the net of output $name"
        set ratio [ara::need "$who, output $name" $spec ratio]
        if {![string is double -strict $ratio] || $ratio <= 0} {
            error "$who: output $name has ratio $ratio, which is not a positive number"
        }
        dict set devices $name [dict create d $net g $ref s $source]
        lappend ports $net
    }
    if {$source ne $bulk} {
        lappend ports $source
    }

    # finger counts must give the ratios
    set counts [dict map {name spec} $devices {expr 0}]
    foreach pattern $rows {
        foreach name $pattern {
            if {![dict exists $counts $name]} {
                error "$who: rows name device $name, which is neither R nor an output"
            }
            dict incr counts $name
        }
    }
    set unit [dict get $counts R]
    if {$unit == 0} {
        error "$who: rows hold no finger of the reference R"
    }
    dict for {name spec} $outputs {
        set want [expr {[dict get $spec ratio] * $unit}]
        if {abs([dict get $counts $name] - $want) > 1e-9} {
            error "$who: output $name has [dict get $counts $name] fingers,\
                   and ratio [dict get $spec ratio] to R's $unit needs [ara::number $want]"
        }
    }

    set params [dict remove $params ref outputs source]
    ara::matched [dict merge $params [dict create who $who devices $devices ports $ports]]
}

# Transmission gate: an NMOS switch driven by CLK in a p-tap ring below a
# PMOS switch driven by CLKB in an n-well ring, joined at A and B. With
# half_dummies, a two-finger switch gets one dummy finger, shorted and
# driven by the other clock, on each of its sides.
proc ara::tgate {params} {
    set who "transmission gate"
    ara::check_known $who $params {wn wp ln lp fingers half_dummies a b clk clkb vdd vss}
    set fingers [ara::need_count $who $params fingers 1 1]
    set half [ara::need_count $who $params half_dummies 0 0]
    if {$half > 1} {
        error "$who: parameter half_dummies = $half must be 0 or 1"
    }
    if {$half && $fingers != 2} {
        error "$who: half-size dummies need a two-finger switch, not fingers = $fingers"
    }
    set nets {}
    foreach {key default} {a A b B clk CLK clkb CLKB vdd VDD vss VSS} {
        dict set nets $key [ara::need_net $who $params $key $default]
    }
    dict with nets {}

    set halves {}
    foreach {type on off bulk w l} [list n $clk $clkb $vss wn ln p $clkb $clk $vdd wp lp] {
        set least [ara::kitvalue device $type,lmin]
        if {![dict exists $params $l]} {
            dict set params $l $least
        }
        ara::need_length $who $params $w [ara::kitvalue device $type,wmin]
        ara::need_length $who $params $l $least
        set name M[string toupper $type]
        set devices [dict create $name [dict create d $b g $on s $a]]
        if {$half} {
            dict set devices H[string toupper $type]A [dict create d $a g $off s $a]
            dict set devices H[string toupper $type]B [dict create d $b g $off s $b]
            set pattern [list H[string toupper $type]A $name H[string toupper $type]B $name]
        } else {
            set pattern [lrepeat $fingers $name]
        }
        set row [ara::routed_row [dict create type $type w [dict get $params $w] \
            l [dict get $params $l] pattern $pattern devices $devices dummies 0 bulk $bulk]]
        lappend halves [ara::guard_ring $row [list [ara::ring_kind $type]] [list $bulk]]
    }

    # PMOS half above the NMOS half, clear of the p-tap ring
    lassign $halves lower upper
    set gap [ara::max [ara::r nwell,ptap_space] [ara::r m1,space] [ara::r m2,space]]
    lassign [ara::bbox $lower] - - - top
    lassign [ara::bbox $upper] - bottom
    set frag [ara::merge $lower [ara::move $upper 0 [expr {$top + $gap - $bottom}]]]
    set signals [list $a $b $clk $clkb]
    set frag [ara::join_columns $frag $signals]
    set pins [dict get $frag pins]
    dict set frag pins {}
    dict set frag ports {}
    set frag [ara::label_tracks $frag $signals]
    foreach pin $pins {
        ara::add_pin frag {*}$pin
    }
    return $frag
}
