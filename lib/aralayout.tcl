package provide aralayout 0.1

foreach part {kit geometry params contacts fingers route guard primitives caparray hier netlist magic} {
    source [file join [file dirname [info script]] $part.tcl]
}
unset part
