source [file join [file dirname [info script]] helpers.tcl]

set layout_dir [file join $::project_dir build test layout_check]
file delete -force $layout_dir
file mkdir $layout_dir
set small_n {type n w 1 l 0.5 fingers 2 rows 1}
set small_p {type p w 1 l 0.5 fingers 4 rows 2}

# Run the layout check in a Magic of its own, with the project's exempt
# list or the one given. Returns the exit status and the check's FAIL, error
# and verdict lines; the whole log is kept in layout_log.
proc layout_check {layouts {kit sky130} {rcfile ""} {exempt ""}} {
    if {$rcfile eq ""} {
        set rcfile [magicrc]
    }
    set ::env(ARA_KIT) $kit
    set ::env(ARA_LAYOUTS) $layouts
    set ::env(ARA_RUN) [file join $::layout_dir run]
    if {$exempt ne ""} {
        set ::env(ARA_EXEMPT) $exempt
    }
    set failed [catch {exec magic -dnull -noconsole -rcfile $rcfile \
        [file join $::project_dir verify check_layout.tcl] 2>@1} log options]
    unset ::env(ARA_KIT) ::env(ARA_LAYOUTS) ::env(ARA_RUN)
    unset -nocomplain ::env(ARA_EXEMPT)
    set ::layout_log $log
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "the layout check did not run: $log"
        }
        set status [lindex $code 2]
    }
    set lines [lmap line [split $log \n] {
        if {![regexp {^(FAIL|error|LAYOUT CHECK)} $line]} continue
        set line
    }]
    list $status {*}$lines
}

# The checked and exempt lines of the last run.
proc judged_lines {} {
    lmap line [split $::layout_log \n] {
        if {![regexp {^(checked|exempt) } $line]} continue
        set line
    }
}

proc gds_of {cell} {
    file join $::layout_dir gds $cell.gds
}

# Erase kit layers over a rectangle in grid steps, from the loaded cell.
proc wipe {keys x1 y1 x2 y2} {
    set factor [ara::magic_factor]
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $factor}}]
    foreach key $keys {
        erase [ara::layer $key]
    }
}

# Draw a cell with the library, run a damage script on it in Magic and
# write its GDS again. Returns the GDS file.
proc layout {cell frag {damage ""}} {
    ara::emit $cell $frag $::layout_dir
    if {$damage ne ""} {
        uplevel 1 $damage
        select clear
        gds write [gds_of $cell]
    }
    gds_of $cell
}

# Inner and outer rectangle of a fragment's first ring, in grid steps.
proc ring_of {frag} {
    lrange [lindex [dict get $frag rings] 0] 2 end
}

# Shapes of one kit layer, left to right and then bottom to top.
proc shapes_of {frag key} {
    set found {}
    foreach shape [dict get $frag shapes] {
        if {[lindex $shape 0] eq $key} {
            lappend found [lrange $shape 1 end]
        }
    }
    lsort -integer -index 0 [lsort -integer -index 1 $found]
}

# A cell that places other cells side by side, in the order given.
proc parent_cell {cell children} {
    if {$cell in [cellname list allcells]} {
        load ara_scratch -silent
        cellname delete $cell -noprompt
    }
    load $cell -silent
    set x 0
    foreach child $children {
        box values $x 0 $x 0
        getcell $child
        incr x 200000
    }
    select clear
    gds write [gds_of $cell]
    gds_of $cell
}

# Two NMOS pairs with different faults: dpair_ck_open has a one-step gap on
# the left of its ring, dpair_ck_bare has lost its left dummy's gate.
proc faulty_pairs {} {
    set frag [ara::diffpair $::small_n]
    lassign [ring_of $frag] ix1 iy1 ix2 iy2 ox1 oy1 ox2 oy2
    set cy [expr {($iy1 + $iy2) / 2}]
    layout dpair_ck_open $frag {wipe {ptap ptapcont} $ox1 $cy $ix1 [expr {$cy + 1}]}
    layout dpair_ck_bare $frag {wipe {n,gate} {*}[lindex [shapes_of $frag n,gate] 0]}
}

