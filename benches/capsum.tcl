source [file join [file dirname [info script]] .. lib kit.tcl]

source [file join [file dirname [info script]] spice.tcl]

proc mim_capacitance {line} {
    set params {}
    foreach field [lrange $line 4 end] {
        if {![regexp {^([A-Za-z]+)=(.+)$} $field -> key value]} {
            error "unparsed field '$field' in: [join $line]"
        }
        set key [string tolower $key]
        if {$key ni {w l m mult}} {
            error "MIM parameter $key is not known: [join $line]"
        }
        dict set params $key [spice_number $value "MIM $key"]
    }
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "MIM without $key: [join $line]"
        }
    }
    set w [dict get $params w]
    set l [dict get $params l]
    set count 1.0
    foreach key {m mult} {
        if {[dict exists $params $key]} {
            set count [expr {$count * [dict get $params $key]}]
        }
    }
    set area [ara::kitvalue device mim,carea]
    set perimeter [ara::kitvalue device mim,cperim]
    expr {$count * ($area * $w * $l + $perimeter * 2 * ($w + $l))}
}

# Capacitance between the common plate (first port) and each group (the
# ports between it and VSS, the last), as MIM devices and wiring.
proc group_capacitance {path} {
    set model [string tolower [ara::kitvalue device mim,model]]
    set ports {}
    set ended 0
    set total {}
    foreach line [netlist_lines $path] {
        set kind [string tolower [lindex $line 0]]
        if {$kind eq ".subckt"} {
            if {[llength $ports]} {
                error "netlist $path holds more than one subcircuit"
            }
            set ports [lrange $line 2 end]
            if {[llength $ports] < 4} {
                error "subcircuit [lindex $line 1] needs a common plate, two groups and VSS"
            }
            continue
        }
        if {![llength $ports]} {
            error "line before the subcircuit: [join $line]"
        }
        if {$kind eq ".ends"} {
            set ended 1
            continue
        }
        if {$ended && $kind eq ".end"} {
            continue
        }
        if {$ended} {
            error "line after the subcircuit: [join $line]"
        }
        switch -glob -- $kind {
            x* {
                if {[llength $line] < 4 || [string tolower [lindex $line 3]] ne $model} {
                    error "device is not a $model: [join $line]"
                }
                set value [mim_capacitance $line]
            }
            c* {
                if {[llength $line] != 4} {
                    error "unparsed capacitor: [join $line]"
                }
                set value [spice_number [lindex $line 3] "capacitance of [lindex $line 0]"]
            }
            default {
                error "unparsed line: [join $line]"
            }
        }
        set pair [lsort [string tolower [lrange $line 1 2]]]
        if {[dict exists $total $pair]} {
            set value [expr {$value + [dict get $total $pair]}]
        }
        dict set total $pair $value
    }
    if {!$ended} {
        error "netlist $path has no complete subcircuit"
    }

    set common [lindex $ports 0]
    set result {}
    foreach group [lrange $ports 1 end-1] {
        set pair [lsort [string tolower [list $common $group]]]
        set value [expr {[dict exists $total $pair] ? [dict get $total $pair] : 0.0}]
        if {$value <= 0} {
            error "group $group has no capacitance to $common"
        }
        dict set result $group $value
    }
    list $common $result
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh benches/capsum.tcl KIT NETLIST"
    exit 2
}
lassign $argv kitname path
if {[catch {
    ara::kit_load $kitname
    group_capacitance $path
} found]} {
    puts stderr "error: $found"
    exit 1
}

lassign $found common groups
set reference [lindex [dict keys $groups] 0]
dict for {group value} $groups {
    puts [format "group %s: %.3f fF to %s" $group [expr {$value * 1e15}] $common]
}
dict for {group value} $groups {
    if {$group ne $reference} {
        puts [format "ratio %s/%s = %.6f" $group $reference \
            [expr {$value / [dict get $groups $reference]}]]
    }
}
