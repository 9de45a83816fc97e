namespace eval ara::verify {
    variable patterns {dpair_* mirror_* caparray_*}
    variable keys {ptap ptapcont ntap ntapcont nwell n,diff n,diffcont n,gate
                   p,diff p,diffcont p,gate mim mimcont}
    variable device_keys {n,gate p,gate mim}
    variable sections
    variable run
    variable exempt {}
    variable failed 0
}

# GDS STRUCTURE

# Cells of a GDS file and the cells each one places, read record by record.
# Anything that is not a whole, well-formed stream is an error.
proc ara::verify::gds_cells {path} {
    set in [open $path rb]
    set data [read $in]
    close $in
    set size [string length $data]
    set openers {08 09 0A 0B 0C 15 2D}
    set library {02 03 1F 20 22 23 2B 2C 36 37 38 39 3A 3B}
    set state header
    set cells {}
    set pos 0
    while {$pos < $size} {
        if {$state eq "done"} {
            # stream files are often padded with zeros to a block boundary
            if {[string trim [string range $data $pos end] "\0"] ne ""} {
                error "data follows the end of the library at byte $pos"
            }
            break
        }
        if {$pos + 4 > $size} {
            error "file ends inside a record header at byte $pos"
        }
        binary scan $data @${pos}Sucu length type
        if {$length < 4 || $length % 2 || $pos + $length > $size} {
            error "record at byte $pos has a bad length $length"
        }
        set record [format %02X $type]
        set body [string range $data [expr {$pos + 4}] [expr {$pos + $length - 1}]]
        set where "record $record at byte $pos"
        switch -- $state {
            header {
                if {$record ne "00"} {
                    error "no stream header, $where comes first"
                }
                set state begin
            }
            begin {
                if {$record ne "01"} {
                    error "no library begins, $where follows the header"
                }
                set state library
            }
            library {
                if {$record eq "05"} {
                    set state structure
                    set name ""
                } elseif {$record eq "04"} {
                    set state done
                } elseif {$record ni $library} {
                    error "$where does not belong between cells"
                }
            }
            structure {
                if {$record eq "06"} {
                    set name [string trimright $body "\0"]
                    if {$name eq ""} {
                        error "cell without a name at byte $pos"
                    }
                    if {[dict exists $cells $name]} {
                        error "cell $name is defined twice"
                    }
                    dict set cells $name {}
                } elseif {$record eq "07"} {
                    if {$name eq ""} {
                        error "cell ending at byte $pos has no name"
                    }
                    set state library
                } elseif {$record in $openers} {
                    if {$name eq ""} {
                        error "element at byte $pos belongs to no named cell"
                    }
                    set state element
                } elseif {$record ni {2B 2C 34}} {
                    error "$where does not belong inside cell $name"
                }
            }
            element {
                if {$record eq "11"} {
                    set state structure
                } elseif {$record eq "12"} {
                    set child [string trimright $body "\0"]
                    if {$child ni [dict get $cells $name]} {
                        dict lappend cells $name $child
                    }
                } elseif {$type > 0x3B || $record in [concat $openers {00 01 04 05 06 07}]} {
                    error "$where does not belong inside an element of cell $name"
                }
            }
        }
        incr pos $length
    }
    if {$state ne "done"} {
        error "file ends before the library does"
    }
    if {[dict size $cells] == 0} {
        error "library holds no cell"
    }
    dict for {name children} $cells {
        foreach child $children {
            if {![dict exists $cells $child]} {
                error "cell $name places cell $child, which the file does not define"
            }
        }
    }
    set left $cells
    while {[dict size $left]} {
        set tops [ara::verify::top_cells $left]
        if {[llength $tops] == 0} {
            error "cells [join [dict keys $left] {, }] place each other in a loop"
        }
        foreach top $tops {
            dict unset left $top
        }
    }
    return $cells
}

# Cells that no other cell places, in file order.
proc ara::verify::top_cells {cells} {
    set placed [concat {*}[dict values $cells]]
    lmap name [dict keys $cells] {
        if {$name in $placed} continue
        set name
    }
}

