lappend auto_path [file join [file dirname [info script]] .. lib]
package require aralayout

proc build_prims {kit dir} {
    ara::kit_load $kit
    set sizes [file join $ara::root kits $kit sizes.tcl]
    if {![file readable $sizes]} {
        error "kit '$kit' has no sizing table kits/$kit/sizes.tcl"
    }
    source $sizes
    foreach {cell spec} $prims {
        lassign $spec procedure params
        ara::emit $cell [ara::$procedure $params] $dir
        puts "built $cell"
    }
}

if {[catch {build_prims $env(ARA_KIT) $env(ARA_BUILD)} message]} {
    puts stderr "error: $message"
    exit 1
}
exit 0
