source [file join [file dirname [info script]] helpers.tcl]

# Draw a cell, read its GDS back in a separate Magic and extract it.
# Returns the model, w and l in um of every transistor Magic finds.
proc drawn_devices {cell frag} {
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
} -result {6 {{sky130_fd_pr__nfet_01v8 1.000 0.500}}}

test drawn-pmos-rows {a two-row PMOS pair reads back with its own sizes} -setup sky130 -body {
    set found [drawn_devices dpair_ptest [ara::diffpair {type p w 1.5 l 0.35 fingers 4 rows 2}]]
    list [llength $found] [lsort -unique $found]
} -result {12 {{sky130_fd_pr__pfet_01v8 1.500 0.350}}}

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
