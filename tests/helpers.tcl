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
