lappend auto_path [file join [file dirname [info script]] .. lib]
package require aralayout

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

set here [file normalize [file dirname [info script]]]
if {[catch {build $env(ARA_KIT) $env(ARA_BUILD) $env(ARA_CELLS)} message]} {
    puts stderr "error: $message"
    exit 1
}
exit 0
