source [file join [file dirname [info script]] rerun.tcl]

namespace eval gmro {
    # Each side: the role's gate and the two nets its drain and source are on.
    variable sides {
        INP {input {INP f1 tail} source {VBP VDD f1} pcasc {VCP f1 OUTN}
             ncasc {VCN OUTN n5} sink {CMC n5 VSS}}
        INN {input {INN f2 tail} source {VBP VDD f2} pcasc {VCP f2 OUTP}
             ncasc {VCN OUTP n6} sink {CMC n6 VSS}}
    }
}

# DEVICES BY THEIR NETS
# The extracted devices are renumbered and split into fingers, so each
# role is every device with its gate and its drain and source nets.
proc gmro::roles {devices} {
    variable sides
    set found {}
    dict for {side roles} $sides {
        dict for {role nets} $roles {
            set names [rerun::devices_on $devices {*}$nets]
            if {![llength $names]} {
                lassign $nets gate first second
                error "side $side: no $role device with gate $gate between $first and $second"
            }
            dict set found $side $role $names
        }
    }
    return $found
}

# The kit wraps each transistor in a subcircuit named after its model, with
# the device m<model> inside.
proc gmro::device_path {devices name} {
    foreach device $devices {
        if {[lindex $device 0] eq $name} {
            return "m.xdut.$name.m[lindex $device 5]"
        }
    }
    error "no device $name"
}

# GAIN FROM THE OPERATING POINT
# params holds, for each role, its summed gm, gmbs and gds. The cascode
# passes the share gm/(gm + the folding node's conductance) of the input
# current, and the output sees the cascoded resistance of each branch.
proc gmro::gain {params} {
    foreach role {input source pcasc ncasc sink} {
        foreach key {gm gmbs gds} {
            if {![dict exists $params $role $key]} {
                error "no $key for the $role device"
            }
            set $role,$key [dict get $params $role $key]
        }
    }
    set folding [expr {${input,gds} + ${source,gds}}]
    set pcasc [expr {${pcasc,gm} + ${pcasc,gmbs}}]
    set ncasc [expr {${ncasc,gm} + ${ncasc,gmbs}}]
    set up [expr {1.0 / ${pcasc,gds} + (1.0 + $pcasc / ${pcasc,gds}) / $folding}]
    set down [expr {1.0 / ${ncasc,gds} + (1.0 + $ncasc / ${ncasc,gds}) / ${sink,gds}}]
    set out [expr {$up * $down / ($up + $down)}]
    set share [expr {($pcasc + ${pcasc,gds}) / ($pcasc + ${pcasc,gds} + $folding)}]
    set gain [expr {${input,gm} * $share * $out}]
    dict create gm ${input,gm} share $share up $up down $down out $out gain $gain
}

proc gmro::report {side figures} {
    dict with figures {
        format "side %s: gm %.3f uS, share %.4f, up %.1f MOhm, down %.1f MOhm, out %.1f MOhm, gain %.0f (%.2f dB)" \
            $side [expr {$gm * 1e6}] $share [expr {$up / 1e6}] [expr {$down / 1e6}] \
            [expr {$out / 1e6}] $gain [expr {20 * log10($gain)}]
    }
}

# The differential gain is the mean of the two sides' gains.
proc gmro::run {run work} {
    set devices [rerun::devices [file join $run cells.spice]]
    set roles [gmro::roles $devices]
    set prints {}
    dict for {side found} $roles {
        dict for {role names} $found {
            foreach name $names {
                set path [gmro::device_path $devices $name]
                lappend prints "print @$path\[gm\] @$path\[gmbs\] @$path\[gds\]"
            }
        }
    }
    set output [rerun::ngspice $run $work [join [list .control "set num_threads=1" op \
        {*}$prints .endc] \n]]

    set lines {}
    set sum 0.0
    dict for {side found} $roles {
        set params {}
        dict for {role names} $found {
            foreach key {gm gmbs gds} {
                set total 0.0
                foreach name $names {
                    set path [gmro::device_path $devices $name]
                    set total [expr {$total + [rerun::printed $output "@$path\[$key\]"]}]
                }
                dict set params $role $key $total
            }
        }
        set figures [gmro::gain $params]
        lappend lines [gmro::report $side $figures]
        set sum [expr {$sum + [dict get $figures gain]}]
    }
    lappend lines [format "gain = %.2f dB" [expr {20 * log10($sum / 2)}]]
    join $lines \n
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    rerun::main [info script] gmro::run $argv
}
