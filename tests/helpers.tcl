package require tcltest
namespace import -force tcltest::*

proc sky130 {} {
    ara::kit_load sky130
}

proc case_file {name} {
    file join $::tests_dir cases $name
}

proc read_file {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Error message of a script, or "no error".
proc message_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc magicrc {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    file join $::env(PDK_ROOT) [ara::kitvalue kit magicrc]
}

# Subcircuit line and sorted device lines, without comments or spacing.
proc spice_lines {text} {
    set header ""
    set devices {}
    foreach line [split $text \n] {
        set line [join [string trim $line]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string match -nocase .subckt* $line] || [string match -nocase .ends* $line]} {
            lappend header $line
        } else {
            lappend devices $line
        }
    }
    list $header [lsort $devices]
}

# Exit status and output, stderr included, of a program.
proc run_program {args} {
    if {![catch {exec {*}$args 2>@1} output options]} {
        return [list 0 $output]
    }
    set status 1
    lassign [dict get $options -errorcode] kind pid code
    if {$kind eq "CHILDSTATUS"} {
        set status $code
    }
    regsub {\n?child process exited abnormally$} $output "" output
    list $status $output
}

# Lines of a built deck after its title, without the deck's copies of the
# cells' subcircuits, which signoff leaves out too.
proc deck_body {lines {cells ota}} {
    set body {}
    set inside 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s} $line -> name] && [string tolower $name] in [string tolower $cells]} {
            set inside 1
        }
        if {!$inside} {
            lappend body $line
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
        }
    }
    return $body
}

# A copy of a built bench deck in a fresh folder under build/test, with
# parameters and includes after the title line, where signoff puts its
# own, the deck's copies of the cells left out and the string map edits
# applied. Returns the folder.
proc standin_deck {bench folder name params includes {cells ota} {edits {}}} {
    set dir [file join $::project_dir build test $folder $name]
    file delete -force $dir
    file mkdir $dir
    set lines [split [read_file [file join $::project_dir build sky130 benches $bench]] \n]
    set out [open [file join $dir run.sp] w]
    puts $out [lindex $lines 0]
    dict for {key value} $params {
        puts $out ".param $key=$value"
    }
    foreach file $includes {
        puts $out ".include $file"
    }
    puts $out [string map $edits [join [deck_body $lines $cells] \n]]
    close $out
    return $dir
}

# ngspice on run.sp of a folder. Returns the exit status, the figures
# printed as "name = value" whose names are in wanted, and the whole output.
proc run_deck {dir wanted} {
    set here [pwd]
    cd $dir
    lassign [run_program ngspice -b run.sp] status log
    cd $here
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value] && $key in $wanted} {
            dict set figures $key $value
        }
    }
    list $status $figures $log
}

# A run folder as signoff leaves it: the built ota deck with the level-1
# stand-ins of tests/cases/ota_bench for the kit devices, and the OTA's
# schematic netlist as cells.spice. gmin is 1e-18 S, because ngspice's
# default 1e-12 S at each junction is not small beside the level-1
# devices' output resistance of 20 GOhm.
proc level1_run_folder {test name {cells ""}} {
    set dir [file join $::project_dir build test $test $name]
    file delete -force $dir
    file mkdir $dir
    set lines [split [read_file [file join $::project_dir build sky130 benches ota_tb.spice]] \n]
    set out [open [file join $dir run.sp] w]
    puts $out [lindex $lines 0]
    puts $out ".option gmin=1e-18"
    puts $out ".param vdd=1.8"
    puts $out ".include [case_file ota_bench/devices.spice]"
    puts $out ".include cells.spice"
    puts $out [join [deck_body $lines] \n]
    close $out
    if {$cells eq ""} {
        set cells [file join $::project_dir build sky130 spice ota.spice]
    }
    file copy $cells [file join $dir cells.spice]
    return $dir
}