# RECTANGLES

# Two rectangles are joined when they share an edge of some length.
proc ara::verify::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set overlap_x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set overlap_y [expr {min($ay2, $by2) - max($ay1, $by1)}]
    expr {$overlap_x >= 0 && $overlap_y >= 0 && $overlap_x + $overlap_y > 0}
}

# Connected groups of rectangles, each a list of indices into rects.
proc ara::verify::groups {rects} {
    set count [llength $rects]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {![ara::verify::touch [lindex $rects $i] [lindex $rects $j]]} {
                continue
            }
            set a $i
            while {[lindex $parent $a] != $a} { set a [lindex $parent $a] }
            set b $j
            while {[lindex $parent $b] != $b} { set b [lindex $parent $b] }
            lset parent $b $a
        }
    }
    set members {}
    for {set i 0} {$i < $count} {incr i} {
        set root $i
        while {[lindex $parent $root] != $root} { set root [lindex $parent $root] }
        dict lappend members $root $i
    }
    dict values $members
}

proc ara::verify::bounds {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect rx1 ry1 rx2 ry2
        set x1 [expr {min($x1, $rx1)}]
        set y1 [expr {min($y1, $ry1)}]
        set x2 [expr {max($x2, $rx2)}]
        set y2 [expr {max($y2, $ry2)}]
    }
    list $x1 $y1 $x2 $y2
}

# The area of a set of rectangles as disjoint rectangles, far fewer than
# the tiles Magic writes: a cell read from GDS has a tile around every cut.
proc ara::verify::union {rects} {
    set ys {}
    foreach rect $rects {
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set ys [lsort -integer -unique $ys]
    set rects [lsort -integer -index 1 $rects]
    set next 0
    set active {}
    set open {}
    set out {}
    foreach y1 [lrange $ys 0 end-1] {
        while {$next < [llength $rects] && [lindex $rects $next 1] <= $y1} {
            lappend active [lindex $rects $next]
            incr next
        }
        set active [lmap rect $active {
            if {[lindex $rect 3] <= $y1} continue
            set rect
        }]

        # spans of this band, touching ones joined
        set spans {}
        foreach rect [lsort -integer -index 0 $active] {
            lassign $rect x1 - x2
            if {[llength $spans] && $x1 <= [lindex $spans end 1]} {
                lset spans end 1 [expr {max([lindex $spans end 1], $x2)}]
            } else {
                lappend spans [list $x1 $x2]
            }
        }

        # a span that repeats the one below carries its rectangle on
        set still {}
        foreach span $spans {
            dict set still $span [expr {[dict exists $open $span] ? [dict get $open $span] : $y1}]
        }
        dict for {span start} $open {
            if {![dict exists $still $span]} {
                lappend out [list [lindex $span 0] $start [lindex $span 1] $y1]
            }
        }
        set open $still
    }
    dict for {span start} $open {
        lappend out [list [lindex $span 0] $start [lindex $span 1] [lindex $ys end]]
    }
    return $out
}

proc ara::verify::overlaps {rects others} {
    set out {}
    foreach a $rects {
        lassign $a ax1 ay1 ax2 ay2
        foreach b $others {
            lassign $b bx1 by1 bx2 by2
            set x1 [expr {max($ax1, $bx1)}]
            set y1 [expr {max($ay1, $by1)}]
            set x2 [expr {min($ax2, $bx2)}]
            set y2 [expr {min($ay2, $by2)}]
            if {$x1 < $x2 && $y1 < $y2} {
                lappend out [list $x1 $y1 $x2 $y2]
            }
        }
    }
    return $out
}

proc ara::verify::inside {x y rects} {
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x >= $x1 && $x < $x2 && $y >= $y1 && $y < $y2} {
            return 1
        }
    }
    return 0
}

# RING ENCLOSURE

