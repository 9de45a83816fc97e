source [file join [file dirname [info script]] kit.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh lib/kitinfo.tcl KIT KEY"
    exit 2
}
lassign $argv name key
if {[catch {ara::kit_load $name; ara::kitvalue kit $key} value]} {
    puts stderr "error: $value"
    exit 1
}
puts $value
