# One-bit quantizer: the input capacitors at the bottom, with their tracks
# on top of them so that no riser crosses a MIM, then the preamp, the
# switches and the latches, each block in its own guard ring, joined by
# third-metal risers.

# A device's nets with the length of its role.
proc quantizer_device {sizes role d g s} {
    dict create d $d g $g s $s l [dict get $sizes $role l]
}

proc quantizer_pattern {sizes pairs} {
    set pattern {}
    foreach {name role} $pairs {
        lappend pattern {*}[lrepeat [dict get $sizes $role fingers] $name]
    }
    return $pattern
}

proc quantizer_blocks {sizes} {
    dict with sizes {}
    set span 10
    set blocks {}

    dict set blocks caps_quantizer [ara::capacitors [dict create unit $cap_unit \
        caps {C1 {top G1 bottom A1} C2 {top G2 bottom A2}}]]

    # input switches: no dummies, so that nothing leaks from their plates
    dict set blocks sw_quantizer_n [ara::matched [dict create who "quantizer NMOS switches" \
        type n w [dict get $switch_n w] l [dict get $switch_n l] dummies 0 span $span \
        devices [dict create \
            XS1N [quantizer_device $sizes switch_n A1 P1 INP] \
            XS2N [quantizer_device $sizes switch_n A2 P1 INN] \
            XS3N [quantizer_device $sizes switch_n A1 P2 VCM] \
            XS4N [quantizer_device $sizes switch_n A2 P2 VCM]] \
        rows {{XS1N XS3N XS4N XS2N}} ports {INP INN VCM A1 A2 P1 P2}]]
    dict set blocks sw_quantizer_p [ara::matched [dict create who "quantizer PMOS switches" \
        type p w [dict get $switch_p w] l [dict get $switch_p l] dummies 0 span $span bulk AVDD \
        devices [dict create \
            XS1P [quantizer_device $sizes switch_p A1 P1B INP] \
            XS2P [quantizer_device $sizes switch_p A2 P1B INN] \
            XS3P [quantizer_device $sizes switch_p A1 P2B VCM] \
            XS4P [quantizer_device $sizes switch_p A2 P2B VCM]] \
        rows {{XS1P XS3P XS4P XS2P}} ports {INP INN VCM A1 A2 P1B P2B}]]

    # feedback switches in two rows that mirror each other, between the
    # capacitors and the preamp, so that G1 and G2 run past the whole block
    # alike and away from every clock but P2, whose riser stands in the
    # middle between them; no dummies, which would leak the stored offset
    dict set blocks sw_quantizer_fb [ara::matched [dict create who "quantizer feedback switches" \
        type n w [dict get $feedback w] l [dict get $feedback l] dummies 0 span $span \
        devices [dict create \
            XF1 [quantizer_device $sizes feedback G1 P2 ON] \
            XF2 [quantizer_device $sizes feedback G2 P2 OP]] \
        rows {{XF1} {XF2}} ports {G1 G2 ON OP P2}]]

    # preamp: the input pair as a quad over two rows, AB over BA, and the
    # tail. The loads as a cross-quad in four rows of two whose ends fall on
    # ON and on OP alike, so that both outputs carry the same diffusion and
    # dummies
    set half [expr {[dict get $input fingers] / 2}]
    if {[dict get $input fingers] % 2} {
        error "quantizer: the input pair needs an even finger count for a quad"
    }
    dict set blocks mirror_quantizer_pre_n [ara::matched [dict create who "quantizer preamp" \
        type n w [dict get $input w] l [dict get $input l] span $span dummies $dummies \
        devices [dict create \
            M1 [quantizer_device $sizes input ON G1 TAIL] \
            M2 [quantizer_device $sizes input OP G2 TAIL] \
            MT [quantizer_device $sizes tail TAIL VBNQ VSS]] \
        rows [list [concat {*}[lrepeat $half {M1 M2}]] [concat {*}[lrepeat $half {M2 M1}]] \
                   [quantizer_pattern $sizes {MT tail}]] \
        widths [list [dict get $input w] [dict get $input w] [dict get $tail w]] \
        ports {ON OP G1 G2 VBNQ}]]
    foreach {role} {diode cross} {
        if {[dict get [set $role] fingers] % 2 || [dict get $diode w] != [dict get $cross w]} {
            error "quantizer: diode and cross-coupled loads share a row, with the same w and an even finger count"
        }
    }
    set pairs [expr {[dict get $diode fingers] / 2}]
    dict set blocks mirror_quantizer_pre_p [ara::matched [dict create who "quantizer loads" \
        type p w [dict get $diode w] l [dict get $diode l] dummies $dummies bulk AVDD \
        devices [dict create \
            MD1 [quantizer_device $sizes diode ON ON AVDD] \
            MD2 [quantizer_device $sizes diode OP OP AVDD] \
            MC1 [quantizer_device $sizes cross ON OP AVDD] \
            MC2 [quantizer_device $sizes cross OP ON AVDD]] \
        rows [list [concat {*}[lrepeat $pairs {MD1 MC2}]] [concat {*}[lrepeat $pairs {MD2 MC1}]] \
                   [concat {*}[lrepeat $pairs {MC1 MD2}]] [concat {*}[lrepeat $pairs {MC2 MD1}]]] \
        ports {ON OP}]]

    # latches: dynamic latch, two buffers on each side, so that the NAND
    # latch's load on LA and LB does not depend on the bit it holds, and the
    # NAND latch; NMOS and PMOS blocks
    dict set blocks latch_quantizer_n [ara::matched [dict create who "quantizer latch NMOS" \
        type n w [dict get $latch_in w] l [dict get $latch_in l] dummies 0 span $span \
        devices [dict create \
            LI1 [quantizer_device $sizes latch_in X1 OP LT] \
            LI2 [quantizer_device $sizes latch_in X2 ON LT] \
            LN1 [quantizer_device $sizes latch_n LA LB X1] \
            LN2 [quantizer_device $sizes latch_n LB LA X2] \
            LT [quantizer_device $sizes latch_tail LT P1B VSS] \
            I1N [quantizer_device $sizes buffer_n LA1 LA VSS] \
            I2N [quantizer_device $sizes buffer_n LA2 LA1 VSS] \
            I3N [quantizer_device $sizes buffer_n LB1 LB VSS] \
            I4N [quantizer_device $sizes buffer_n LB2 LB1 VSS] \
            NA3 [quantizer_device $sizes nand_n DOUT LA2 NA] \
            NA4 [quantizer_device $sizes nand_n NA DOUTB VSS] \
            NB3 [quantizer_device $sizes nand_n DOUTB LB2 NB] \
            NB4 [quantizer_device $sizes nand_n NB DOUT VSS]] \
        rows [list [concat {*}[lrepeat [expr {[dict get $latch_in fingers] / 2}] {LI1 LI2 LI2 LI1}]] \
                   {LN1} {LN2} {LT} {I1N I2N} {I3N I4N} {NA3 NA4 NB4 NB3}] \
        widths [list [dict get $latch_in w] [dict get $latch_n w] [dict get $latch_n w] \
                     [dict get $latch_tail w] [dict get $buffer_n w] [dict get $buffer_n w] \
                     [dict get $nand_n w]] \
        ports {ON OP LA LB X1 X2 LA1 LB1 LA2 LB2 P1B DOUT DOUTB}]]
    dict set blocks latch_quantizer_p [ara::matched [dict create who "quantizer latch PMOS" \
        type p w [dict get $latch_p w] l [dict get $latch_p l] dummies 0 span $span bulk DVDD \
        devices [dict create \
            LP1 [quantizer_device $sizes latch_p LA LB DVDD] \
            LP2 [quantizer_device $sizes latch_p LB LA DVDD] \
            LR1 [quantizer_device $sizes precharge LA P1B DVDD] \
            LR2 [quantizer_device $sizes precharge LB P1B DVDD] \
            LR3 [quantizer_device $sizes precharge X1 P1B DVDD] \
            LR4 [quantizer_device $sizes precharge X2 P1B DVDD] \
            I1P [quantizer_device $sizes buffer_p LA1 LA DVDD] \
            I2P [quantizer_device $sizes buffer_p LA2 LA1 DVDD] \
            I3P [quantizer_device $sizes buffer_p LB1 LB DVDD] \
            I4P [quantizer_device $sizes buffer_p LB2 LB1 DVDD] \
            NA1 [quantizer_device $sizes nand_p DOUT LA2 DVDD] \
            NA2 [quantizer_device $sizes nand_p DOUT DOUTB DVDD] \
            NB1 [quantizer_device $sizes nand_p DOUTB LB2 DVDD] \
            NB2 [quantizer_device $sizes nand_p DOUTB DOUT DVDD]] \
        rows {{LP1 LP2} {LR3 LR1} {LR2 LR4} {I1P I2P} {I3P I4P} {NA1 NA2 NB2 NB1}} \
        widths [list [dict get $latch_p w] [dict get $precharge w] [dict get $precharge w] \
                     [dict get $buffer_p w] [dict get $buffer_p w] [dict get $nand_p w]] \
        ports {LA LB X1 X2 LA1 LB1 LA2 LB2 P1B DOUT DOUTB}]]
    return $blocks
}