# Sides on which the devices can be left without crossing a wall.
# The plane is cut into cells at every edge of a wall or device, and a flood
# from the device cells steps to all eight neighbours, so that walls meeting
# only at a corner count as open. The flood stops where it leaves the walls'
# bounding box and records that side. Returns "none" when there is no wall.
proc ara::verify::open_sides {walls seeds} {
    if {[llength $walls] == 0} {
        return none
    }
    set xs {}
    set ys {}
    foreach rect [concat $walls $seeds] {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set i 0
    foreach x $xs { set column($x) $i; incr i }
    set j 0
    foreach y $ys { set row($y) $j; incr j }

    # walls and their bounding box, in cells
    foreach rect $walls {
        lassign $rect x1 y1 x2 y2
        for {set i $column($x1)} {$i < $column($x2)} {incr i} {
            for {set j $row($y1)} {$j < $row($y2)} {incr j} {
                set wall($i,$j) 1
            }
        }
    }
    lassign [ara::verify::bounds $walls] x1 y1 x2 y2
    set left $column($x1)
    set bottom $row($y1)
    set right [expr {$column($x2) - 1}]
    set top [expr {$row($y2) - 1}]

    # flood from the device cells
    set sides {}
    set queue {}
    foreach rect $seeds {
        lassign $rect x1 y1 x2 y2
        for {set i $column($x1)} {$i < $column($x2)} {incr i} {
            for {set j $row($y1)} {$j < $row($y2)} {incr j} {
                lappend queue [list $i $j]
            }
        }
    }
    set head 0
    while {$head < [llength $queue]} {
        lassign [lindex $queue $head] i j
        incr head
        if {[info exists seen($i,$j)] || [info exists wall($i,$j)]} {
            continue
        }
        set seen($i,$j) 1
        set out {}
        if {$i < $left} { lappend out left }
        if {$i > $right} { lappend out right }
        if {$j > $top} { lappend out top }
        if {$j < $bottom} { lappend out bottom }
        if {[llength $out]} {
            lappend sides {*}$out
            continue
        }
        foreach {di dj} {-1 -1 -1 0 -1 1 0 -1 0 1 1 -1 1 0 1 1} {
            lappend queue [list [expr {$i + $di}] [expr {$j + $dj}]]
        }
    }
    lmap side {left right top bottom} {
        if {$side ni $sides} continue
        set side
    }
}

# DRAWN LAYOUT IN MAGIC

# Rectangles of every section of a .mag file, in internal units.
proc ara::verify::read_mag {path} {
    # tech lambda gives one internal unit as a fraction of lambda, and a
    # file without magscale is written in whole lambda
    lassign [tech lambda] per_lambda per_unit
    set scale [list $per_unit $per_lambda]
    set layers {}
    set section ""
    set in [open $path]
    foreach line [split [read $in] \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [list [expr {$numerator * $per_unit}] [expr {$denominator * $per_lambda}]]
        } elseif {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lassign $scale numerator denominator
            set rect {}
            foreach value [list $x1 $y1 $x2 $y2] {
                if {($value * $numerator) % $denominator} {
                    close $in
                    error "$path: $line is off the internal grid"
                }
                lappend rect [expr {$value * $numerator / $denominator}]
            }
            dict lappend layers $section $rect
        } elseif {[lindex $line 0] in {use timestamp transform box array}} {
            set section ""
        } elseif {$section ni {"" labels properties end} && [string trim $line] ne ""} {
            close $in
            error "$path: cannot read '$line' in section $section"
        }
    }
    close $in
    return $layers
}

