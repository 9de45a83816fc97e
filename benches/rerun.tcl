source [file join [file dirname [info script]] spice.tcl]

namespace eval rerun {}

# DEVICES OF AN EXTRACTED CELL
# Each transistor of cells.spice as {name d g s b model}, names and nets in
# lower case, as ngspice gives them.
proc rerun::devices {path} {
    set devices {}
    foreach line [netlist_lines $path] {
        if {[string match -nocase x* [lindex $line 0]]} {
            if {[llength $line] < 6} {
                error "unparsed device line: [join $line]"
            }
            lappend devices [string tolower [lrange $line 0 5]]
        }
    }
    if {![llength $devices]} {
        error "netlist $path has no transistors"
    }
    return $devices
}

# Devices with the given gate whose drain and source are the two nets, in
# either order, because extraction does not tell drain from source.
proc rerun::devices_on {devices gate first second} {
    set ends [lsort [string tolower [list $first $second]]]
    set found {}
    foreach device $devices {
        lassign $device name drain this_gate source
        if {$this_gate eq [string tolower $gate] && [lsort [list $drain $source]] eq $ends} {
            lappend found $name
        }
    }
    return $found
}

# SIGNOFF'S DECK WITH ANOTHER CONTROL BLOCK
# run.sp and cells.spice of one signoff run are copied into work, and the
# control block of run.sp is replaced. The kit's models need ngspice's
# HSPICE compatibility, so work gets a .spiceinit that sets it, as
# signoff's own runs do. Returns ngspice's output.
proc rerun::ngspice {run work control} {
    foreach file {run.sp cells.spice} {
        if {![file readable [file join $run $file]]} {
            error "run folder $run has no $file"
        }
    }
    set in [open [file join $run run.sp]]
    set lines [split [read $in] \n]
    close $in
    set begin [lsearch -all -regexp $lines {^\s*\.control\s*$}]
    set end [lsearch -all -regexp $lines {^\s*\.endc\s*$}]
    if {[llength $begin] != 1 || [llength $end] != 1 || $end < $begin} {
        error "[file join $run run.sp] has no single control block"
    }

    file delete -force $work
    file mkdir $work
    set out [open [file join $work run.sp] w]
    puts $out [join [lrange $lines 0 $begin-1] \n]
    puts $out [string trim $control]
    puts $out [join [lrange $lines $end+1 end] \n]
    close $out
    file copy [file join $run cells.spice] [file join $work cells.spice]
    set out [open [file join $work .spiceinit] w]
    puts $out "set ngbehavior=hsa"
    close $out

    set here [pwd]
    cd $work
    set failed [catch {exec env SPICE_USERINIT_DIR=[pwd] ngspice -b run.sp 2>@1} output]
    cd $here
    set log [open [file join $work run.log] w]
    puts $log $output
    close $log
    if {$failed || [regexp -line {^(Error|ERROR)\M} $output]
            || [string match "*simulation(s) aborted*" $output]} {
        error "ngspice failed, see [file join $work run.log]"
    }
    return $output
}

# Value printed as "name = number" by ngspice.
proc rerun::printed {output name} {
    foreach line [split $output \n] {
        if {[string first "$name = " $line] == 0} {
            set value [string trim [string range $line [string length "$name = "] end]]
            if {![string is double -strict $value]} {
                error "$name = $value is not a number"
            }
            return $value
        }
    }
    error "ngspice printed no $name"
}

# COMMAND LINE
# A rerun script run as a program takes the signoff run folder of one
# corner and a folder of its own, build/<script> by default, calls
# run_proc with the two and prints what it returns.
proc rerun::main {script run_proc argv} {
    set root [file dirname [file dirname [file normalize $script]]]
    set name [file rootname [file tail $script]]
    if {[llength $argv] ni {1 2}} {
        puts stderr "usage: tclsh benches/$name.tcl RUN_FOLDER \[WORK_FOLDER\]"
        exit 2
    }
    set run [lindex $argv 0]
    set work [expr {[llength $argv] == 2 ? [lindex $argv 1] : [file join $root build $name]}]
    if {[catch {$run_proc $run $work} result]} {
        puts stderr "error: $result"
        exit 1
    }
    puts $result
}