# CAPACITOR ARRAY
# MIM units on a grid of sites in a p-tap ring. Edge sites are dummies, with
# both plates carried to a metal3 and metal4 frame that is stacked down to
# the ring. Inner units share the TOP plate and take bottom plates A to D in
# turn. faults maps a site "column,row" to missing (no unit) or active (an
# edge unit whose top plate is left off the frame).
proc cap_array {columns rows {faults {}}} {
    set unit 200
    set pitch 400
    set plate 28
    set inset 40
    set frame 80
    set gap 100
    set frag [ara::frag]
    set span_x [expr {($columns - 1) * $pitch + $unit}]
    set span_y [expr {($rows - 1) * $pitch + $unit}]
    set fx1 [expr {-$plate - $gap - $frame}]
    set fy1 $fx1
    set fx2 [expr {$span_x + $plate + $gap + $frame}]
    set fy2 [expr {$span_y + $plate + $gap + $frame}]
    foreach layer {m3 m4} {
        ara::add frag $layer $fx1 $fy1 $fx2 [expr {$fy1 + $frame}]
        ara::add frag $layer $fx1 [expr {$fy2 - $frame}] $fx2 $fy2
        ara::add frag $layer $fx1 $fy1 [expr {$fx1 + $frame}] $fy2
        ara::add frag $layer [expr {$fx2 - $frame}] $fy1 $fx2 $fy2
    }
    ara::via frag 3 [expr {$fx1 + $frame / 2}] [expr {$fy1 + $frame / 2}]

    set group 0
    for {set row 1} {$row <= $rows} {incr row} {
        for {set column 1} {$column <= $columns} {incr column} {
            set fault [expr {[dict exists $faults $column,$row] ? [dict get $faults $column,$row] : ""}]
            if {$fault eq "missing"} {
                continue
            }
            set x1 [expr {($column - 1) * $pitch}]
            set y1 [expr {($row - 1) * $pitch}]
            set x2 [expr {$x1 + $unit}]
            set y2 [expr {$y1 + $unit}]
            ara::add frag m3 [expr {$x1 - $plate}] [expr {$y1 - $plate}] \
                [expr {$x2 + $plate}] [expr {$y2 + $plate}]
            ara::add frag mim $x1 $y1 $x2 $y2
            ara::add frag mimcont [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
                [expr {$x2 - $inset}] [expr {$y2 - $inset}]
            ara::add frag m4 [expr {$x1 + $inset / 2}] [expr {$y1 + $inset / 2}] \
                [expr {$x2 - $inset / 2}] [expr {$y2 - $inset / 2}]
            set cx [expr {$x1 + $unit / 2}]
            set cy [expr {$y1 + $unit / 2}]
            if {$column == 1 || $column == $columns || $row == 1 || $row == $rows} {
                # stubs out to the frame
                if {$column == 1} {
                    set stub [list $fx1 [expr {$cy - 30}] $cx [expr {$cy + 30}]]
                } elseif {$column == $columns} {
                    set stub [list $cx [expr {$cy - 30}] $fx2 [expr {$cy + 30}]]
                } elseif {$row == 1} {
                    set stub [list [expr {$cx - 30}] $fy1 [expr {$cx + 30}] $cy]
                } else {
                    set stub [list [expr {$cx - 30}] $cy [expr {$cx + 30}] $fy2]
                }
                ara::add frag m3 {*}$stub
                if {$fault ne "active"} {
                    ara::add frag m4 {*}$stub
                }
            } else {
                ara::add_pin frag [lindex {A B C D} [expr {$group % 4}]] m3 \
                    [expr {$x1 - $plate}] [expr {$y1 - $plate}] $x1 $y2
                incr group
            }
        }
    }
    ara::add_pin frag TOP m4 [expr {$pitch + $inset / 2}] [expr {$pitch + $inset / 2}] \
        [expr {($columns - 2) * $pitch + $unit - $inset / 2}] \
        [expr {($rows - 2) * $pitch + $unit - $inset / 2}]
    set frag [ara::guard_ring $frag {ptap} {VSS}]

    # frame down to the ring's first metal
    lassign [ring_of $frag] ix1 iy1 ix2 iy2 ox1 oy1 ox2 oy2
    set cy [expr {$fy1 + $frame / 2}]
    set cx [expr {($ox1 + $ix1) / 2}]
    ara::via_stack frag 1 3 $cx $cy
    ara::add frag m3 [expr {$cx - 40}] [expr {$cy - 40}] [expr {$fx1 + $frame}] [expr {$cy + 40}]
    return $frag
}

# GDS RECORDS
proc gds_record {type datatype {body ""}} {
    if {[string length $body] % 2} {
        append body "\0"
    }
    binary format Scca* [expr {4 + [string length $body]}] $type $datatype $body
}

# A library of one cell that places one other cell.
proc gds_placing {path cell child} {
    set stamp [string repeat "\0" 24]
    set data [gds_record 0x00 2 [binary format S 600]]
    append data [gds_record 0x01 2 $stamp] [gds_record 0x02 6 lib] \
        [gds_record 0x03 5 [string repeat "\0" 16]] [gds_record 0x05 2 $stamp] \
        [gds_record 0x06 6 $cell] [gds_record 0x0A 0] \
        [gds_record 0x12 6 $child] [gds_record 0x10 3 [binary format II 0 0]] \
        [gds_record 0x11 0] [gds_record 0x07 0] [gds_record 0x04 0]
    set out [open $path wb]
    puts -nonewline $out $data
    close $out
    return $path
}

# CLEAN LAYOUTS
test layout-check-clean {clean NMOS and PMOS pairs, one with two dummies a side, pass} -setup sky130 -body {
    layout_check [list [layout dpair_ck_n [ara::diffpair $small_n]] \
                       [layout dpair_ck_p [ara::diffpair $small_p]] \
                       [layout dpair_ck_two [ara::diffpair [dict replace $small_n dummies 2]]]]
} -result {0 {LAYOUT CHECK PASS}}

test layout-check-unmatched {a guard cell with its ring wiped fails, though no primitive name matches it} -setup sky130 -body {
    set frag [ara::guarded_device {ring ptap w 1 l 0.5}]
    layout_check [list [layout guard_ck $frag {
        lassign [ring_of $frag] ix1 iy1 ix2 iy2 ox1 oy1 ox2 oy2
        wipe {ptap ptapcont} $ox1 $oy1 $ox2 $oy2
    }]]
} -result {1 {FAIL guard_ck: no closed ptap ring around its devices (no ptap found)} {LAYOUT CHECK FAIL}}

# CELLS OF EVERY NAME
test layout-check-unmatched-clean {guard and transmission-gate cells are judged and pass, the collector ring not needing PMOS} -setup sky130 -body {
    set layouts {}
    foreach ring {ptap ntap double} {
        lappend layouts [layout guard_ck_$ring [ara::guarded_device [list ring $ring w 1 l 0.5]]]
    }
    lappend layouts [layout tgate_ck [ara::tgate {wn 0.84 wp 0.84 fingers 2}]]
    list [layout_check $layouts] [judged_lines]
} -result {{0 {LAYOUT CHECK PASS}} {{checked guard_ck_ptap} {checked guard_ck_ntap} {checked guard_ck_double} {checked tgate_ck}}}

test layout-check-tgate-ring {a transmission gate with one side of its p-tap ring removed fails, alone and placed} -setup sky130 -body {
    set frag [ara::tgate {wn 0.84 wp 0.84 fingers 2}]
    lassign [ring_of $frag] ix1 iy1 ix2 iy2 ox1 oy1 ox2 oy2
    set gds [layout tgate_ck_open $frag {wipe {ptap ptapcont} $ox1 $iy1 $ix1 $iy2}]
    layout_check [list $gds [parent_cell blk_ck_tgate {tgate_ck_open}]]
} -result {1 {FAIL tgate_ck_open: no closed ptap ring around its devices (open on the left side)} {FAIL blk_ck_tgate/tgate_ck_open_0: no closed ptap ring around its devices (open on the left side)} {LAYOUT CHECK FAIL}}

test layout-check-tgate-nwell {a transmission gate with one side of its n-tap ring removed fails} -setup sky130 -body {
    set frag [ara::tgate {wn 0.84 wp 0.84 fingers 2}]
    lassign [ara::bbox $frag ntap] x1 y1 x2 y2
    set cy [expr {($y1 + $y2) / 2}]
    layout_check [list [layout tgate_ck_pgap $frag {
        wipe {ntap ntapcont} [expr {$x2 - 100}] $cy $x2 [expr {$cy + 1}]
    }]]
} -result {1 {FAIL tgate_ck_pgap: no closed ntap ring around its devices (open on the right side)} {LAYOUT CHECK FAIL}}

# The collector ring encloses no PMOS, so a gap in it fails nothing.
test layout-check-collector {in a pair inside a collector ring only the inner p-tap ring is judged} -setup sky130 -body {
    set frag [ara::guard_ring [ara::diffpair $small_n] {ntap} {VDD}]
    lassign [lindex [dict get $frag rings] 0] - - ix1 iy1 ix2 iy2 ox1 oy1 ox2 oy2
    lassign [lindex [dict get $frag rings] 1] - - cx1 cy1 cx2 cy2 dx1 dy1 dx2 dy2
    layout_check [list [layout dpair_ck_collector $frag] \
        [layout dpair_ck_collector_open $frag {wipe {ntap ntapcont} $dx1 $cy1 $cx1 $cy2}] \
        [layout dpair_ck_inner_open $frag {wipe {ptap ptapcont} $ix2 $iy1 $ox2 $iy2}]]
} -result {1 {FAIL dpair_ck_inner_open: no closed ptap ring around its devices (open on the right side)} {LAYOUT CHECK FAIL}}

test layout-check-own-paint {a cell that paints a device itself is judged with its children, and its children on their own} -setup sky130 -body {
    faulty_pairs
    set frag [ara::label_tracks [ara::routed_row {type n w 1 l 0.5 pattern {M1} dummies 0
        bulk VSS devices {M1 {d D g G s S}}}] {D G S}]
    set pair [ara::diffpair $small_n]
    lassign [ara::bbox $frag] - - right
    lassign [ara::bbox $pair] left
    ara::place frag dpair_ck_bare $pair [expr {$right + 2000 - $left}] 0
    ara::emit blk_ck_paint $frag $layout_dir 0
    layout_check [list [gds_of blk_ck_paint]]
} -result {1 {FAIL blk_ck_paint: no closed ptap ring around its devices (open on the left side)} {FAIL blk_ck_paint/dpair_ck_bare_0: row 1 has no dummy finger at its left end} {LAYOUT CHECK FAIL}}

# BLOCKS AS MAKE BUILDS THEM
# A block is built with the sky130 sizing table into a folder of its own,
# one of its cells loses one side of its ring in memory, and the block's GDS
# is written again with that cell inside.
proc damaged_block {block cell side} {
    source [file join $::project_dir cells $block.tcl]
    namespace eval ::sizes [list source [file join $::project_dir kits sky130 sizes.tcl]]
    set dir [file join $::layout_dir $block]
    build_$block $dir
    set frag [dict get [${block}_blocks [set ::sizes::$block]] $cell]
    lassign [ring_of $frag] ix1 iy1 ix2 iy2 ox1 oy1 ox2 oy2
    set band [dict get [list left [list $ox1 $iy1 $ix1 $iy2] right [list $ix2 $iy1 $ox2 $iy2] \
                             bottom [list $ix1 $oy1 $ix2 $iy1] top [list $ix1 $iy2 $ix2 $oy2]] $side]
    load $cell -silent
    set kind [lindex [dict get $frag rings] 0 0]
    wipe [dict get {ptap {ptap ptapcont} nwell {ntap ntapcont}} $kind] {*}$band
    load $block -silent
    select clear
    set gds [file join $dir ${block}_ck.gds]
    gds write $gds
    return $gds
}

test layout-check-ota-block {the OTA with one side of its tail's ring removed fails at that instance} -setup sky130 -body {
    set gds [damaged_block ota mirror_ota_tail left]
    list [layout_check [list $gds]] [judged_lines]
} -result {{1 {FAIL ota/mirror_ota_tail_0: no closed ptap ring around its devices (open on the left side)} {LAYOUT CHECK FAIL}} {{checked ota/dpair_ota_in_0} {checked ota/mirror_ota_n_0} {checked ota/mirror_ota_p_0}}}

test layout-check-quantizer-block {the quantizer with one side of a latch ring removed fails at that instance} -setup sky130 -body {
    set gds [damaged_block quantizer latch_quantizer_n top]
    list [layout_check [list $gds]] [judged_lines]
} -result {{1 {FAIL quantizer/latch_quantizer_n_0: no closed ptap ring around its devices (open on the top side)} {LAYOUT CHECK FAIL}} {{checked quantizer/caps_quantizer_0} {checked quantizer/latch_quantizer_p_0} {checked quantizer/mirror_quantizer_pre_n_0} {checked quantizer/mirror_quantizer_pre_p_0} {checked quantizer/sw_quantizer_fb_0} {checked quantizer/sw_quantizer_n_0} {checked quantizer/sw_quantizer_p_0}}}

# EXEMPT LIST
proc pad_layout {} {
    set frag [ara::frag]
    ara::add_pin frag PAD m1 0 0 1000 1000
    layout pad_ck $frag
}

test layout-check-exempt {a layout without devices fails unless the exempt list gives its reason} -setup sky130 -body {
    set pad [pad_layout]
    list [layout_check [list $pad]] \
         [layout_check [list $pad] sky130 "" [case_file layout_check/exempt_pad]] [judged_lines]
} -result {{1 {FAIL pad_ck.gds: no rule judges this layout} {LAYOUT CHECK FAIL}} {0 {LAYOUT CHECK PASS}} {{exempt pad_ck.gds: a bond pad with its metal only}}}

test layout-check-exempt-stale {an exempt entry for a judged layout is stale and waives none of its failures} -setup sky130 -body {
    set frag [ara::guarded_device {ring ptap w 1 l 0.5}]
    lassign [ring_of $frag] ix1 iy1 ix2 iy2 ox1 oy1 ox2 oy2
    layout_check [list [layout dpair_ck_n [ara::diffpair $small_n]] \
                       [layout guard_ck $frag {wipe {ptap ptapcont} $ox1 $oy1 $ox2 $oy2}]] \
        sky130 "" [case_file layout_check/exempt_judged]
} -result {1 {FAIL dpair_ck_n.gds: judged by the check, so its exempt entry is stale} {FAIL guard_ck: no closed ptap ring around its devices (no ptap found)} {FAIL guard_ck.gds: judged by the check, so its exempt entry is stale} {LAYOUT CHECK FAIL}}

test layout-check-exempt-no-reason {an exempt entry without its reason is an error} -setup sky130 -body {
    layout_check [list [pad_layout]] sky130 "" [case_file layout_check/exempt_no_reason]
} -match glob -result {1 {error: exempt list */exempt_no_reason, line 3 gives no reason for pad_ck.gds} {LAYOUT CHECK FAIL}}

test layout-check-exempt-garbled {an exempt line that does not begin with a layout's file name is an error} -setup sky130 -body {
    set pad [pad_layout]
    list [layout_check [list $pad] sky130 "" [case_file layout_check/exempt_folder]] \
         [layout_check [list $pad] sky130 "" [case_file layout_check/exempt_not_gds]]
} -match glob -result {{1 {error: exempt list */exempt_folder, line 1 does not begin with the file name of a layout: 'gds/pad_ck.gds  a file name never holds its folder'} {LAYOUT CHECK FAIL}} {1 {error: exempt list */exempt_not_gds, line 1 does not begin with the file name of a layout: 'pad_ck          a bond pad with its metal only'} {LAYOUT CHECK FAIL}}}

test layout-check-exempt-twice {a layout listed twice is an error} -setup sky130 -body {
    layout_check [list [pad_layout]] sky130 "" [case_file layout_check/exempt_twice]
} -match glob -result {1 {error: exempt list */exempt_twice, line 2 lists pad_ck.gds a second time} {LAYOUT CHECK FAIL}}

test layout-check-exempt-missing {an exempt list that cannot be read is an error} -setup sky130 -body {
    layout_check [list [pad_layout]] sky130 "" [case_file layout_check/absent]
} -match glob -result {1 {error: exempt list */layout_check/absent cannot be read} {LAYOUT CHECK FAIL}}

# TAP RINGS
test layout-check-ring-gap {a gap of one grid step is found on each side and named by it} -setup sky130 -body {
    set frag [ara::diffpair $small_n]
    lassign [ring_of $frag] ix1 iy1 ix2 iy2 ox1 oy1 ox2 oy2
    set cx [expr {($ix1 + $ix2) / 2}]
    set cy [expr {($iy1 + $iy2) / 2}]
    set layouts {}
    foreach {side box} [list left [list $ox1 $cy $ix1 [expr {$cy + 1}]] \
                             right [list $ix2 $cy $ox2 [expr {$cy + 1}]] \
                             top [list $cx $iy2 [expr {$cx + 1}] $oy2] \
                             bottom [list $cx $oy1 [expr {$cx + 1}] $iy1]] {
        lappend layouts [layout dpair_ck_gap_$side $frag {wipe {ptap ptapcont} {*}$box}]
    }
    layout_check $layouts
} -result {1 {FAIL dpair_ck_gap_left: no closed ptap ring around its devices (open on the left side)} {FAIL dpair_ck_gap_right: no closed ptap ring around its devices (open on the right side)} {FAIL dpair_ck_gap_top: no closed ptap ring around its devices (open on the top side)} {FAIL dpair_ck_gap_bottom: no closed ptap ring around its devices (open on the bottom side)} {LAYOUT CHECK FAIL}}

test layout-check-ring-thin {a ring narrowed to one grid step is still closed} -setup sky130 -body {
    set frag [ara::diffpair $small_n]
    lassign [ring_of $frag] ix1 iy1 ix2 iy2 ox1 oy1 ox2 oy2
    set cy [expr {($iy1 + $iy2) / 2}]
    layout_check [list [layout dpair_ck_thin $frag {
        wipe {ptap ptapcont} $ox1 [expr {$cy - 20}] [expr {$ix1 - 1}] [expr {$cy + 20}]
    }]]
} -result {0 {LAYOUT CHECK PASS}}

test layout-check-ring-corner {ring pieces that meet only at a corner leave the ring open} -setup sky130 -body {
    set frag [ara::diffpair $small_n]
    lassign [ring_of $frag] ix1 iy1 ix2 iy2 ox1 oy1 ox2 oy2
    set cy [expr {($iy1 + $iy2) / 2}]
    set mid [expr {($ox1 + $ix1) / 2}]
    layout_check [list [layout dpair_ck_corner $frag {
        wipe {ptap ptapcont} $ox1 $cy $mid [expr {$cy + 1}]
        wipe {ptap ptapcont} $mid [expr {$cy + 1}] $ix1 [expr {$cy + 2}]
    }]]
} -result {1 {FAIL dpair_ck_corner: no closed ptap ring around its devices (open on the left side)} {LAYOUT CHECK FAIL}}

# Without a p-tap the substrate node floats, so the dummies' gates are no
# longer on it and both ends of the row fail as well.
test layout-check-ring-missing {a pair without its p-tap ring fails} -setup sky130 -body {
    set frag [ara::diffpair $small_n]
    lassign [ring_of $frag] ix1 iy1 ix2 iy2 ox1 oy1 ox2 oy2
    layout_check [list [layout dpair_ck_noring $frag {
        wipe {ptap ptapcont} $ox1 $oy1 $ox2 $oy2
    }]]
} -result {1 {FAIL dpair_ck_noring: no closed ptap ring around its devices (no ptap found)} {FAIL dpair_ck_noring: row 1 has no dummy finger at its left end} {FAIL dpair_ck_noring: row 1 has no dummy finger at its right end} {LAYOUT CHECK FAIL}}

test layout-check-ring-kind {NMOS fingers in an n-tap ring have no p-tap ring} -setup sky130 -body {
    set row [ara::routed_row [dict create type n w 1 l 0.5 pattern {M1 M2 M2 M1} dummies 1 \
        bulk VSS devices {M1 {d DP g INP s TAIL} M2 {d DN g INN s TAIL}}]]
    set frag [ara::guard_ring [ara::label_tracks $row {INP INN DP DN TAIL}] {ntap} {VSS}]
    layout_check [list [layout dpair_ck_kind $frag]]
} -result {1 {FAIL dpair_ck_kind: no closed ptap ring around its devices (no ptap found)} {FAIL dpair_ck_kind: row 1 has no dummy finger at its left end} {FAIL dpair_ck_kind: row 1 has no dummy finger at its right end} {LAYOUT CHECK FAIL}}

test layout-check-ring-corner-gap {a ring without its corner square is open on both sides of that corner} -setup sky130 -body {
    set frag [ara::diffpair $small_n]
    lassign [ring_of $frag] ix1 iy1 ix2 iy2 ox1 oy1 ox2 oy2
    layout_check [list [layout dpair_ck_nocorner $frag {
        wipe {ptap ptapcont} $ix2 $iy2 $ox2 $oy2
    }]]
} -result {1 {FAIL dpair_ck_nocorner: no closed ptap ring around its devices (open on the right side)} {FAIL dpair_ck_nocorner: no closed ptap ring around its devices (open on the top side)} {LAYOUT CHECK FAIL}}

test layout-check-ring-pmos {a PMOS pair needs its n-tap ring closed and inside n-well} -setup sky130 -body {
    set frag [ara::diffpair $small_p]
    lassign [ring_of $frag] ix1 iy1 ix2 iy2 ox1 oy1 ox2 oy2
    set cx [expr {($ix1 + $ix2) / 2}]
    set cy [expr {($iy1 + $iy2) / 2}]
    set enc [ara::r nwell,ntap_enc]
    layout_check [list [layout dpair_ck_pgap $frag {
        wipe {ntap ntapcont} $ix2 $cy $ox2 [expr {$cy + 1}]
    }] [layout dpair_ck_pwell $frag {
        wipe {nwell} $cx $iy2 [expr {$cx + 1}] [expr {$oy2 + $enc}]
    }]]
} -result {1 {FAIL dpair_ck_pgap: no closed ntap ring around its devices (open on the right side)} {FAIL dpair_ck_pwell: no closed ntap ring around its devices (open on the top side)} {LAYOUT CHECK FAIL}}

# DUMMY FINGERS
test layout-check-dummy-one-end {a row with a dummy at one end only fails, at either end} -setup sky130 -body {
    set frag [ara::diffpair $small_n]
    set gates [shapes_of $frag n,gate]
    layout_check [list [layout dpair_ck_noleft $frag {wipe {n,gate} {*}[lindex $gates 0]}] \
                       [layout dpair_ck_noright $frag {wipe {n,gate} {*}[lindex $gates end]}]]
} -result {1 {FAIL dpair_ck_noleft: row 1 has no dummy finger at its left end} {FAIL dpair_ck_noright: row 1 has no dummy finger at its right end} {LAYOUT CHECK FAIL}}

test layout-check-dummy-none {a row without dummies fails at both ends} -setup sky130 -body {
    layout_check [list [layout dpair_ck_nodummy [ara::diffpair [dict replace $small_n dummies 0]]]]
} -result {1 {FAIL dpair_ck_nodummy: row 1 has no dummy finger at its left end} {FAIL dpair_ck_nodummy: row 1 has no dummy finger at its right end} {LAYOUT CHECK FAIL}}

test layout-check-dummy-cut-off {a dummy cut off from its row by one grid step of diffusion leaves the row without it} -setup sky130 -body {
    set frag [ara::diffpair $small_n]
    lassign [lindex [shapes_of $frag n,diffcont] 1] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    layout_check [list [layout dpair_ck_cut $frag {
        wipe {n,diff n,diffcont} $x -100 [expr {$x + 1}] 1000
    }]]
} -result {1 {FAIL dpair_ck_cut: row 2 has no dummy finger at its left end} {LAYOUT CHECK FAIL}}

test layout-check-dummy-floating {an end finger whose gate is off the rail is no dummy} -setup sky130 -body {
    set frag [ara::diffpair $small_n]
    layout_check [list [layout dpair_ck_float $frag {
        wipe {polycont} {*}[lindex [shapes_of $frag polycont] 0]
    }]]
} -result {1 {FAIL dpair_ck_float: row 1 has no dummy finger at its left end} {LAYOUT CHECK FAIL}}

test layout-check-dummy-alias {a floating gate labelled with the rail's name is not taken for a dummy} -setup sky130 -body {
    set frag [ara::diffpair $small_n]
    lassign [lindex [shapes_of $frag n,gate] 0] x1 y1 x2 y2
    set factor [ara::magic_factor]
    layout_check [list [layout dpair_ck_alias $frag {
        wipe {polycont} {*}[lindex [shapes_of $frag polycont] 0]
        box values [expr {$x1 * $factor}] [expr {($y2 + 10) * $factor}] \
            [expr {$x2 * $factor}] [expr {($y2 + 11) * $factor}]
        label VSS c [ara::layer poly]
    }]]
} -result {1 {FAIL dpair_ck_alias: net VSS is split into separate nodes} {LAYOUT CHECK FAIL}}

test layout-check-dummy-second-row {rows are numbered from the bottom} -setup sky130 -body {
    set frag [ara::diffpair $small_p]
    set gates [lsort -integer -index 1 [shapes_of $frag p,gate]]
    set upper [lsort -integer -index 0 [lrange $gates [expr {[llength $gates] / 2}] end]]
    layout_check [list [layout dpair_ck_row2 $frag {wipe {p,gate} {*}[lindex $upper end]}]]
} -result {1 {FAIL dpair_ck_row2: row 2 has no dummy finger at its right end} {LAYOUT CHECK FAIL}}

# INSTANCES
test layout-check-instances {two instances with different faults are both named, in either order} -setup sky130 -body {
    faulty_pairs
    list [layout_check [list [parent_cell ota_ck_ab {dpair_ck_open dpair_ck_bare}]]] \
         [layout_check [list [parent_cell ota_ck_ba {dpair_ck_bare dpair_ck_open}]]]
} -result {{1 {FAIL ota_ck_ab/dpair_ck_bare_0: row 1 has no dummy finger at its left end} {FAIL ota_ck_ab/dpair_ck_open_0: no closed ptap ring around its devices (open on the left side)} {LAYOUT CHECK FAIL}} {1 {FAIL ota_ck_ba/dpair_ck_bare_0: row 1 has no dummy finger at its left end} {FAIL ota_ck_ba/dpair_ck_open_0: no closed ptap ring around its devices (open on the left side)} {LAYOUT CHECK FAIL}}}

test layout-check-files {faults in two files are both named, whichever file is read first} -setup sky130 -body {
    faulty_pairs
    list [layout_check [list [gds_of dpair_ck_open] [gds_of dpair_ck_bare]]] \
         [layout_check [list [gds_of dpair_ck_bare] [gds_of dpair_ck_open]]]
} -result {{1 {FAIL dpair_ck_open: no closed ptap ring around its devices (open on the left side)} {FAIL dpair_ck_bare: row 1 has no dummy finger at its left end} {LAYOUT CHECK FAIL}} {1 {FAIL dpair_ck_bare: row 1 has no dummy finger at its left end} {FAIL dpair_ck_open: no closed ptap ring around its devices (open on the left side)} {LAYOUT CHECK FAIL}}}

test layout-check-nested {a faulty cell placed twice, one level down, is named at both places} -setup sky130 -body {
    faulty_pairs
    layout dpair_ck_n [ara::diffpair $small_n]
    parent_cell ota_ck_inner {dpair_ck_n dpair_ck_bare}
    layout_check [list [parent_cell ota_ck_outer {ota_ck_inner dpair_ck_bare}]]
} -result {1 {FAIL ota_ck_outer/dpair_ck_bare_0: row 1 has no dummy finger at its left end} {FAIL ota_ck_outer/ota_ck_inner_0/dpair_ck_bare_0: row 1 has no dummy finger at its left end} {LAYOUT CHECK FAIL}}

# CAPACITOR ARRAYS
test layout-check-array-clean {a 4 by 4 array with its ring of dummy units passes} -setup sky130 -body {
    layout_check [list [layout caparray_ck_clean [cap_array 4 4]]]
} -result {0 {LAYOUT CHECK PASS}}

test layout-check-array-faults {a missing or active unit on each side of an array is named by site and side} -setup sky130 -body {
    layout_check [list [layout caparray_ck_faults [cap_array 4 4 {
        1,2 missing 4,3 active 2,1 active 3,4 missing
    }]]]
} -result {1 {FAIL caparray_ck_faults: capacitor array has no dummy unit at site (2,1) on its bottom side} {FAIL caparray_ck_faults: capacitor array has no dummy unit at site (1,2) on its left side} {FAIL caparray_ck_faults: capacitor array has no dummy unit at site (4,3) on its right side} {FAIL caparray_ck_faults: capacitor array has no dummy unit at site (3,4) on its top side} {LAYOUT CHECK FAIL}}

test layout-check-array-pitch {the pitch is the smallest step, whether the wide step comes first or last} -setup sky130 -body {
    set layouts {}
    foreach column {2 4} {
        set faults {}
        for {set row 1} {$row <= 5} {incr row} {
            dict set faults $column,$row missing
        }
        lappend layouts [layout caparray_ck_gap$column [cap_array 5 5 $faults]]
    }
    layout_check $layouts
} -result {1 {FAIL caparray_ck_gap2: capacitor array has no dummy unit at site (2,1) on its bottom side} {FAIL caparray_ck_gap2: capacitor array has no dummy unit at site (2,5) on its top side} {FAIL caparray_ck_gap4: capacitor array has no dummy unit at site (4,1) on its bottom side} {FAIL caparray_ck_gap4: capacitor array has no dummy unit at site (4,5) on its top side} {LAYOUT CHECK FAIL}}

test layout-check-array-ring {an array needs a closed p-tap ring too} -setup sky130 -body {
    set frag [cap_array 3 3]
    lassign [ring_of $frag] ix1 iy1 ix2 iy2 ox1 oy1 ox2 oy2
    set cx [expr {($ix1 + $ix2) / 2}]
    layout_check [list [layout caparray_ck_open $frag {
        wipe {ptap ptapcont} $cx $iy2 [expr {$cx + 1}] $oy2
    }]]
} -result {1 {FAIL caparray_ck_open: no closed ptap ring around its devices (open on the top side)} {LAYOUT CHECK FAIL}}

test layout-check-array-offgrid {a unit moved one grid step off its site fails} -setup sky130 -body {
    set frag [cap_array 3 3]
    set units [shapes_of $frag mim]
    layout_check [list [layout caparray_ck_shift $frag {
        set factor [ara::magic_factor]
        box values {*}[lmap v [lindex $units 0] {expr {$v * $factor}}]
        select area mimcap
        move e $factor
    }]]
} -result {1 {FAIL caparray_ck_shift: capacitor units do not sit on a regular grid of sites} {LAYOUT CHECK FAIL}}

# MISSING AND GARBLED INPUT
test layout-check-no-devices {a matched cell with no devices fails} -setup sky130 -body {
    set frag [ara::frag]
    ara::add_pin frag A m1 0 0 100 100
    layout_check [list [layout mirror_ck_empty $frag]]
} -result {1 {FAIL mirror_ck_empty: no devices found in the drawn layout} {LAYOUT CHECK FAIL}}

test layout-check-missing-file {a layout that does not exist is an error} -setup sky130 -body {
    layout_check [list [file join $layout_dir absent.gds]]
} -match glob -result {1 {error: layout */absent.gds does not exist} {LAYOUT CHECK FAIL}}

test layout-check-unreadable {a layout path that is a folder cannot be read} -setup sky130 -body {
    file mkdir [file join $layout_dir folder.gds]
    layout_check [list [file join $layout_dir folder.gds]]
} -match glob -result {1 {error: layout */folder.gds cannot be read} {LAYOUT CHECK FAIL}}

test layout-check-empty-file {an empty file is not a layout} -setup sky130 -body {
    close [open [file join $layout_dir empty.gds] w]
    layout_check [list [file join $layout_dir empty.gds]]
} -match glob -result {1 {error: layout */empty.gds is not a readable GDS file: file ends before the library does} {LAYOUT CHECK FAIL}}

test layout-check-text-file {a text file is not a layout} -setup sky130 -body {
    set out [open [file join $layout_dir text.gds] w]
    puts $out "dpair_n_abba"
    close $out
    layout_check [list [file join $layout_dir text.gds]]
} -match glob -result {1 {error: layout */text.gds is not a readable GDS file: * at byte 0*} {LAYOUT CHECK FAIL}}

test layout-check-truncated {a GDS file cut short is an error} -setup sky130 -body {
    set in [open [layout dpair_ck_n [ara::diffpair $small_n]] rb]
    set data [read $in]
    close $in
    set out [open [file join $layout_dir dpair_ck_cut_short.gds] wb]
    puts -nonewline $out [string range $data 0 [expr {[string length $data] / 2}]]
    close $out
    layout_check [list [file join $layout_dir dpair_ck_cut_short.gds]]
} -match glob -result {1 {error: layout */dpair_ck_cut_short.gds is not a readable GDS file: *} {LAYOUT CHECK FAIL}}

test layout-check-dangling {a GDS file that places a cell it does not define is an error} -setup sky130 -body {
    layout_check [list [gds_placing [file join $layout_dir dangling.gds] dpair_dangling absent]]
} -match glob -result {1 {error: layout */dangling.gds is not a readable GDS file: cell dpair_dangling places cell absent, which the file does not define} {LAYOUT CHECK FAIL}}

test layout-check-loop {a GDS file whose cell places itself is an error} -setup sky130 -body {
    layout_check [list [gds_placing [file join $layout_dir loop.gds] dpair_loop dpair_loop]]
} -match glob -result {1 {error: layout */loop.gds is not a readable GDS file: cells dpair_loop place each other in a loop} {LAYOUT CHECK FAIL}}

test layout-check-bad-among-good {a bad file fails the run even when the others pass} -setup sky130 -body {
    layout_check [list [layout dpair_ck_n [ara::diffpair $small_n]] [file join $layout_dir absent.gds]]
} -match glob -result {1 {error: layout */absent.gds does not exist} {LAYOUT CHECK FAIL}}

test layout-check-no-layouts {a run without layouts fails} -setup sky130 -body {
    layout_check {}
} -result {1 {error: no layout to check} {LAYOUT CHECK FAIL}}

test layout-check-nokit {a kit without a table fails the check} -setup sky130 -body {
    layout_check [list [layout dpair_ck_n [ara::diffpair $small_n]]] nokit
} -result {1 {error: kit 'nokit' has no table: nokit/rules.tcl is missing from kits/} {LAYOUT CHECK FAIL}}

test layout-check-wrong-tech {a Magic started without the kit's technology fails the check} -setup sky130 -body {
    layout_check [list [layout dpair_ck_n [ara::diffpair $small_n]]] sky130 /dev/null
} -result {1 {error: Magic runs technology minimum, and kit 'sky130' needs sky130A} {LAYOUT CHECK FAIL}}

# GDS STRUCTURE
# The structure errors are read by the check's own procedures.
source [file join $::project_dir verify layout.tcl]

# GDS records by name, for files written record by record. The library
# prefix (header, bgnlib, libname, units) takes 62 bytes and bgnstr 28.
proc gds_piece {piece} {
    lassign $piece name text
    set stamp [string repeat "\0" 24]
    switch -- $name {
        header   { gds_record 0x00 2 [binary format S 600] }
        bgnlib   { gds_record 0x01 2 $stamp }
        libname  { gds_record 0x02 6 lib }
        units    { gds_record 0x03 5 [string repeat "\0" 16] }
        endlib   { gds_record 0x04 0 }
        bgnstr   { gds_record 0x05 2 $stamp }
        strname  { gds_record 0x06 6 $text }
        endstr   { gds_record 0x07 0 }
        boundary { gds_record 0x08 0 }
        raw      { set text }
        default  { error "no GDS record $name" }
    }
}

proc gds_structure {name pieces} {
    set path [file join $::layout_dir $name.gds]
    set out [open $path wb]
    foreach piece $pieces {
        puts -nonewline $out [gds_piece $piece]
    }
    close $out
    catch {ara::verify::gds_cells $path} result
    return $result
}

set gds_prefix {header bgnlib libname units}

test layout-check-gds-length {a record shorter than its header, of odd length or past the end is an error} -setup sky130 -body {
    list [gds_structure short [list [list raw [binary format Scc 2 0 2]]]] \
         [gds_structure odd [list [list raw [binary format Scca3 7 0 2 abc]]]] \
         [gds_structure long [list header [list raw [binary format Scc 64 1 2][string repeat "\0" 24]]]]
} -result {{record at byte 0 has a bad length 2} {record at byte 0 has a bad length 7} {record at byte 6 has a bad length 64}}

test layout-check-gds-header-cut {a file that ends inside a record header is an error} -setup sky130 -body {
    gds_structure header_cut [list header [list raw "\0\x1c"]]
} -result {file ends inside a record header at byte 6}

test layout-check-gds-no-header {a file that does not begin with a stream header is an error} -setup sky130 -body {
    gds_structure no_header {bgnlib libname units endlib}
} -result {no stream header, record 01 at byte 0 comes first}

test layout-check-gds-no-library {a header not followed by a library begin is an error} -setup sky130 -body {
    gds_structure no_library {header libname units endlib}
} -result {no library begins, record 02 at byte 6 follows the header}

test layout-check-gds-between-cells {an element outside every cell is an error} -setup sky130 -body {
    gds_structure between [concat $gds_prefix {boundary endlib}]
} -result {record 08 at byte 62 does not belong between cells}

test layout-check-gds-unnamed {a cell with an empty name is an error} -setup sky130 -body {
    gds_structure unnamed [concat $gds_prefix {bgnstr {strname ""} endstr endlib}]
} -result {cell without a name at byte 90}

test layout-check-gds-no-name {a cell that ends without a name is an error} -setup sky130 -body {
    gds_structure no_name [concat $gds_prefix {bgnstr endstr endlib}]
} -result {cell ending at byte 90 has no name}

test layout-check-gds-element-first {an element before the cell's name is an error} -setup sky130 -body {
    gds_structure element_first [concat $gds_prefix {bgnstr boundary endstr endlib}]
} -result {element at byte 90 belongs to no named cell}

test layout-check-gds-twice {a cell defined twice is an error} -setup sky130 -body {
    gds_structure twice [concat $gds_prefix {bgnstr {strname a} endstr bgnstr {strname a} endstr endlib}]
} -result {cell a is defined twice}

test layout-check-gds-out-of-place {a library record inside a cell is an error} -setup sky130 -body {
    gds_structure out_of_place [concat $gds_prefix {bgnstr {strname a} units endstr endlib}]
} -result {record 03 at byte 96 does not belong inside cell a}

test layout-check-gds-in-element {a cell record or an unknown record inside an element is an error} -setup sky130 -body {
    list [gds_structure in_element [concat $gds_prefix {bgnstr {strname a} boundary bgnstr}]] \
         [gds_structure unknown [concat $gds_prefix {bgnstr {strname a} boundary} \
                                     [list [list raw [gds_record 0x3C 0]]]]]
} -result {{record 05 at byte 100 does not belong inside an element of cell a} {record 3C at byte 100 does not belong inside an element of cell a}}

test layout-check-gds-unended {a file that ends inside a cell is an error} -setup sky130 -body {
    gds_structure unended [concat $gds_prefix {bgnstr {strname a}}]
} -result {file ends before the library does}

test layout-check-gds-no-cell {a library without cells is an error} -setup sky130 -body {
    gds_structure no_cell [concat $gds_prefix {endlib}]
} -result {library holds no cell}

test layout-check-gds-after-end {data after the library's end is an error, zeros that pad a block are not} -setup sky130 -body {
    set cell [concat $gds_prefix {bgnstr {strname a} endstr endlib}]
    list [gds_structure after_end [concat $cell [list [list raw xy]]]] \
         [gds_structure padded [concat $cell [list [list raw [string repeat "\0" 10]]]]]
} -result {{data follows the end of the library at byte 104} {a {}}}

# MAG AND EXT FILES
test layout-check-mag-clean {a saved cell is read as rectangles by section, labels and properties skipped} -setup sky130 -body {
    ara::verify::read_mag [case_file layout_check/clean.mag]
} -result {metal1 {{0 0 4 4}}}

test layout-check-mag-offgrid {a rectangle off the internal grid is an error} -setup sky130 -body {
    message_of {ara::verify::read_mag [case_file layout_check/offgrid.mag]}
} -match glob -result {*/offgrid.mag: rect 1 0 4 4 is off the internal grid}

test layout-check-mag-garbled {a line that is no rectangle inside a layer section is an error} -setup sky130 -body {
    message_of {ara::verify::read_mag [case_file layout_check/garbled.mag]}
} -match glob -result {*/garbled.mag: cannot read 'rect 0 0 4' in section metal1}

test layout-check-mag-missing {a saved cell that is not there is an error} -setup sky130 -body {
    message_of {ara::verify::read_mag [case_file layout_check/absent.mag]}
} -match glob -result {couldn't open "*/absent.mag": no such file or directory}

test layout-check-device {an extracted transistor line gives its model, corner, substrate and terminals} -setup sky130 -body {
    ara::verify::ReadDevice {device msubckt sky130_fd_pr__nfet_01v8 70 0 71 1 l=30 w=84 "VSS" "CLK" 60 0 "B" 84 5880,308 "A" 84 5880,308}
} -result {model sky130_fd_pr__nfet_01v8 x 70 y 0 substrate VSS nodes {CLK B A}}

test layout-check-device-garbled {a device line that is cut, unbalanced, off the integers or short of terminals is an error} -setup sky130 -body {
    set lines [list \
        {device msubckt sky130_fd_pr__nfet_01v8 70 0} \
        "device msubckt \{sky130_fd_pr__nfet_01v8 70 0 71 1 l=30 w=84 \"VSS\" \"CLK\" 60 0 \"B\" 84 0" \
        {device msubckt sky130_fd_pr__nfet_01v8 7O 0 71 1 l=30 w=84 "VSS" "CLK" 60 0 "B" 84 0} \
        {device msubckt sky130_fd_pr__nfet_01v8 70 0 71 1 l=30 w=84 "VSS" "CLK" 60 0} \
        {device msubckt sky130_fd_pr__nfet_01v8 70 0 71 1 l=30 w=84}]
    lmap line $lines {
        expr {[message_of {ara::verify::ReadDevice $line}] eq "cannot read the extracted device '$line'"}
    }
} -result {1 1 1 1 1}

# KNOWN WEAKNESSES
# Dummies are judged only in cells named as matched primitives, so a
# common-centroid pair in a cell of another name, like the quantizer's
# latch input pair, is not held to them.
test layout-check-miss-by-name {a common-centroid pair without dummies fails in a cell of any name} -setup sky130 -body {
    set frag [ara::matched {who "latch pair" type n w 1 l 0.5 dummies 0
        devices {LI1 {d X1 g OP s LT} LI2 {d X2 g ON s LT}}
        rows {{LI1 LI2 LI2 LI1}} ports {X1 X2 OP ON LT}}]
    layout_check [list [layout latch_ck_pair $frag]]
} -result {1 {FAIL latch_ck_pair: row 1 has no dummy finger at its left end} {FAIL latch_ck_pair: row 1 has no dummy finger at its right end} {LAYOUT CHECK FAIL}}

# Devices are found by the gate layers of the kit table, which names one
# transistor of each polarity, so a low-threshold NMOS is no device to the
# check.
test layout-check-miss-device-kind {a low-threshold NMOS without a ring fails beside a clean pair} -setup sky130 -body {
    set frag [ara::label_tracks [ara::routed_row {type n w 1 l 0.5 pattern {M1} dummies 0
        bulk VSS devices {M1 {d D g G s S}}}] {D G S}]
    layout lvt_ck $frag {
        set factor [ara::magic_factor]
        box values {*}[lmap v [lindex [shapes_of $frag n,gate] 0] {expr {$v * $factor}}]
        paint nfetlvt
    }
    layout dpair_ck_n [ara::diffpair $small_n]
    layout_check [list [parent_cell blk_ck_lvt {dpair_ck_n lvt_ck}]]
} -result {1 {FAIL blk_ck_lvt/lvt_ck_0: no closed ptap ring around its devices (no ptap found)} {LAYOUT CHECK FAIL}}

# The same holds for the dummy units of a capacitor array.
test layout-check-miss-array-by-name {an array with an active edge unit fails in a cell of any name} -setup sky130 -body {
    layout_check [list [layout caps_ck_array [cap_array 3 3 {1,2 active}]]]
} -result {1 {FAIL caps_ck_array: capacitor array has no dummy unit at site (1,2) on its left side} {LAYOUT CHECK FAIL}}

# A cell is judged by its own paint, so a transistor that only forms where
# a parent's poly crosses a child's diffusion belongs to neither.
test layout-check-miss-split-device {a transistor formed across two cells needs a ring} -setup sky130 -body {
    set diffusion [ara::frag]
    ara::add diffusion n,diff 0 0 400 200
    ara::emit diff_ck $diffusion $layout_dir 0
    set pair [ara::diffpair $small_n]
    ara::emit dpair_ck_n $pair $layout_dir 0
    set frag [ara::frag]
    ara::add frag poly 180 -60 220 260
    dict lappend frag instances {diff_ck 0 0 400 200}
    lassign [ara::bbox $pair] left
    ara::place frag dpair_ck_n $pair [expr {2000 - $left}] 0
    ara::emit blk_ck_split $frag $layout_dir 0
    layout_check [list [gds_of blk_ck_split]]
} -result {1 {FAIL blk_ck_split: no closed ptap ring around its devices (open on the left side)} {LAYOUT CHECK FAIL}}