# Section name that Magic writes for each kit layer, found by painting each
# layer once in a scratch cell. Magic names layers in .mag files by their
# short names, which the kit table does not hold.
proc ara::verify::find_sections {} {
    variable keys
    variable sections
    set scratch ara_verify_layers
    load $scratch -silent
    set index 0
    foreach key $keys {
        box values [expr {$index * 100}] 0 [expr {$index * 100 + 50}] 50
        paint [ara::layer $key]
        incr index
    }
    set layers [ara::verify::saved $scratch]
    load ara_verify_scratch -silent
    cellname delete $scratch -noprompt
    array unset sections
    dict for {section rects} $layers {
        foreach rect $rects {
            set key [lindex $keys [expr {[lindex $rect 0] / 100}]]
            if {$key ne "" && [lindex $rect 0] % 100 == 0} {
                set sections($key) $section
            }
        }
    }
    foreach key $keys {
        if {![info exists sections($key)]} {
            error "kit layer $key ([ara::layer $key]) does not paint in Magic"
        }
    }
}

# Save the loaded cell into the run folder and read its rectangles back.
proc ara::verify::saved {cell} {
    variable run
    set here [pwd]
    cd $run
    set failed [catch {save $cell} message]
    cd $here
    if {$failed} {
        error "cell $cell could not be saved: $message"
    }
    ara::verify::read_mag [file join $run $cell.mag]
}

# Flatten a cell, then read back the rectangles of the kit layers and the
# devices that Magic extracts from it.
proc ara::verify::drawn {cell} {
    variable keys
    variable run
    variable sections
    set flat ${cell}__flat
    load $cell -silent
    flatten $flat
    load $flat -silent
    set here [pwd]
    set failed [catch {
        set layers [ara::verify::saved $flat]
        cd $run
        extract all
    } message]
    cd $here
    load ara_verify_scratch -silent
    cellname delete $flat -noprompt
    if {$failed} {
        error "cell $cell could not be read back: $message"
    }

    set view [dict create substrate "" devices {} nodes {}]
    foreach key $keys {
        set rects {}
        if {[dict exists $layers $sections($key)]} {
            set rects [dict get $layers $sections($key)]
        }
        dict set view $key $rects
    }
    set in [open [file join $run $flat.ext]]
    set lines [split [read $in] \n]
    close $in
    foreach line $lines {
        if {[regexp {^substrate "([^"]*)"} $line -> name]} {
            dict set view substrate $name
            dict lappend view nodes $name
        } elseif {[regexp {^node "([^"]*)"} $line -> name]} {
            dict lappend view nodes $name
        } elseif {[lindex $line 0] eq "device"} {
            dict lappend view devices [ara::verify::ReadDevice $line]
        }
    }
    return $view
}

# One extracted device: model, lower left corner, substrate node and the
# nodes of its terminals (gate first for a transistor, top plate first for
# a MIM capacitor).
proc ara::verify::ReadDevice {line} {
    if {[catch {llength $line}] || [llength $line] < 8} {
        error "cannot read the extracted device '$line'"
    }
    lassign $line - - model x y
    if {![string is integer -strict $x] || ![string is integer -strict $y]} {
        error "cannot read the extracted device '$line'"
    }
    set rest [lrange $line 7 end]
    while {[regexp {^[A-Za-z_][A-Za-z0-9_]*=} [lindex $rest 0]]} {
        set rest [lrange $rest 1 end]
    }
    set substrate [lindex $rest 0]
    set nodes {}
    foreach {node length attributes} [lrange $rest 1 end] {
        lappend nodes $node
    }
    if {$substrate eq "" || [llength $nodes] < 2} {
        error "cannot read the extracted device '$line'"
    }
    dict create model $model x $x y $y substrate $substrate nodes $nodes
}

# CHECKS OF ONE CELL

proc ara::verify::rects_of {view keys} {
    ara::verify::union [concat {*}[lmap key $keys {dict get $view $key}]]
}

