source [file join [file dirname [info script]] rerun.tcl]

namespace eval noise {}

# NOISE SOURCES
# ngspice prints the input-referred noise integrated over the band as
# inoise_total, for each device as inoise_total.DEVICE and for each of its
# sources as inoise_total.DEVICE.SOURCE, all in V rms. Some device models
# join the names with "_" in place of ".". Returns a dictionary of DEVICE
# -> SOURCE -> value and the total.
proc noise::sources {output} {
    set printed {}
    foreach line [split $output \n] {
        if {![string match inoise_total* $line]} {
            continue
        }
        if {![regexp {^(inoise_total\S*) = (\S+)$} $line -> name value]
                || ![string is double -strict $value]} {
            error "unparsed line: $line"
        }
        dict set printed $name $value
    }
    if {![dict exists $printed inoise_total]} {
        error "ngspice printed no inoise_total"
    }
    set sources {}
    dict for {name value} $printed {
        if {![regexp {^(inoise_total[._](.+))[._]([^._]+)$} $name -> total device source]} {
            continue
        }
        if {[dict exists $printed $total]} {
            dict set sources $device $source $value
        }
    }
    if {![dict size $sources]} {
        error "ngspice printed no noise source of any device"
    }
    list $sources [dict get $printed inoise_total]
}

# Flicker is every 1overf source. Every other source is white: channel
# thermal noise (id), the resistances (rd, rs, rg and rb*) and gate-current
# shot noise (ig*). Powers add, so each group is a root sum of squares.
# Devices of xdut are the OTA's, the others the testbench's bias. The
# sources must add up to ngspice's own total within 0.1 %.
proc noise::groups {sources total} {
    set power {ota,thermal 0.0 ota,flicker 0.0 bias,thermal 0.0 bias,flicker 0.0}
    set sum 0.0
    dict for {device parts} $sources {
        set owner [expr {[string match m.xdut.* $device] ? "ota" : "bias"}]
        dict for {source value} $parts {
            set kind [expr {$source eq "1overf" ? "flicker" : "thermal"}]
            dict set power $owner,$kind [expr {[dict get $power $owner,$kind] + $value * $value}]
            set sum [expr {$sum + $value * $value}]
        }
    }
    if {abs(sqrt($sum) - $total) > 1e-3 * $total} {
        error [format "the sources add up to %.6g V, not to inoise_total = %.6g V" [expr {sqrt($sum)}] $total]
    }
    set result {}
    dict for {key value} $power {
        dict set result $key [expr {sqrt($value)}]
    }
    dict set result total $total
}

# Flicker and thermal noise of the OTA's devices grouped by gate net, which
# names the role (CMC the sinks, INP and INN the input pair).
proc noise::by_gate {sources devices} {
    set power {}
    dict for {device parts} $sources {
        if {![regexp {^m\.xdut\.([^.]+)\.} $device -> name]} {
            continue
        }
        set gate ""
        foreach line $devices {
            if {[lindex $line 0] eq $name} {
                set gate [lindex $line 2]
            }
        }
        if {$gate eq ""} {
            error "noise source of $device, which the netlist does not hold"
        }
        dict for {source value} $parts {
            set kind [expr {$source eq "1overf" ? "flicker" : "thermal"}]
            dict update power $gate entry {
                if {![info exists entry]} {
                    set entry {flicker 0.0 thermal 0.0}
                }
                dict set entry $kind [expr {[dict get $entry $kind] + $value * $value}]
            }
        }
    }
    return $power
}

proc noise::report {figures power} {
    set lines {}
    foreach {label key} {"OTA thermal" ota,thermal "OTA flicker" ota,flicker
            "bias thermal" bias,thermal "bias flicker" bias,flicker "total" total} {
        lappend lines [format "%-13s %8.3f uV rms" $label [expr {[dict get $figures $key] * 1e6}]]
    }
    set order [lsort -real -decreasing -index 1 [lmap {gate entry} $power {
        list $gate [expr {[dict get $entry flicker] + [dict get $entry thermal]}]
    }]]
    foreach pair $order {
        set entry [dict get $power [lindex $pair 0]]
        lappend lines [format "gate %-5s flicker %8.3f uV rms, thermal %8.3f uV rms" [lindex $pair 0] \
            [expr {sqrt([dict get $entry flicker]) * 1e6}] [expr {sqrt([dict get $entry thermal]) * 1e6}]]
    }
    join $lines \n
}

# The loop of the bench holds the outputs at the input source VT, so the
# input-referred noise is referred through the OTA's own gain.
proc noise::run {run work} {
    set devices [rerun::devices [file join $run cells.spice]]
    set output [rerun::ngspice $run $work {
.control
set num_threads=1
op
noise v(outp,outn) vt dec 100 1 1k 1
setplot noise2
print all
.endc
    }]
    lassign [noise::sources $output] sources total
    noise::report [noise::groups $sources $total] [noise::by_gate $sources $devices]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    rerun::main [info script] noise::run $argv
}
