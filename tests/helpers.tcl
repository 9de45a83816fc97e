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