# Failures of one cell, each without the instance name. Every cell gets the
# ring rule; a matched cell also gets the dummy, array and rail rules.
proc ara::verify::check_cell {cell matched} {
    set view [ara::verify::drawn $cell]
    set transistors {}
    foreach type {n p} {
        if {[llength [dict get $view $type,gate]]} {
            lappend transistors $type
        }
    }
    set capacitors [expr {[llength [dict get $view mim]] > 0}]
    if {[llength $transistors] == 0 && !$capacitors} {
        return [list "no devices found in the drawn layout"]
    }

    # devices that each ring must enclose
    set enclosed {}
    foreach type $transistors {
        dict lappend enclosed [dict get {n ptap p ntap} $type] \
            {*}[ara::verify::rects_of $view [list $type,diff $type,diffcont $type,gate]]
    }
    if {$capacitors} {
        dict lappend enclosed ptap {*}[ara::verify::rects_of $view {mim mimcont}]
    }

    set failures {}
    dict for {tap seeds} $enclosed {
        set walls [ara::verify::rects_of $view [list $tap ${tap}cont]]
        if {$tap eq "ntap"} {
            set walls [ara::verify::overlaps $walls [ara::verify::rects_of $view nwell]]
        }
        set sides [ara::verify::open_sides $walls $seeds]
        if {$sides eq "none"} {
            lappend failures "no closed $tap ring around its devices (no $tap found)"
            continue
        }
        foreach side $sides {
            lappend failures "no closed $tap ring around its devices (open on the $side side)"
        }
    }
    if {!$matched} {
        return $failures
    }

    # Dummies are told by node name, and Magic gives a label's name to
    # every node that carries it, wired together or not.
    set rails {}
    foreach device [dict get $view devices] {
        if {[dict get $device model] in [lmap type $transistors {ara::kitvalue device $type,model}]} {
            lappend rails [dict get $device substrate]
        }
    }
    if {$capacitors} {
        lappend rails [dict get $view substrate]
    }
    foreach rail [lsort -unique $rails] {
        if {[llength [lsearch -all -exact [dict get $view nodes] $rail]] > 1} {
            lappend failures "net $rail is split into separate nodes"
        }
    }

    lappend failures {*}[ara::verify::check_rows $view $transistors]
    if {$capacitors} {
        lappend failures {*}[ara::verify::check_array $view]
    }
    return $failures
}

# Transistors sharing one continuous diffusion form a row, numbered from the
# bottom. The finger at each end of a row must have its gate on the device's
# bulk node.
proc ara::verify::check_rows {view types} {
    set rows {}
    foreach type $types {
        set model [ara::kitvalue device $type,model]
        set rects [ara::verify::rects_of $view [list $type,diff $type,diffcont $type,gate]]
        foreach group [ara::verify::groups $rects] {
            set members [lmap index $group {lindex $rects $index}]
            set fingers {}
            foreach device [dict get $view devices] {
                if {[dict get $device model] eq $model \
                        && [ara::verify::inside [dict get $device x] [dict get $device y] $members]} {
                    lappend fingers $device
                }
            }
            if {[llength $fingers]} {
                lappend rows [list [ara::verify::bounds $members] $fingers]
            }
        }
    }
    set rows [lsort -command ara::verify::LowerFirst $rows]

    set failures {}
    set number 0
    foreach row $rows {
        incr number
        lassign $row box fingers
        lassign $box x1 y1 x2 y2
        if {$x2 - $x1 >= $y2 - $y1} {
            set axis x
            set ends {left right}
        } else {
            set axis y
            set ends {bottom top}
        }
        set fingers [lsort -command [list ara::verify::AlongAxis $axis] $fingers]
        foreach end $ends finger [list [lindex $fingers 0] [lindex $fingers end]] {
            lassign [dict get $finger nodes] gate
            if {$gate ne [dict get $finger substrate]} {
                lappend failures "row $number has no dummy finger at its $end end"
            }
        }
    }
    return $failures
}

proc ara::verify::LowerFirst {a b} {
    lassign [lindex $a 0] ax ay
    lassign [lindex $b 0] bx by
    if {$ay != $by} {
        return [expr {$ay < $by ? -1 : 1}]
    }
    expr {$ax < $bx ? -1 : ($ax > $bx)}
}

proc ara::verify::AlongAxis {axis a b} {
    expr {[dict get $a $axis] - [dict get $b $axis]}
}

