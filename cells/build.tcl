# Load the kit and its sizing table, then run each named builder (a file
# cells/NAME.tcl defining build_NAME) on the sizes.
proc build {kit dir builders} {
    ara::kit_load $kit
    set sizes [file join $ara::root kits $kit sizes.tcl]
    if {![file readable $sizes]} {
        error "kit '$kit' has no sizing table kits/$kit/sizes.tcl"
    }
    namespace eval ::sizes [list source $sizes]
    foreach builder $builders {
        source [file join $::here $builder.tcl]
        build_$builder $dir
    }
}

# The library is loaded under the catch too, because Magic exits 0 when a
# script stops at top level.
set here [file normalize [file dirname [info script]]]
if {[catch {
    lappend auto_path [file join $here .. lib]
    package require aralayout
    if {![info exists env(ARA_KIT)] || $env(ARA_KIT) eq ""} {
        error "ARA_KIT is not set; it must name a kit, such as sky130"
    }
    foreach name {ARA_BUILD ARA_CELLS} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    build $env(ARA_KIT) $env(ARA_BUILD) $env(ARA_CELLS)
} message]} {
    puts stderr "error: $message"
    exit 1
}
exit 0
