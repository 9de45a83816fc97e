source [file join [file dirname [info script]] helpers.tcl]
source [file join $::project_dir studies bias decks.tcl]

proc bias_copy {bench path} {
    biasdecks::rewrite [read_file $path] $bench
}

proc built_deck {bench} {
    file join $::project_dir build sky130 benches $bench.spice
}

# Top-level element lines of a deck, as lists of upper-case words.
proc top_lines {text} {
    set lines [split $text \n]
    lmap index [biasdecks::elements $lines] {biasdecks::statement $lines $index}
}

# Instances of the bias cell, stand-ins left, the DUT line kept as it was,
# and lines added less lines removed.
proc copy_summary {bench dut} {
    set deck [read_file [built_deck $bench]]
    set copy [biasdecks::rewrite $deck $bench]
    set elements [top_lines $copy]
    set instances [llength [lmap words $elements {
        expr {[string match X* [lindex $words 0]] && [lindex $words end] eq "BIAS" ? 1 : [continue]}
    }]]
    set left 0
    foreach head [dict get $biasdecks::benches $bench standins] {
        foreach words $elements {
            if {[biasdecks::starts_with $words $head]} {
                incr left
            }
        }
    }
    set dut_lines [lsearch -all -regexp [split $deck \n] "^xdut .* $dut\$"]
    set kept [expr {[llength $dut_lines] == 1
        && [lindex [split $deck \n] $dut_lines] in [split $copy \n]}]
    set change [expr {[llength [split $copy \n]] - [llength [split $deck \n]]}]
    list $instances $left $kept $change
}

# HAND-WRITTEN DECK
test bias-study-case {the stand-ins give way to the reference and the cell, the rest is kept} -body {
    string equal [bias_copy ota_tb [case_file bias_study/ota_tb.spice]] \
        [read_file [case_file bias_study/ota_tb_copy.spice]]
} -result 1

test bias-study-continued {a stand-in in lower case over two lines is dropped whole} -body {
    string equal [bias_copy ota_tb [case_file bias_study/continued.spice]] \
        [read_file [case_file bias_study/ota_tb_copy.spice]]
} -result 1

# BUILT DECKS
# ota_tb and ota_step_tb lose ten and twelve stand-in lines, quant_tb two,
# and each gains the reference, the cell and a comment.
test bias-study-ota {the ota copy holds one bias cell and no stand-in} -body {
    copy_summary ota_tb ota
} -result {1 0 1 -7}

test bias-study-ota-step {the ota_step copy holds one bias cell and no stand-in} -body {
    copy_summary ota_step_tb ota
} -result {1 0 1 -9}

test bias-study-quant {the quant copy holds one bias cell and no stand-in} -body {
    copy_summary quant_tb quantizer
} -result {1 0 1 1}

test bias-study-cmref {in the ota_step copy CMREF comes from the cell and still sets CMC} -body {
    set copy [bias_copy ota_step_tb [built_deck ota_step_tb]]
    set on [lmap words [top_lines $copy] {
        expr {"CMREF" in [lrange $words 1 end] ? [lindex $words 0] : [continue]}
    }]
    list $on [regexp -line -nocase {^BCMC CMC GND V = v\(cmref\)} $copy]
} -result {XBIAS 1}

test bias-study-port-order {the cell's nets follow the ports of the built bias netlist} -body {
    set header [lsearch -inline -regexp [split [read_file \
        [file join $::project_dir build sky130 spice bias.spice]] \n] {^\.subckt bias }]
    set ports [lrange $header 2 end]
    set nets [lrange [lindex [biasdecks::bias_lines] 1] 1 end-1]
    lmap port $ports net $nets {expr {$port eq $net ? [continue] : "$port=$net"}}
} -result {AVDD=VDDB VSS=GND}

# REFUSALS
test bias-study-no-standin {a deck without one of the stand-ins is refused} -body {
    message_of {bias_copy ota_tb [case_file bias_study/no_standin.spice]}
} -result {ota_tb: the deck has 0 lines 'ICN VDDB VCN ...', not one}

test bias-study-twice {a stand-in that is there twice is refused} -body {
    message_of {bias_copy ota_tb [case_file bias_study/twice.spice]}
} -result {ota_tb: the deck has 2 lines 'VSN SN GND ...', not one}

test bias-study-no-dut {a deck without the DUT is refused} -body {
    message_of {bias_copy ota_tb [case_file bias_study/no_dut.spice]}
} -result {ota_tb: the deck holds 0 instances of ota, not one}

test bias-study-two-duts {a deck with two DUTs is refused} -body {
    message_of {bias_copy ota_tb [case_file bias_study/two_duts.spice]}
} -result {ota_tb: the deck holds 2 instances of ota, not one}

test bias-study-other-dut {a quant deck holds no quantizer when given the ota bench} -body {
    message_of {bias_copy quant_tb [case_file bias_study/ota_tb.spice]}
} -result {quant_tb: the deck holds 0 instances of quantizer, not one}

test bias-study-no-supply {a deck without the stand-ins' own supply is refused} -body {
    message_of {bias_copy ota_tb [case_file bias_study/no_supply.spice]}
} -result {ota_tb: the deck has no single line 'VBIAS VDDB GND' to supply the bias cell}

test bias-study-extra {a further element on a bias net is refused} -body {
    message_of {bias_copy ota_tb [case_file bias_study/extra_standin.spice]}
} -result {ota_tb: net VCN is on 'RKEEP VCN GND 1g' as well}

test bias-study-unknown-bench {a bench without a list of stand-ins is refused} -body {
    message_of {bias_copy clock_tb [case_file bias_study/ota_tb.spice]}
} -result {no stand-ins are known for bench clock_tb}

test bias-study-missing {a deck that is not there is refused} -body {
    message_of {biasdecks::write ota_tb [case_file bias_study/gone.spice] \
        [file join $::project_dir build test bias_study gone.spice]}
} -match glob -result {deck */gone.spice cannot be read}

# COMMAND LINE
test bias-study-script {the script writes the copy and exits 0} -body {
    set copy [file join $::project_dir build test bias_study ota_tb.spice]
    file delete -force $copy
    lassign [run_program tclsh [file join $::project_dir studies bias decks.tcl] \
        ota_tb [case_file bias_study/ota_tb.spice] $copy] code output
    list $code [string equal [read_file $copy] [read_file [case_file bias_study/ota_tb_copy.spice]]]
} -result {0 1}

test bias-study-script-fails {the script exits 1 with its message and writes nothing} -body {
    set copy [file join $::project_dir build test bias_study no_dut.spice]
    file delete -force $copy
    lassign [run_program tclsh [file join $::project_dir studies bias decks.tcl] \
        ota_tb [case_file bias_study/no_dut.spice] $copy] code output
    list $code $output [file exists $copy]
} -result {1 {error: ota_tb: the deck holds 0 instances of ota, not one} 0}
