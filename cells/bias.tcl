# Bias cell: three NMOS blocks below two PMOS blocks, each in its own
# guard ring, joined by third-metal risers.

# A series stack of count devices of one role, from the output net down to
# the rail, with the gates tied. Device k is prefix k, and the node below it
# is inner k.
proc bias_chain {sizes role prefix count output gate rail inner} {
    set devices {}
    set top $output
    for {set k 1} {$k <= $count} {incr k} {
        set bottom [expr {$k == $count ? $rail : "$inner$k"}]
        dict set devices $prefix$k [dict create d $top g $gate s $bottom \
            l [dict get $sizes $role l]]
        set top $bottom
    }
    return $devices
}

# Fingers of a chain in order from the output, each device repeated by
# its role's finger count.
proc bias_fingers {sizes role devices} {
    set pattern {}
    foreach name [dict keys $devices] {
        lappend pattern {*}[lrepeat [dict get $sizes $role fingers] $name]
    }
    return $pattern
}

# A long chain is split over two rows after its middle device.
proc bias_halves {sizes role devices} {
    set names [dict keys $devices]
    set half [expr {([llength $names] + 1) / 2}]
    list [bias_fingers $sizes $role [dict filter $devices key {*}[lrange $names 0 [expr {$half - 1}]]]] \
         [bias_fingers $sizes $role [dict filter $devices key {*}[lrange $names $half end]]]
}

proc bias_count {sizes chain} {
    if {![dict exists $sizes stacks $chain]} {
        error "bias: the table gives no stack $chain"
    }
    set count [dict get $sizes stacks $chain]
    if {![string is integer -strict $count] || $count < 1} {
        error "bias: stacks $chain = $count is not a whole number of at least 1"
    }
    return $count
}

proc bias_blocks {sizes} {
    dict with sizes {}
    foreach role {ref nsource vbnq_diode} {
        if {[dict get $sizes $role w] != [dict get $pass w]} {
            error "bias: $role shares a row with pass, so its w must agree"
        }
    }
    foreach chain {ref vbp_sink vcp_sink vcn_diode cmref_diode vbnq_diode vbp_diode
                   vcp_diode vbnq_feed cmref_feed vcn_feed} {
        set count($chain) [bias_count $sizes $chain]
    }

    # NMOS CHAINS
    set pass_device [dict create MPASS [dict create d IBIAS g AVDD s VBN l [dict get $pass l]]]
    set ref_chain [bias_chain $sizes ref MREF $count(ref) VBN VBN VSS REF]
    set vbp_sink [bias_chain $sizes nsource MSP $count(vbp_sink) VBP VBN VSS SP]
    set vcp_sink [bias_chain $sizes nsource MSC $count(vcp_sink) VCP VBN VSS SC]
    set vcn_chain [bias_chain $sizes vcn_diode MDN $count(vcn_diode) VCN VCN VSS DN]
    set cmref_chain [bias_chain $sizes cmref_diode MDM $count(cmref_diode) CMREF CMREF VSS DM]
    set vbnq_chain [bias_chain $sizes vbnq_diode MDQ $count(vbnq_diode) VBNQ VBNQ VSS DQ]

    lassign [bias_halves $sizes ref $ref_chain] ref_upper ref_lower
    lassign [bias_halves $sizes vcn_diode $vcn_chain] vcn_upper vcn_lower
    lassign [bias_halves $sizes cmref_diode $cmref_chain] cmref_upper cmref_lower
    set blocks {}
    dict set blocks mirror_bias_n [ara::matched [dict create who "bias NMOS block" \
        type n w [dict get $pass w] l [dict get $pass l] dummies $dummies \
        devices [dict merge $pass_device $ref_chain $vbp_sink $vcp_sink $vbnq_chain] \
        rows [list [concat MPASS $ref_upper] \
                   [concat $ref_lower [lreverse [bias_fingers $sizes nsource $vbp_sink]]] \
                   [concat [bias_fingers $sizes nsource $vcp_sink] \
                           [lreverse [bias_fingers $sizes vbnq_diode $vbnq_chain]]]] \
        ports {IBIAS VBN VBP VCP VBNQ AVDD}]]
    dict set blocks mirror_bias_vcn [ara::matched [dict create who "bias VCN diode" \
        type n w [dict get $vcn_diode w] l [dict get $vcn_diode l] dummies $dummies \
        devices $vcn_chain rows [list $vcn_upper $vcn_lower] ports {VCN}]]
    dict set blocks mirror_bias_cmref [ara::matched [dict create who "bias CMREF diode" \
        type n w [dict get $cmref_diode w] l [dict get $cmref_diode l] dummies $dummies \
        devices $cmref_chain rows [list $cmref_upper $cmref_lower] ports {CMREF}]]

    # PMOS CHAINS
    set vbp_chain [bias_chain $sizes vbp_diode MDP $count(vbp_diode) VBP VBP AVDD DP]
    set vcp_chain [bias_chain $sizes vcp_unit MDC $count(vcp_diode) VCP VCP AVDD DC]
    set vbnq_feed [bias_chain $sizes vcp_unit MFQ $count(vbnq_feed) VBNQ VCP AVDD FQ]
    set cmref_feed [bias_chain $sizes vcp_unit MFM $count(cmref_feed) CMREF VCP AVDD FM]
    set vcn_feed [bias_chain $sizes vcp_unit MFN $count(vcn_feed) VCN VCP AVDD FN]

    lassign [bias_halves $sizes vbp_diode $vbp_chain] vbp_upper vbp_lower
    dict set blocks mirror_bias_vbp [ara::matched [dict create who "bias VBP diode" \
        type p w [dict get $vbp_diode w] l [dict get $vbp_diode l] dummies $dummies bulk AVDD \
        devices $vbp_chain rows [list $vbp_upper $vbp_lower] ports {VBP}]]
    dict set blocks mirror_bias_p [ara::matched [dict create who "bias PMOS block" \
        type p w [dict get $vcp_unit w] l [dict get $vcp_unit l] dummies $dummies bulk AVDD \
        devices [dict merge $vcp_chain $vbnq_feed $cmref_feed $vcn_feed] \
        rows [list [concat [bias_fingers $sizes vcp_unit $vcp_chain] \
                           [lreverse [bias_fingers $sizes vcp_unit $vcn_feed]]] \
                   [concat [bias_fingers $sizes vcp_unit $vbnq_feed] \
                           [lreverse [bias_fingers $sizes vcp_unit $cmref_feed]]]] \
        ports {VCP VBNQ CMREF VCN}]]
    return $blocks
}

