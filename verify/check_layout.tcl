set verify_dir [file dirname [file normalize [info script]]]

set status 1
if {[catch {
    lappend auto_path [file join [file dirname $verify_dir] lib]
    package require aralayout
    source [file join $verify_dir layout.tcl]

    foreach name {ARA_KIT ARA_LAYOUTS ARA_RUN} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set exempt [file join $verify_dir exempt]
    if {[info exists env(ARA_EXEMPT)]} {
        set exempt $env(ARA_EXEMPT)
    }
    set status [ara::verify::main $env(ARA_KIT) $env(ARA_LAYOUTS) $env(ARA_RUN) $exempt]
} message]} {
    puts "error: $message"
    set status 1
}
puts [expr {$status ? "LAYOUT CHECK FAIL" : "LAYOUT CHECK PASS"}]
exit $status
