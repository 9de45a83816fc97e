# Devices of phase k, whose NOR takes input and feedback, as name -> role
# and device. The clock inverter goes with phase 1, whose NOR takes CLKB.
proc clockgen_devices {k input feedback} {
    set devices {}
    foreach {type rail} {n VSS p DVDD} {
        set suffix [string toupper $type]
        foreach {name role d g s} [list \
                DL${k}A delay DL${k}A N$k $rail \
                DL${k}B delay DL${k}B DL${k}A $rail \
                DL${k}C delay DL${k}C DL${k}B $rail \
                DL${k}D delay DL${k}D DL${k}C $rail \
                SH$k shaper X$k DL${k}B $rail \
                BF$k buffer Y$k X$k $rail \
                DR$k drive P$k X$k $rail \
                DR${k}B drive P${k}B Y$k $rail \
                SH${k}D shaper XD$k DL${k}D $rail \
                BF${k}D buffer F$k XD$k $rail \
                DR${k}D drive P${k}D XD$k $rail \
                DR${k}DB drive P${k}DB F$k $rail] {
            dict set devices $name$suffix [list ${role}_$type [dict create d $d g $g s $s]]
        }
    }

    # NOR: NMOS in parallel, PMOS in series with the feedback at the output
    foreach {name role d g s} [list R${k}NA nor_n N$k $input VSS R${k}NB nor_n N$k $feedback VSS \
            R${k}PA nor_p M$k $input DVDD R${k}PB nor_p N$k $feedback M$k] {
        dict set devices $name [list $role [dict create d $d g $g s $s]]
    }
    if {$k == 1} {
        dict set devices CKN [list clock_n [dict create d CLKB g CLK s VSS]]
        dict set devices CKP [list clock_p [dict create d CLKB g CLK s DVDD]]
    }
    return $devices
}

# A matched block of the devices named in rows. Every device is one finger,
# and the devices of a row share its w. The ports are the block's nets but
# the rail and the NOR's inner node.
proc clockgen_block {sizes who type devices rows span} {
    set rail [dict get {n VSS p DVDD} $type]
    set mine {}
    set widths {}
    set ports {}
    foreach row $rows {
        set w ""
        foreach name $row {
            lassign [dict get $devices $name] role device
            set params [dict get $sizes $role]
            if {[dict get $params fingers] != 1} {
                error "clockgen: role $role is drawn as one finger"
            }
            if {$w eq ""} {
                set w [dict get $params w]
            } elseif {[dict get $params w] != $w} {
                error "clockgen: $who row {$row} shares one w, but role $role has\
                       [dict get $params w] against $w"
            }
            dict set mine $name [dict merge $device [dict create l [dict get $params l]]]
            foreach terminal {d g s} {
                set net [dict get $device $terminal]
                if {$net ne $rail && ![string match M? $net] && $net ni $ports} {
                    lappend ports $net
                }
            }
        }
        lappend widths $w
    }
    set params [dict create who "clockgen $who" type $type w [lindex $widths 0] \
        l [dict get $sizes nor_$type l] dummies 0 span $span \
        devices $mine rows $rows widths $widths ports $ports]
    if {$type eq "p"} {
        dict set params bulk DVDD
    }
    ara::matched $params
}

# Blocks of phase k: the NOR and delay line (line), and the buffers (out).
proc clockgen_blocks {sizes k input feedback span} {
    set devices [clockgen_devices $k $input $feedback]
    set nor [list R${k}NA R${k}NB]
    set clock {}
    if {$k == 1} {
        lappend nor CKN
        set clock [list CKP]
    }
    set blocks {}
    dict set blocks line${k}_clockgen_n [clockgen_block $sizes "line $k NMOS" n $devices \
        [list $nor [list DL${k}AN DL${k}BN] [list DL${k}CN DL${k}DN]] $span]
    dict set blocks line${k}_clockgen_p [clockgen_block $sizes "line $k PMOS" p $devices \
        [list [list R${k}PB R${k}PA] DL${k}AP DL${k}BP DL${k}CP DL${k}DP {*}$clock] $span]
    dict set blocks out${k}_clockgen_n [clockgen_block $sizes "buffers $k NMOS" n $devices \
        [list [list SH${k}N BF${k}N] [list DR${k}N DR${k}BN] \
              [list SH${k}DN BF${k}DN] [list DR${k}DN DR${k}DBN]] $span]
    dict set blocks out${k}_clockgen_p [clockgen_block $sizes "buffers $k PMOS" p $devices \
        [list [list SH${k}P BF${k}P] [list DR${k}P DR${k}BP] \
              [list SH${k}DP BF${k}DP] [list DR${k}DP DR${k}DBP]] $span]
    return $blocks
}

proc clockgen_has_track {child net} {
    expr {[lsearch -index 0 [dict get $child tracks] $net] >= 0}
}

proc build_clockgen {dir} {
    set span 10
    set blocks [dict merge [clockgen_blocks $::sizes::clockgen 1 CLKB F2 $span] \
        [clockgen_blocks $::sizes::clockgen 2 CLK F1 $span]]
    dict for {cell frag} $blocks {
        ara::emit $cell $frag $dir
    }

    # STACK
    # Buffers of P1, line of P1, line of P2 and buffers of P2 from the
    # bottom, each NMOS block beside its PMOS block, so that most risers
    # span one pair and CLK runs only between the lines. The gap keeps two
    # n-wells their spacing.
    set gap [ara::grid 1.5]
    set top [ara::frag]
    set order {out1_clockgen_n out1_clockgen_p line1_clockgen_p line1_clockgen_n
        line2_clockgen_n line2_clockgen_p out2_clockgen_p out2_clockgen_n}
    set placed [ara::stack top $blocks $order $gap]

    # RISERS
    # One for every net with a track in more than one block and for each
    # port. VSS and DVDD join the ring of every block of their type.
    set nets {}
    foreach cell $order {
        foreach track [dict get $placed $cell tracks] {
            set net [lindex $track 0]
            if {$net ni $nets && $net ni {VSS DVDD}} {
                lappend nets $net
            }
        }
    }
    set routes {}
    foreach net $nets {
        set points {}
        foreach cell $order {
            set child [dict get $placed $cell]
            if {[clockgen_has_track $child $net]} {
                lappend points [ara::track_of $child $net]
            }
        }
        if {[llength $points] > 1 || [string match P* $net] || $net eq "CLK"} {
            lappend routes [list $net $points ""]
        }
    }
    foreach {net type} {VSS n DVDD p} {
        set points {}
        foreach cell $order {
            if {[string match *_$type $cell]} {
                lappend points [ara::ring_bottom [ara::ring_of [dict get $placed $cell] $net]]
            }
        }
        lappend routes [list $net $points ""]
    }
    set reach [ara::grid 0.5]
    set pins [ara::risers top $routes $reach]

    # PORTS, in the schematic's order
    foreach net {CLK P1 P1B P1D P1DB P2 P2B P2D P2DB DVDD VSS} {
        ara::add_pin top $net {*}[dict get $pins $net]
    }
    ara::emit clockgen $top $dir 0
    puts "built clockgen"
}
