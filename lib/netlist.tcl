namespace eval ara {}

proc ara::netlist {name frag} {
    set ports [dict get $frag ports]
    if {![llength $ports]} {
        error "cell $name has no ports"
    }
    set prefix [ara::kitvalue device prefix]
    set fingers [ara::kitvalue device fingers]
    set lines [list "* $name, written by the aralayout netlist writer" \
                    ".subckt $name [join $ports]"]
    foreach device [lsort -dictionary [dict keys [dict get $frag devices]]] {
        set spec [dict get $frag devices $device]
        if {[dict get $spec type] eq "mim"} {
            lappend lines [format "%s%s %s %s %s w=%s l=%s m=%d" $prefix $device \
                [dict get $spec top] [dict get $spec bottom] [dict get $spec model] \
                [dict get $spec w] [dict get $spec l] [dict get $spec m]]
            continue
        }
        set nf [dict get $spec nf]
        set w [ara::number [expr {[dict get $spec w] * $nf}]]
        lappend lines [format "%s%s %s %s %s %s %s w=%s l=%s %s=%d" $prefix $device \
            [dict get $spec d] [dict get $spec g] [dict get $spec s] [dict get $spec b] \
            [dict get $spec model] $w [dict get $spec l] $fingers $nf]
    }
    lappend lines ".ends"
    return "[join $lines \n]\n"
}

# What a primitive hands its users: bounding box, pins and devices, in um.
proc ara::describe {frag} {
    set box [lmap v [ara::bbox $frag] {ara::um $v}]
    set pins {}
    foreach pin [dict get $frag pins] {
        lassign $pin net layer x1 y1 x2 y2
        dict lappend pins $net [dict create layer $layer \
            rect [lmap v [list $x1 $y1 $x2 $y2] {ara::um $v}]]
    }
    dict create bbox $box ports [dict get $frag ports] pins $pins \
        devices [dict get $frag devices]
}