proc build_quantizer {dir} {
    set blocks [quantizer_blocks $::sizes::quantizer]
    dict for {cell frag} $blocks {
        ara::emit $cell $frag $dir
    }

    # STACK
    # The gap keeps two n-wells of the same supply their spacing.
    set gap [ara::grid 1.5]
    set top [ara::frag]
    set placed [ara::stack top $blocks {caps_quantizer sw_quantizer_fb mirror_quantizer_pre_n
        sw_quantizer_n sw_quantizer_p mirror_quantizer_pre_p latch_quantizer_n
        latch_quantizer_p} $gap]
    set c [dict get $placed caps_quantizer]
    set sf [dict get $placed sw_quantizer_fb]
    set sn [dict get $placed sw_quantizer_n]
    set sp [dict get $placed sw_quantizer_p]
    set pn [dict get $placed mirror_quantizer_pre_n]
    set pp [dict get $placed mirror_quantizer_pre_p]
    set ln [dict get $placed latch_quantizer_n]
    set lp [dict get $placed latch_quantizer_p]

    # RISERS
    set routes {}
    foreach {net partner places} [list \
        A1 A2 [list $c $sn $sp] A2 A1 [list $c $sn $sp] \
        G1 G2 [list $c $sf $pn] G2 G1 [list $c $sf $pn] \
        ON OP [list $sf $pn $pp $ln] OP ON [list $sf $pn $pp $ln] \
        INP INN [list $sn $sp] INN INP [list $sn $sp] \
        LA LB [list $ln $lp] LB LA [list $ln $lp] \
        X1 X2 [list $ln $lp] X2 X1 [list $ln $lp] \
        LA1 LB1 [list $ln $lp] LB1 LA1 [list $ln $lp] \
        LA2 LB2 [list $ln $lp] LB2 LA2 [list $ln $lp] \
        DOUT DOUTB [list $ln $lp] DOUTB DOUT [list $ln $lp] \
        VCM "" [list $sn $sp] P1 "" [list $sn] P2 P2 [list $sf $sn] \
        P1B "" [list $sp $ln $lp] P2B "" [list $sp] VBNQ "" [list $pn]] {
        lappend routes [list $net [lmap child $places {ara::track_of $child $net}] $partner]
    }
    lappend routes \
        [list VSS [concat [list [ara::ring_top [ara::ring_of $c VSS]]] \
            [lmap child [list $pn $sf $sn $ln] {ara::ring_bottom [ara::ring_of $child VSS]}]]] \
        [list AVDD [lmap child [list $sp $pp] {ara::ring_bottom [ara::ring_of $child AVDD]}]] \
        [list DVDD [list [ara::ring_bottom [ara::ring_of $lp DVDD]]]]
    set reach [ara::grid 0.5]
    set pins [ara::risers top $routes $reach [ara::obstacles $c]]

    # PORTS, in the schematic's order, and the preamp outputs, which the
    # quant bench probes, named in the top cell so that a layout fault keeps
    # them reachable
    foreach net {INP INN VCM P1 P1B P2 P2B VBNQ DOUT DOUTB AVDD DVDD VSS} {
        ara::add_pin top $net {*}[dict get $pins $net]
    }
    foreach net {ON OP} {
        ara::add_label top $net {*}[dict get $pins $net]
    }
    ara::emit quantizer $top $dir 0
    puts "built quantizer"
}