proc build_bias {dir} {
    set blocks [bias_blocks $::sizes::bias]
    dict for {cell frag} $blocks {
        ara::emit $cell $frag $dir
    }

    # STACK
    # The gap keeps two n-wells of the same supply their spacing.
    set gap [ara::grid 1.5]
    set top [ara::frag]
    set placed [ara::stack top $blocks {mirror_bias_cmref mirror_bias_vcn mirror_bias_n
        mirror_bias_vbp mirror_bias_p} $gap]
    set m [dict get $placed mirror_bias_cmref]
    set v [dict get $placed mirror_bias_vcn]
    set n [dict get $placed mirror_bias_n]
    set b [dict get $placed mirror_bias_vbp]
    set p [dict get $placed mirror_bias_p]

    # RISERS
    set routes [list \
        [list CMREF [list [ara::track_of $m CMREF] [ara::track_of $p CMREF]]] \
        [list VCN [list [ara::track_of $v VCN] [ara::track_of $p VCN]]] \
        [list VBP [list [ara::track_of $n VBP] [ara::track_of $b VBP]]] \
        [list VCP [list [ara::track_of $n VCP] [ara::track_of $p VCP]]] \
        [list VBNQ [list [ara::track_of $n VBNQ] [ara::track_of $p VBNQ]]] \
        [list IBIAS [list [ara::track_of $n IBIAS]]] \
        [list VBN [list [ara::track_of $n VBN]]] \
        [list AVDD [list [ara::track_of $n AVDD] [ara::ring_bottom [ara::ring_of $b AVDD]] \
                         [ara::ring_bottom [ara::ring_of $p AVDD]]]] \
        [list VSS [lmap child [list $m $v $n] {ara::ring_bottom [ara::ring_of $child VSS]}]]]
    set reach [ara::grid 0.5]
    set pins [ara::risers top $routes $reach]

    # PORTS, in the schematic's order
    foreach net {IBIAS VBN VBP VCN VCP VBNQ CMREF AVDD VSS} {
        ara::add_pin top $net {*}[dict get $pins $net]
    }
    ara::emit bias $top $dir 0
    puts "built bias"
}
