# Folded-cascode OTA: four blocks in their own guard rings, stacked from
# the NMOS cascodes at the bottom through the tail and the input pair to
# the PMOS cascodes at the top, joined by third-metal risers. The risers
# of each differential pair of nets sit mirrored about the middle.

# A row pattern in which each cascode stacks on its source or sink with a
# shared diffusion, both halves mirrored: C1 S1 S2 C2 C2 S2 S1 C1.
proc ota_stack_row {c1 s1 s2 c2 fingers} {
    if {$fingers % 2} {
        error "ota: $fingers fingers per device cannot be split over mirrored halves"
    }
    concat {*}[lrepeat [expr {$fingers / 2}] [list $c1 $s1 $s2 $c2 $c2 $s2 $s1 $c1]]
}

proc ota_blocks {sizes} {
    dict with sizes {}
    foreach {source cascode} {psource pcasc nsink ncasc} {
        foreach key {w fingers} {
            if {[dict get [set $source] $key] != [dict get [set $cascode] $key]} {
                error "ota: $source and $cascode share a row, so their $key must agree"
            }
        }
    }

    set blocks {}
    dict set blocks mirror_ota_p [ara::matched [dict create who "ota PMOS block" \
        type p w [dict get $psource w] l [dict get $psource l] dummies $dummies bulk VDD \
        devices [dict create \
            M3 [dict create d F1 g VBP s VDD l [dict get $psource l]] \
            M4 [dict create d F2 g VBP s VDD l [dict get $psource l]] \
            M9 [dict create d OUTN g VCP s F1 l [dict get $pcasc l]] \
            M10 [dict create d OUTP g VCP s F2 l [dict get $pcasc l]]] \
        rows [list [ota_stack_row M9 M3 M4 M10 [dict get $psource fingers]]] \
        ports {OUTN OUTP F1 F2 VBP VCP}]]
    dict set blocks dpair_ota_in [ara::diffpair [dict create type n \
        w [dict get $input w] l [dict get $input l] fingers [dict get $input fingers] \
        rows 2 dummies $dummies dp F1 dn F2]]
    dict set blocks mirror_ota_tail [ara::matched [dict create who "ota tail" \
        type n w [dict get $tail w] l [dict get $tail l] dummies $dummies \
        devices [dict create M0 [dict create d TAIL g VBN s VSS]] \
        rows [list [lrepeat [dict get $tail fingers] M0]] ports {TAIL VBN}]]
    dict set blocks mirror_ota_n [ara::matched [dict create who "ota NMOS block" \
        type n w [dict get $nsink w] l [dict get $nsink l] dummies $dummies \
        devices [dict create \
            M5 [dict create d N5 g CMC s VSS l [dict get $nsink l]] \
            M6 [dict create d N6 g CMC s VSS l [dict get $nsink l]] \
            M7 [dict create d OUTN g VCN s N5 l [dict get $ncasc l]] \
            M8 [dict create d OUTP g VCN s N6 l [dict get $ncasc l]]] \
        rows [list [ota_stack_row M7 M5 M6 M8 [dict get $nsink fingers]]] \
        ports {OUTN OUTP CMC VCN}]]
    return $blocks
}

proc build_ota {dir} {
    set blocks [ota_blocks $::sizes::ota]
    dict for {cell frag} $blocks {
        ara::emit $cell $frag $dir
    }

    # STACK
    set gap [ara::grid 1.0]
    set top [ara::frag]
    set placed [ara::stack top $blocks \
        {mirror_ota_n mirror_ota_tail dpair_ota_in mirror_ota_p} $gap]
    set n [dict get $placed mirror_ota_n]
    set t [dict get $placed mirror_ota_tail]
    set i [dict get $placed dpair_ota_in]
    set p [dict get $placed mirror_ota_p]

    # RISERS
    # Mirrored nets first, so that they find columns near the middle; a pin
    # sits on each riser.
    set reach [ara::grid 0.5]
    set routes [list \
        [list OUTN [list [ara::track_of $n OUTN] [ara::track_of $p OUTN]] OUTP] \
        [list OUTP [list [ara::track_of $n OUTP] [ara::track_of $p OUTP]] OUTN] \
        [list F1 [list [ara::track_of $i F1] [ara::track_of $p F1]] F2] \
        [list F2 [list [ara::track_of $i F2] [ara::track_of $p F2]] F1] \
        [list INP [list [ara::track_of $i INP]] INN] \
        [list INN [list [ara::track_of $i INN]] INP] \
        [list TAIL [list [ara::track_of $t TAIL] [ara::track_of $i TAIL]]] \
        [list VSS [list [ara::ring_bottom [ara::ring_of $n VSS]] \
                        [ara::ring_bottom [ara::ring_of $t VSS]] \
                        [ara::ring_bottom [ara::ring_of $i VSS]]]] \
        [list VBN [list [ara::track_of $t VBN]]] \
        [list CMC [list [ara::track_of $n CMC]]] \
        [list VCN [list [ara::track_of $n VCN]]] \
        [list VBP [list [ara::track_of $p VBP]]] \
        [list VCP [list [ara::track_of $p VCP]]] \
        [list VDD [list [ara::ring_bottom [ara::ring_of $p VDD]]]]]
    set pins [ara::risers top $routes $reach]

    # PORTS, in the schematic's order
    foreach net {INP INN OUTP OUTN CMC VBN VBP VCN VCP VDD VSS} {
        ara::add_pin top $net {*}[dict get $pins $net]
    }
    ara::emit ota $top $dir 0
    puts "built ota"
}
