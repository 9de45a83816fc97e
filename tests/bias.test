source [file join [file dirname [info script]] helpers.tcl]

proc bias_tables {} {
    namespace eval ::sizes [list source [file join $::project_dir kits sky130 sizes.tcl]]
    list $::sizes::bias $::sizes::ota $::sizes::quantizer
}

proc size_of {entry} {
    list [dict get $entry type] [dict get $entry w] [dict get $entry l]
}

# Branch currents in A that the finger counts and stacks give, from IBIAS
# through the ref diode to one finger of the OTA's tail.
proc bias_currents {bias ota quantizer} {
    set stacks [dict get $bias stacks]
    set finger [expr {[dict get $bias ibias] * [dict get $stacks ref] / [dict get $bias ref fingers]}]
    set vbp [expr {$finger / [dict get $stacks vbp_sink]}]
    set vcp [expr {$finger / [dict get $stacks vcp_sink]}]
    set unit [expr {$vcp * [dict get $stacks vcp_diode]}]
    set vbnq [expr {$unit / [dict get $stacks vbnq_feed]}]
    set cmref [expr {$unit / [dict get $stacks cmref_feed]}]
    set vcn [expr {$unit / [dict get $stacks vcn_feed]}]
    dict create \
        tail [expr {$finger * [dict get $ota tail fingers]}] \
        source [expr {$vbp * [dict get $stacks vbp_diode] * [dict get $ota psource fingers]}] \
        preamp [expr {$vbnq * [dict get $stacks vbnq_diode] * [dict get $quantizer tail fingers]}] \
        sink [expr {$cmref * [dict get $stacks cmref_diode] * [dict get $ota nsink fingers]}] \
        total [expr {[dict get $bias ibias] + $vbp + $vcp + $vbnq + $cmref + $vcn}]
}

proc micro {currents} {
    dict map {name value} $currents {format %.4f [expr {$value * 1e6}]}
}

# UNITS AND RATIOS
test bias-units {each mirror unit has the w and l of the device it biases} -body {
    lassign [bias_tables] bias ota quantizer
    list [size_of [dict get $bias ref]] [size_of [dict get $bias nsource]] [size_of [dict get $ota tail]] \
        [size_of [dict get $bias vbp_diode]] [size_of [dict get $ota psource]] \
        [size_of [dict get $bias cmref_diode]] [size_of [dict get $ota nsink]] \
        [size_of [dict get $bias vbnq_diode]] [size_of [dict get $quantizer tail]]
} -result {{n 2 2} {n 2 2} {n 2 2} {p 8 8} {p 8 8} {n 4 12} {n 4 12} {n 2 4} {n 2 4}}

test bias-currents {the finger counts give the OTA's tail and source currents and the preamp's} -body {
    lassign [bias_tables] bias ota quantizer
    set currents [bias_currents $bias $ota $quantizer]
    list [micro $currents] [format %.4f [expr {[dict get $ota itail] * 1e6}]] \
        [format %.4f [expr {[dict get $ota isource] * 1e6}]] \
        [format %.4f [expr {[dict get $quantizer ipre] * 1e6}]]
} -result {{tail 0.8000 source 1.0000 preamp 0.5000 sink 0.5333 total 0.8167} 0.8000 1.0000 0.5000}

test bias-currents-stack {one more device in the VBP sink's stack lowers the sources' current} -body {
    lassign [bias_tables] bias ota quantizer
    dict set bias stacks vbp_sink 5
    dict get [micro [bias_currents $bias $ota $quantizer]] source
} -result 0.8000

# LAYOUT TABLE CHECKS
test bias-stack-zero {a stack of no devices is refused} -setup sky130 -body {
    source [file join $::project_dir cells bias.tcl]
    lassign [bias_tables] bias
    dict set bias stacks vcn_diode 0
    message_of {bias_blocks $bias}
} -result {bias: stacks vcn_diode = 0 is not a whole number of at least 1}

test bias-stack-garbled {a stack count that is not a whole number is refused} -setup sky130 -body {
    source [file join $::project_dir cells bias.tcl]
    lassign [bias_tables] bias
    dict set bias stacks cmref_feed 2.5
    message_of {bias_blocks $bias}
} -result {bias: stacks cmref_feed = 2.5 is not a whole number of at least 1}

test bias-stack-missing {a stack missing from the table is refused} -setup sky130 -body {
    source [file join $::project_dir cells bias.tcl]
    lassign [bias_tables] bias
    dict unset bias stacks vbnq_feed
    message_of {bias_blocks $bias}
} -result {bias: the table gives no stack vbnq_feed}

test bias-row-width {a role that shares the sinks' row must have their w} -setup sky130 -body {
    source [file join $::project_dir cells bias.tcl]
    lassign [bias_tables] bias
    dict set bias vbnq_diode w 3
    message_of {bias_blocks $bias}
} -result {bias: vbnq_diode shares a row with nsource, so its w must agree}

# LOCAL NODES
test bias-inner-tracks {of the stacks' inner nodes, only the CMREF diode's middle node and MREF's keep a track} -setup sky130 -body {
    source [file join $::project_dir cells bias.tcl]
    lassign [bias_tables] bias
    set nets {}
    dict for {cell frag} [bias_blocks $bias] {
        foreach track [dict get $frag tracks] {
            lappend nets [lindex $track 0]
        }
    }
    lsort -unique [lsearch -all -inline -not -regexp $nets {^(IBIAS|VBN|VBP|VCN|VCP|VBNQ|CMREF|AVDD|VSS)$}]
} -result {DM2 REF1 REF2 REF3}