# MIM units sit on a regular grid of sites. Every site on the edge of the
# grid must hold a dummy unit, with both plates on the ring's net.
proc ara::verify::check_array {view} {
    set model [ara::kitvalue device mim,model]
    set rects [ara::verify::rects_of $view {mim mimcont}]
    set rail [dict get $view substrate]
    set units {}
    foreach group [ara::verify::groups $rects] {
        set members [lmap index $group {lindex $rects $index}]
        lassign [ara::verify::bounds $members] x1 y1 x2 y2
        set dummy 0
        foreach device [dict get $view devices] {
            if {[dict get $device model] eq $model \
                    && [ara::verify::inside [dict get $device x] [dict get $device y] $members]} {
                lassign [dict get $device nodes] top bottom
                set dummy [expr {$top eq $rail && $bottom eq $rail}]
            }
        }
        # centres and sizes are kept doubled so that they stay whole numbers
        lappend units [list [expr {$x1 + $x2}] [expr {$y1 + $y2}] $dummy \
                            [expr {2 * ($x2 - $x1)}] [expr {2 * ($y2 - $y1)}]]
    }

    set place {}
    foreach axis {0 1} {
        set centres [lsort -integer -unique [lmap unit $units {lindex $unit $axis}]]
        set first [lindex $centres 0]
        set pitch 0
        foreach a [lrange $centres 0 end-1] b [lrange $centres 1 end] {
            if {$pitch == 0 || $b - $a < $pitch} {
                set pitch [expr {$b - $a}]
            }
        }
        # sites closer than a unit is wide would overlap
        set size [tcl::mathfunc::min {*}[lmap unit $units {lindex $unit [expr {$axis + 3}]}]]
        foreach centre $centres {
            if {$pitch && (($centre - $first) % $pitch || $pitch < $size)} {
                return [list "capacitor units do not sit on a regular grid of sites"]
            }
        }
        lappend place $first $pitch [expr {$pitch ? ([lindex $centres end] - $first) / $pitch + 1 : 1}]
    }
    lassign $place x0 xpitch columns y0 ypitch rows
    foreach unit $units {
        lassign $unit cx cy dummy
        set column [expr {$xpitch ? ($cx - $x0) / $xpitch + 1 : 1}]
        set row [expr {$ypitch ? ($cy - $y0) / $ypitch + 1 : 1}]
        if {[info exists site($column,$row)]} {
            return [list "capacitor units do not sit on a regular grid of sites"]
        }
        set site($column,$row) $dummy
    }

    set failures {}
    for {set row 1} {$row <= $rows} {incr row} {
        for {set column 1} {$column <= $columns} {incr column} {
            if {$column == 1} {
                set side left
            } elseif {$column == $columns} {
                set side right
            } elseif {$row == 1} {
                set side bottom
            } elseif {$row == $rows} {
                set side top
            } else {
                continue
            }
            if {![info exists site($column,$row)] || !$site($column,$row)} {
                lappend failures "capacitor array has no dummy unit at site ($column,$row) on its $side side"
            }
        }
    }
    return $failures
}

# HIERARCHY AND FILES

proc ara::verify::matched {cell} {
    variable patterns
    foreach pattern $patterns {
        if {[string match $pattern $cell]} {
            return 1
        }
    }
    return 0
}

# Whether the paint of a cell itself, without its children, holds a
# transistor gate or a MIM unit.
proc ara::verify::paints_devices {cell} {
    variable device_keys
    variable sections
    load $cell -silent
    set layers [ara::verify::saved $cell]
    foreach key $device_keys {
        if {[dict exists $layers $sections($key)]} {
            return 1
        }
    }
    return 0
}

proc ara::verify::report {line} {
    variable failed
    if {[string match "FAIL *" $line] || [string match "error: *" $line]} {
        set failed 1
    }
    puts $line
}

