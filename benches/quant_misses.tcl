package require json

namespace eval misses {}

proc misses::read_text {path} {
    if {![file readable $path]} {
        error "$path cannot be read"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# ROW AND CORNERS FROM THE REPORT
# report.json gives each row's verdict and the corners, but no sample's
# value or seed, so these are read from the run folders beside it.
proc misses::corners {report} {
    if {[catch {json::json2dict [misses::read_text $report]} data]} {
        error "$report is not a signoff report: $data"
    }
    if {[catch {dict get $data checks spec items} items]} {
        error "$report has no spec section, so no Monte Carlo was run"
    }
    set corners ""
    set samples ""
    foreach item $items {
        if {[catch {dict get $item name} name] || [catch {dict get $item text} text]} {
            error "$report: a spec item has no name or text"
        }
        if {$name eq "corners"} {
            set corners [split [string map {" " ""} $text] ,]
        }
        if {$name in {quantizer_mc quantizer_mc/schematic}
                && [regexp {mean of (\d+) samples} $text -> count]} {
            set samples $count
        }
    }
    if {$corners eq ""} {
        error "$report: the spec section names no corners"
    }
    if {$samples eq ""} {
        error "$report: the spec section has no quantizer_mc result with its samples"
    }
    list $corners $samples
}

# RESOLVED AND SEED OF EACH SAMPLE
proc misses::sample {folder} {
    set log [misses::read_text [file join $folder run.log]]
    set found [regexp -all -inline -line {^resolved = (\S+)$} $log]
    if {[llength $found] != 2} {
        error "[file join $folder run.log] has no single resolved figure"
    }
    set resolved [lindex $found 1]
    if {$resolved ni {0 1}} {
        error "[file join $folder run.log]: resolved = $resolved is neither 0 nor 1"
    }
    set deck [misses::read_text [file join $folder run.sp]]
    if {![regexp -line {^\.option\s+seed=(\d+)\s*$} $deck -> seed]} {
        error "[file join $folder run.sp] sets no seed"
    }
    list $resolved $seed
}

proc misses::report {report} {
    lassign [misses::corners $report] corners samples
    set runs [file join [file dirname $report] spec quant]
    set lines {}
    foreach corner $corners {
        set missed {}
        for {set index 1} {$index <= $samples} {incr index} {
            set folder [file join $runs ${corner}_sample_$index]
            if {![file isdirectory $folder]} {
                error "sample $index at $corner has no run folder $folder"
            }
            lassign [misses::sample $folder] resolved seed
            if {$resolved == 0} {
                lappend missed "  sample $index seed $seed"
            }
        }
        lappend lines "$corner: [llength $missed] of $samples samples missed" {*}$missed
    }
    join $lines \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/quant_misses.tcl build/signoff/<configuration>/report.json"
        exit 2
    }
    if {[catch {misses::report [lindex $argv 0]} text]} {
        puts stderr "error: $text"
        exit 1
    }
    puts $text
}
