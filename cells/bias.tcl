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

# A chain split over two rows after its first count devices.
proc bias_split {sizes role devices count} {
    set names [dict keys $devices]
    list [bias_fingers $sizes $role [dict filter $devices key {*}[lrange $names 0 [expr {$count - 1}]]]] \
         [bias_fingers $sizes $role [dict filter $devices key {*}[lrange $names $count end]]]
}

# Inner nodes of a chain that the shared diffusion joins: those between
# two single-finger devices that stand side by side in a row.
proc bias_local {chain rows} {
    set fingers [concat {*}$rows]
    set local {}
    set names [dict keys $chain]
    foreach upper [lrange $names 0 end-1] lower [lrange $names 1 end] {
        if {[llength [lsearch -all -exact $fingers $upper]] != 1
                || [llength [lsearch -all -exact $fingers $lower]] != 1} {
            continue
        }
        foreach pattern $rows {
            set a [lsearch -exact $pattern $upper]
            set b [lsearch -exact $pattern $lower]
            if {$a >= 0 && $b >= 0 && abs($a - $b) == 1} {
                lappend local [dict get $chain $upper s]
            }
        }
    }
    return $local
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

# A block of the given chains, with every inner node that the rows allow
# left local. widths gives each row's w.
proc bias_block {who type bulk dummies chains rows ports widths} {
    set devices [dict merge {*}$chains]
    set local {}
    foreach chain $chains {
        lappend local {*}[bias_local $chain $rows]
    }
    set first [lindex [dict values $devices] 0]
    ara::matched [dict create who $who type $type w [lindex $widths 0] l [dict get $first l] \
        bulk $bulk dummies $dummies devices $devices rows $rows ports $ports widths $widths \
        local $local]
}

proc bias_blocks {sizes} {
    dict with sizes {}
    foreach {role other} {ref pass vbnq_diode nsource} {
        if {[dict get $sizes $role w] != [dict get $sizes $other w]} {
            error "bias: $role shares a row with $other, so its w must agree"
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

    # The dummy (-) between VCP and VBNQ saves a row.
    set blocks {}
    dict set blocks mirror_bias_n [bias_block "bias NMOS block" n VSS $dummies \
        [list $pass_device $ref_chain $vbp_sink $vcp_sink $vbnq_chain $vcn_chain] \
        [list [concat MPASS [bias_fingers $sizes ref $ref_chain]] \
              [concat [bias_fingers $sizes nsource $vbp_sink] \
                      [lreverse [bias_fingers $sizes nsource $vcp_sink]] - \
                      [bias_fingers $sizes vbnq_diode $vbnq_chain]] \
              [bias_fingers $sizes vcn_diode $vcn_chain]] \
        {IBIAS VBN VBP VCP VBNQ VCN AVDD} \
        [list [dict get $pass w] [dict get $nsource w] [dict get $vcn_diode w]]]
    set half [expr {($count(cmref_diode) + 1) / 2}]
    dict set blocks mirror_bias_cmref [bias_block "bias CMREF diode" n VSS $dummies \
        [list $cmref_chain] [bias_split $sizes cmref_diode $cmref_chain $half] {CMREF} \
        [lrepeat 2 [dict get $cmref_diode w]]]

    # PMOS CHAINS
    set vbp_chain [bias_chain $sizes vbp_diode MDP $count(vbp_diode) VBP VBP AVDD DP]
    set vcp_chain [bias_chain $sizes vcp_unit MDC $count(vcp_diode) VCP VCP AVDD DC]
    set vbnq_feed [bias_chain $sizes vcp_unit MFQ $count(vbnq_feed) VBNQ VCP AVDD FQ]
    set cmref_feed [bias_chain $sizes vcp_unit MFM $count(cmref_feed) CMREF VCP AVDD FM]
    set vcn_feed [bias_chain $sizes vcp_unit MFN $count(vcn_feed) VCN VCP AVDD FN]

    dict set blocks mirror_bias_p [bias_block "bias PMOS block" p AVDD $dummies \
        [list $vbp_chain $vcp_chain $vbnq_feed $cmref_feed $vcn_feed] \
        [list [bias_fingers $sizes vbp_diode $vbp_chain] \
              [concat [bias_fingers $sizes vcp_unit $vcp_chain] \
                      [lreverse [bias_fingers $sizes vcp_unit $vcn_feed]]] \
              [concat [bias_fingers $sizes vcp_unit $vbnq_feed] \
                      [lreverse [bias_fingers $sizes vcp_unit $cmref_feed]]]] \
        {VBP VCP VBNQ CMREF VCN} \
        [list [dict get $vbp_diode w] [dict get $vcp_unit w] [dict get $vcp_unit w]]]
    return $blocks
}

proc build_bias {dir} {
    set blocks [bias_blocks $::sizes::bias]
    dict for {cell frag} $blocks {
        ara::emit $cell $frag $dir
    }

    # STACK
    # The PMOS block is the only one with an n-well, so the gap needs only
    # the spacings of tap, li and first metal and of p-tap to n-well.
    set gap [ara::max [ara::r diff,space] [ara::r nwell,ptap_space] [ara::r li,space] \
                      [ara::r m1,space] [ara::r m2,space]]
    set top [ara::frag]
    set placed [ara::stack top $blocks {mirror_bias_cmref mirror_bias_n mirror_bias_p} $gap]
    set m [dict get $placed mirror_bias_cmref]
    set n [dict get $placed mirror_bias_n]
    set p [dict get $placed mirror_bias_p]

    # RISERS
    set routes [list \
        [list CMREF [list [ara::track_of $m CMREF] [ara::track_of $p CMREF]]] \
        [list VCN [list [ara::track_of $n VCN] [ara::track_of $p VCN]]] \
        [list VBP [list [ara::track_of $n VBP] [ara::track_of $p VBP]]] \
        [list VCP [list [ara::track_of $n VCP] [ara::track_of $p VCP]]] \
        [list VBNQ [list [ara::track_of $n VBNQ] [ara::track_of $p VBNQ]]] \
        [list IBIAS [list [ara::track_of $n IBIAS]]] \
        [list VBN [list [ara::track_of $n VBN]]] \
        [list AVDD [list [ara::track_of $n AVDD] [ara::ring_bottom [ara::ring_of $p AVDD]]]] \
        [list VSS [lmap child [list $m $n] {ara::ring_bottom [ara::ring_of $child VSS]}]]]
    set reach [ara::grid 0.5]
    set pins [ara::risers top $routes $reach]

    # PORTS, in the schematic's order
    foreach net {IBIAS VBN VBP VCN VCP VBNQ CMREF AVDD VSS} {
        ara::add_pin top $net {*}[dict get $pins $net]
    }
    ara::emit bias $top $dir 0
    puts "built bias"
}
