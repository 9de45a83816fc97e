namespace eval biasdecks {
    # Each stand-in line is named by its first words, the element and its
    # nodes, so that a new size or value in the table still matches.
    variable benches {
        ota_tb {
            dut ota
            standins {
                {ITAIL VDDB VBN} {XMBN VBN VBN GND GND}
                {XMBP VBP VBP VDDB VDDB} {IBP VBP GND}
                {ICN VDDB VCN} {XMCN VCN VCN SN GND} {VSN SN GND}
                {VSP VDDB SP} {XMCP VCP VCP SP VDDB} {ICP VCP GND}
            }
            nets {SN SP}
        }
        ota_step_tb {
            dut ota
            standins {
                {ITAIL VDDB VBN} {XMBN VBN VBN GND GND}
                {XMBP VBP VBP VDDB VDDB} {IBP VBP GND}
                {ICN VDDB VCN} {XMCN VCN VCN SN GND} {VSN SN GND}
                {VSP VDDB SP} {XMCP VCP VCP SP VDDB} {ICP VCP GND}
                {ICM VDDB CMREF} {XMCM CMREF CMREF GND GND}
            }
            nets {SN SP}
        }
        quant_tb {
            dut quantizer
            standins {{IPRE VDDB VBNQ} {XMBQ VBNQ VBNQ GND GND}}
            nets {}
        }
    }

    # The stand-in network's own supply VBIAS stays and feeds the cell, so
    # the DUT's supply source still carries the DUT's current alone.
    variable supply {VBIAS VDDB GND}
    variable reference 0.5u
    variable ports {IBIAS VBN VBP VCN VCP VBNQ CMREF}
}

proc biasdecks::words {line} {
    string toupper [regexp -all -inline {\S+} $line]
}

proc biasdecks::bias_lines {} {
    variable reference
    list "IREF VDDB IBIAS $reference" \
        "xbias IBIAS VBN VBP VCN VCP VBNQ CMREF VDDB GND bias"
}

# TOP-LEVEL ELEMENT LINES
# Index of each line after the title that is outside the deck's own
# subcircuits and control blocks, and is no comment, dot line or
# continuation.
proc biasdecks::elements {lines} {
    set found {}
    set inside ""
    set index 0
    foreach line [lrange $lines 1 end] {
        incr index
        set first [string tolower [lindex [biasdecks::words $line] 0]]
        if {$inside eq "subckt"} {
            if {$first eq ".ends"} {
                set inside ""
            }
            continue
        }
        if {$inside eq "control"} {
            if {$first eq ".endc"} {
                set inside ""
            }
            continue
        }
        switch -- $first {
            .subckt { set inside subckt; continue }
            .control { set inside control; continue }
        }
        if {$first eq "" || [string index $first 0] in {* . +}} {
            continue
        }
        lappend found $index
    }
    return $found
}

# Words of the element at index, its continuation lines included.
proc biasdecks::statement {lines index} {
    set words [biasdecks::words [lindex $lines $index]]
    foreach line [lrange $lines $index+1 end] {
        if {[string index [string trimleft $line] 0] ne "+"} {
            break
        }
        lappend words {*}[biasdecks::words [string range [string trimleft $line] 1 end]]
    }
    return $words
}

proc biasdecks::starts_with {words head} {
    expr {[lrange $words 0 [llength $head]-1] eq [string toupper $head]}
}

# COPY OF ONE DECK
proc biasdecks::rewrite {text bench} {
    variable benches
    variable supply
    variable ports
    if {![dict exists $benches $bench]} {
        error "no stand-ins are known for bench $bench"
    }
    set dut [dict get $benches $bench dut]
    set lines [split $text \n]
    set elements [biasdecks::elements $lines]

    set duts {}
    set supplies 0
    foreach index $elements {
        set words [biasdecks::statement $lines $index]
        if {[string match X* [lindex $words 0]] && [lindex $words end] eq [string toupper $dut]} {
            lappend duts $index
        }
        if {[biasdecks::starts_with $words $supply]} {
            incr supplies
        }
    }
    if {[llength $duts] != 1} {
        error "$bench: the deck holds [llength $duts] instances of $dut, not one"
    }
    if {$supplies != 1} {
        error "$bench: the deck has no single line '[join $supply]' to supply the bias cell"
    }

    set drop {}
    foreach head [dict get $benches $bench standins] {
        set hits [lmap index $elements {
            expr {[biasdecks::starts_with [biasdecks::statement $lines $index] $head] ? $index : [continue]}
        }]
        if {[llength $hits] != 1} {
            error "$bench: the deck has [llength $hits] lines '[join $head] ...', not one"
        }
        lappend drop [lindex $hits 0]
    }
    set drop [lsort -integer $drop]

    # A stand-in that is not on the list, or one with other nodes, would
    # still hold a bias net, so the cell's nets and those of the stand-ins
    # must be on the DUT alone once the stand-ins are gone.
    set nets [concat $ports [dict get $benches $bench nets]]
    foreach index $elements {
        if {$index in $drop || $index in $duts} {
            continue
        }
        set words [biasdecks::statement $lines $index]
        if {[lindex $words 0] in {IREF XBIAS}} {
            error "$bench: the deck has an element [lindex $words 0] already"
        }
        foreach net $nets {
            if {$net in [lrange $words 1 end]} {
                error "$bench: net $net is on '[string trim [lindex $lines $index]]' as well"
            }
        }
    }

    # Bias cell in place of the first stand-in
    set copy [list [lindex $lines 0] \
        "* $bench with the bias cell in place of its stand-in bias, written by studies/bias/decks.tcl"]
    set dropping 0
    set index 0
    foreach line [lrange $lines 1 end] {
        incr index
        if {$index == [lindex $drop 0]} {
            lappend copy {*}[biasdecks::bias_lines]
        }
        if {$index in $drop} {
            set dropping 1
        } elseif {!$dropping || [string index [string trimleft $line] 0] ne "+"} {
            set dropping 0
            lappend copy $line
        }
    }
    join $copy \n
}

proc biasdecks::write {bench deck copy} {
    if {![file readable $deck]} {
        error "deck $deck cannot be read"
    }
    set in [open $deck]
    set text [read $in]
    close $in
    set text [biasdecks::rewrite $text $bench]
    file mkdir [file dirname $copy]
    set out [open $copy w]
    puts -nonewline $out $text
    close $out
}

# COMMAND LINE
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh studies/bias/decks.tcl BENCH DECK COPY"
        exit 2
    }
    if {[catch {biasdecks::write {*}$argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
    puts "wrote [lindex $argv 2]"
}
