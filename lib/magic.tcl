namespace eval ara {}

# Wells and plain layers go down before the contacts: Magic turns ndiff
# contacts into pdiff contacts where an n-well is painted over them.
set ara::paint_order {
    nwell n,diff p,diff ptap ntap poly n,gate p,gate li m1 m2 m3 m4 mim
    n,diffcont p,diffcont ptapcont ntapcont polycont mcon via1 via2 via3 mimcont
}

proc ara::in_magic {} {
    expr {[info commands ::magic::paint] ne ""}
}

proc ara::magic_factor {} {
    set factor [expr {[ara::kitvalue kit grid] / [cif scale out]}]
    set whole [expr {round($factor)}]
    if {$whole < 1 || abs($factor - $whole) > 1e-6} {
        error "kit grid [ara::kitvalue kit grid] um is not a whole number of Magic units"
    }
    return $whole
}

proc ara::paint_frag {frag} {
    variable paint_order
    set factor [ara::magic_factor]
    set bylayer {}
    foreach shape [dict get $frag shapes] {
        lassign $shape key x1 y1 x2 y2
        if {$key ni $paint_order} {
            error "layer $key has no place in the paint order"
        }
        dict lappend bylayer $key [list $x1 $y1 $x2 $y2]
    }
    foreach key $paint_order {
        if {![dict exists $bylayer $key]} {
            continue
        }
        set name [ara::layer $key]
        foreach rect [dict get $bylayer $key] {
            box values {*}[lmap v $rect {expr {$v * $factor}}]
            paint $name
        }
    }
    foreach inst [ara::optional $frag instances {}] {
        lassign $inst cell x1 y1
        box values {*}[lmap v [list $x1 $y1 $x1 $y1] {expr {$v * $factor}}]
        getcell $cell
    }
    set index 0
    foreach pin [dict get $frag pins] {
        lassign $pin net key x1 y1 x2 y2
        box values {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $factor}}]
        label $net c [ara::layer $key]
        port make [incr index]
    }
    foreach name [ara::optional $frag labels {}] {
        lassign $name net key x1 y1 x2 y2
        box values {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $factor}}]
        label $net c [ara::layer $key]
    }
}

# Draw a fragment as cell `name` and write dir/mag, dir/gds and, unless the
# cell's netlist comes from its schematic, dir/spice.
proc ara::emit {name frag dir {netlist 1}} {
    if {![ara::in_magic]} {
        error "ara::emit runs inside Magic"
    }
    foreach sub {mag gds spice} {
        file mkdir [file join $dir $sub]
    }
    units internal
    snap internal
    if {$name in [cellname list allcells]} {
        load ara_scratch -silent
        cellname delete $name
    }
    load $name -silent
    ara::paint_frag $frag
    select clear
    gds write [file join $dir gds $name.gds]
    set here [pwd]
    cd [file join $dir mag]
    set failed [catch {save $name} message]
    cd $here
    if {$failed} {
        error "cell $name was not saved: $message"
    }
    if {$netlist} {
        set out [open [file join $dir spice $name.spice] w]
        puts -nonewline $out [ara::netlist $name $frag]
        close $out
    }
    ara::describe $frag
}