# Judge every instance under a cell, the cell included, reading each cell
# once. Returns how many instances were judged.
proc ara::verify::walk {cell path resultsVar} {
    upvar 1 $resultsVar results
    if {![info exists results($cell)]} {
        if {[ara::verify::matched $cell]} {
            set results($cell) [list 1 [ara::verify::check_cell $cell 1]]
        } elseif {[ara::verify::paints_devices $cell]} {
            set results($cell) [list 1 [ara::verify::check_cell $cell 0]]
        } else {
            set results($cell) {0 {}}
        }
    }
    lassign $results($cell) judged failures
    if {$judged} {
        foreach failure $failures {
            ara::verify::report "FAIL $path: $failure"
        }
        if {[llength $failures] == 0} {
            ara::verify::report "checked $path"
        }
    }

    load $cell -silent
    select top cell
    set children [lmap instance [lsort [instance list children]] {
        list $instance [instance list celldef $instance]
    }]
    foreach pair $children {
        lassign $pair instance child
        incr judged [ara::verify::walk $child $path/$instance results]
    }
    return $judged
}

proc ara::verify::check_file {path} {
    variable exempt
    if {![file exists $path]} {
        error "layout $path does not exist"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "layout $path cannot be read"
    }
    if {[catch {ara::verify::gds_cells $path} cells]} {
        error "layout $path is not a readable GDS file: $cells"
    }
    gds read $path
    set failed [catch {
        set missing {}
        foreach cell [dict keys $cells] {
            if {$cell ni [cellname list allcells]} {
                lappend missing $cell
            }
        }
        if {[llength $missing]} {
            error "Magic did not read cells [join $missing {, }]"
        }
        set judged 0
        foreach top [ara::verify::top_cells $cells] {
            incr judged [ara::verify::walk $top $top results]
        }
        set name [file tail $path]
        if {$judged && [dict exists $exempt $name]} {
            ara::verify::report "FAIL $name: judged by the check, so its exempt entry is stale"
        } elseif {!$judged && [dict exists $exempt $name]} {
            ara::verify::report "exempt $name: [dict get $exempt $name]"
        } elseif {!$judged} {
            ara::verify::report "FAIL $name: no rule judges this layout"
        }
    } message]

    # Cells are deleted top down, so that the next file reads into an empty
    # library and no deleted cell is still placed.
    load ara_verify_scratch -silent
    set left $cells
    while {[dict size $left]} {
        foreach top [ara::verify::top_cells $left] {
            if {$top in [cellname list allcells]} {
                cellname delete $top -noprompt
            }
            dict unset left $top
        }
    }
    if {$failed} {
        error "layout $path: $message"
    }
}

# Layouts that no rule may judge, as file name -> reason. Each line holds a
# layout's file name and then its reason; '#' starts a comment line.
proc ara::verify::read_exempt {path} {
    if {[catch {open $path} in]} {
        error "exempt list $path cannot be read"
    }
    set text [read $in]
    close $in
    set entries {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "exempt list $path, line $number"
        if {![regexp {^([^\s/]+\.gds)(?:\s+(.*))?$} $line -> name reason]} {
            error "$where does not begin with the file name of a layout: '$line'"
        }
        if {$reason eq ""} {
            error "$where gives no reason for $name"
        }
        if {[dict exists $entries $name]} {
            error "$where lists $name a second time"
        }
        dict set entries $name $reason
    }
    return $entries
}

# Check every layout; returns 0 when all pass.
proc ara::verify::main {kit layouts run_folder exempt_list} {
    variable run
    variable failed
    variable exempt
    set failed 0
    ara::kit_load $kit
    set tech [ara::kitvalue kit magic_tech]
    if {[tech name] ne $tech} {
        error "Magic runs technology [tech name], and kit '$kit' needs $tech"
    }
    if {[llength $layouts] == 0} {
        error "no layout to check"
    }
    set exempt [ara::verify::read_exempt $exempt_list]
    file mkdir $run_folder
    set run [file normalize $run_folder]
    units internal
    snap internal
    gds flatten no
    gds flatglob none
    ara::verify::find_sections
    foreach path $layouts {
        if {[catch {ara::verify::check_file $path} message]} {
            ara::verify::report "error: $message"
        }
    }
    return $failed
}
