source [file join [file dirname [info script]] helpers.tcl]

# Draw a cell, read its GDS back in a separate Magic and extract it, then
# run any further Magic commands given. Returns the model, w and l in um of
# every transistor Magic finds.
proc drawn_devices {cell frag {more {}}} {
    set dir [file join $::project_dir build test drawn]
    file delete -force $dir
    file mkdir $dir
    ara::emit $cell $frag $dir
    set script [file join $dir readback.tcl]
    set out [open $script w]
    puts $out "gds read [file join $dir gds $cell.gds]"
    puts $out "load $cell"
    puts $out "select top cell"
    puts $out "puts \"UNIT \[cif scale out\]\""
    puts $out "extract all"
    foreach command $more {
        puts $out $command
    }
    puts $out "quit -noprompt"
    close $out
    set here [pwd]
    cd $dir
    set failed [catch {exec magic -dnull -noconsole -rcfile [magicrc] $script 2>@1} log]
    cd $here
    if {$failed || ![regexp {UNIT ([0-9.eE+-]+)} $log -> unit]} {
        error "read-back in Magic failed: $log"
    }
    set found {}
    foreach line [split [read_file [file join $dir $cell.ext]] \n] {
        if {[lindex $line 0] ne "device"} {
            continue
        }
        set size {}
        foreach field $line {
            if {[regexp {^([lw])=([0-9]+)$} $field -> key value]} {
                dict set size $key [format %.3f [expr {$value * $unit}]]
            }
        }
        lappend found [list [lindex $line 2] [dict get $size w] [dict get $size l]]
    }
    return $found
}

test drawn-pair-fingers {every finger of a pair, dummies included, has the requested w and l} -setup sky130 -body {
    set found [drawn_devices dpair_small [ara::diffpair {type n w 1 l 0.5 fingers 2 rows 1}]]
    list [llength $found] [lsort -unique $found]
} -result {8 {{sky130_fd_pr__nfet_01v8 1.000 0.500}}}

test drawn-pmos-rows {a two-row PMOS pair reads back with its own sizes} -setup sky130 -body {
    set found [drawn_devices dpair_ptest [ara::diffpair {type p w 1.5 l 0.35 fingers 4 rows 2}]]
    list [llength $found] [lsort -unique $found]
} -result {16 {{sky130_fd_pr__pfet_01v8 1.500 0.350}}}

test drawn-caparray-units {every MIM unit of an array, dummies included, reads back at the unit size} -setup sky130 -body {
    set found [drawn_devices caparray_test [ara::caparray {unit 4 map {AB BA}}]]
    list [llength $found] [lsort -unique $found]
} -result {16 {{sky130_fd_pr__cap_mim_m3_1 4.000 4.000}}}

test drawn-two-lengths {a row with a cascode on its source reads back with both lengths} -setup sky130 -body {
    set frag [ara::matched {type n w 1 l 2 rows {{C S S C}} ports {OUT VC}
        devices {S {d X g G s VSS} C {d OUT g VC s X l 0.5}}}]
    lsort -unique [drawn_devices rows_test $frag]
} -result {{sky130_fd_pr__nfet_01v8 1.000 0.500} {sky130_fd_pr__nfet_01v8 1.000 2.000}}

# Source/drain nodes of each transistor that Magic extracts from a drawn cell.
proc drawn_channels {cell frag} {
    drawn_devices $cell $frag
    set dir [file join $::project_dir build test drawn]
    set channels {}
    foreach line [split [read_file [file join $dir $cell.ext]] \n] {
        if {[lindex $line 0] ne "device"} {
            continue
        }
        set nodes [lmap field [lrange $line 9 end] {
            if {[string is double -strict $field] || [string match *,* $field]} continue
            set field
        }]
        lappend channels [lsort [lrange $nodes 2 3]]
    }
    return $channels
}

test drawn-internal-net {a net that is no port but spans two rows is one node} -setup sky130 -body {
    set frag [ara::matched {type n w 1 l 1 dummies 0 rows {{A B} {B A}} ports {X Y}
        devices {A {d X g G1 s T} B {d Y g G2 s T}}}]
    set shared {}
    foreach channel [drawn_channels quad_test $frag] {
        lappend shared {*}$channel
    }
    llength [lsort -unique $shared]
} -result 3

# Each local node is shared by exactly two transistors, and the dummies
# join OUT and VSS.
test drawn-local-stack {a stack with two local nets extracts as three transistors in series} -setup sky130 -body {
    set frag [ara::matched {type n w 0.42 l 1 rows {{A B C}} ports {OUT G} local {X1 X2}
        devices {A {d OUT g G s X1} B {d X1 g G s X2} C {d X2 g G s VSS}}}]
    set uses {}
    foreach channel [drawn_channels stack_test $frag] {
        foreach node $channel {
            dict incr uses $node
        }
    }
    lsort [dict values $uses]
} -result {2 2 2 4}

# Junction area in um2 on each node, summed over the ad and as of every
# transistor of a netlist from Magic's ext2spice.
proc junction_areas {text} {
    set areas {}
    set found 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {![string match {[Xx]*} $line]} {
            continue
        }
        if {![regexp {^\S+\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+\S+.*\sad=(\S+).*\sas=(\S+)} $line \
                -> drain source ad as]
                || ![string is double -strict $ad] || ![string is double -strict $as]} {
            error "cannot read the extracted device '$line'"
        }
        dict set areas $drain [expr {[ara::optional $areas $drain 0] + $ad}]
        dict set areas $source [expr {[ara::optional $areas $source 0] + $as}]
        incr found
    }
    if {!$found} {
        error "the extracted netlist holds no transistor"
    }
    return $areas
}

proc drawn_junctions {cell frag} {
    drawn_devices $cell $frag {"ext2spice format ngspice" "ext2spice cthresh infinite" "ext2spice"}
    junction_areas [read_file [file join $::project_dir build test drawn $cell.spice]]
}

# Drain junction of each side of a pair, in um2, as "DP area DN area".
proc pair_drains {cell params} {
    set areas [drawn_junctions $cell [ara::diffpair $params]]
    set out {}
    foreach net {DP DN} {
        if {![dict exists $areas $net]} {
            error "the extracted $cell has no node $net"
        }
        lappend out $net [format %.4f [dict get $areas $net]]
    }
    return $out
}

# Each drain column is w by sd_width(l); at l 0.5 um that is 0.28 um, so a
# 2 um finger's column holds 0.56 um2, split by Magic between the fingers
# on its two sides. Both sides must agree exactly.
test drawn-pair-drains-abba {the dpair_n_abba pair gives DP and DN the same drain junction} -setup sky130 -body {
    pair_drains dpair_jn_abba {type n w 2 l 0.5 fingers 2 rows 1}
} -result {DP 1.1200 DN 1.1200}

# Four fingers a side share their drains in pairs, AABBBBAA, with no dummy
# inside the row.
test drawn-pair-drains-four {four fingers a side in one row} -setup sky130 -body {
    pair_drains dpair_jn_four {type n w 2 l 0.5 fingers 4 rows 1}
} -result {DP 1.1200 DN 1.1200}

test drawn-pair-drains-long {the dpair_n_long set, eight fingers a side in two rows} -setup sky130 -body {
    pair_drains dpair_jn_long {type n w 2 l 4 fingers 8 rows 2}
} -result {DP 2.2400 DN 2.2400}

test drawn-pair-drains-three-rows {three rows, ABBA, BAAB and ABBA} -setup sky130 -body {
    pair_drains dpair_jn_rows {type n w 2 l 0.5 fingers 6 rows 3}
} -result {DP 3.3600 DN 3.3600}

test drawn-pair-drains-two-dummies {two dummies at each end change neither drain} -setup sky130 -body {
    pair_drains dpair_jn_dummies {type n w 2 l 0.5 fingers 2 rows 1 dummies 2}
} -result {DP 1.1200 DN 1.1200}

test junction-areas-garbled {a device line without its junction areas is refused} -setup sky130 -body {
    message_of {junction_areas "X0 DP VSS DN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5"}
} -result {cannot read the extracted device 'X0 DP VSS DN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5'}

test junction-areas-empty {a netlist without transistors is refused} -setup sky130 -body {
    message_of {junction_areas "* NGSPICE file created from x.ext\n.end"}
} -result {the extracted netlist holds no transistor}

test junction-areas-sum {areas on a node add up over drains and sources, continuation lines included} -setup sky130 -body {
    junction_areas "X0 A G B VSS m ad=0.25 pd=1\n+ as=0.5 ps=2 w=1 l=1\nX1 B G A VSS m ad=0.125 as=1 w=1 l=1"
} -result {A 1.25 B 0.625}
