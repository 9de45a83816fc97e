source [file join [file dirname [info script]] helpers.tcl]

test kit-nokit {a kit without a table stops with a message} -body {
    message_of {ara::kit_load nokit}
} -result {kit 'nokit' has no table: nokit/rules.tcl is missing from kits/}

test kit-nokit-makefile {the Makefile's kit lookup fails for nokit} -body {
    list [catch {exec tclsh [file join $::project_dir lib kitinfo.tcl] nokit magicrc} message] \
         [string match "*kit 'nokit' has no table*" $message]
} -result {1 1}

# TABLES OF THE MADE-UP KIT
# Each case folder under tests/cases/kits holds one table of the kit nokit.
proc nokit {case} {
    ara::kit_load nokit [case_file kits/$case]
}

test kit-partial-table {a table that leaves out a rule is refused} -body {
    message_of {nokit partial}
} -result {kit 'nokit': its table sets no rule(m1,space)}

test kit-broken-table {a table that is not valid Tcl is refused} -body {
    message_of {nokit broken}
} -match glob -result {kit 'nokit': its table does not load: *}

test kit-mim-area {a table without the MIM area capacitance is refused} -body {
    message_of {nokit nocarea}
} -result {kit 'nokit': its table sets no device(mim,carea)}

test kit-mim-perimeter {a table without the MIM perimeter capacitance is refused} -body {
    message_of {nokit nocperim}
} -result {kit 'nokit': its table sets no device(mim,cperim)}

# REQUIRED KEYS
# Each key in turn is taken out of the SKY130 table, in a folder of the
# test's own under build/test.
test kit-every-key {every key of the SKY130 table is required, and a table without it is refused} -body {
    set folder [file join $::project_dir build test kit every_key]
    file delete -force $folder
    file mkdir [file join $folder nokit]
    set source [file join $::project_dir kits sky130 rules.tcl]
    set tested {}
    set wrong {}
    foreach {group keys} $ara::required {
        foreach key $keys {
            set out [open [file join $folder nokit rules.tcl] w]
            puts $out [list source $source]
            puts $out [list unset ${group}($key)]
            close $out
            set message [message_of {ara::kit_load nokit $folder}]
            if {$message ne "kit 'nokit': its table sets no $group\($key\)"} {
                lappend wrong "$group\($key\)" $message
            }
            lappend tested "$group\($key\)"
        }
    }
    set table {}
    dict for {group values} [ara::ReadTable $source] {
        foreach key [dict keys $values] {
            lappend table "$group\($key\)"
        }
    }
    list [expr {[lsort $tested] eq [lsort $table]}] $wrong
} -result {1 {}}

# Kit keys named in the sources, with a key that holds a variable read for
# each value that the variable takes. Layer keys read through a variable
# are those of the paint order.
proc keys_read {} {
    set values [dict create type {n p} metal [ara::kitvalue stack metals] \
        name [ara::kitvalue stack vias]]
    set found {}
    set files {}
    foreach folder {benches cells lib verify xschem} {
        lappend files {*}[glob -directory [file join $::project_dir $folder] *.tcl]
    }
    foreach file [lsort $files] {
        set pattern {ara::(r|layer|kitvalue ([a-z]+))\s+((?:[A-Za-z0-9_,]|\$\{?[a-z]+\}?)+)}
        foreach {all reader group key} [regexp -all -inline $pattern [read_file $file]] {
            switch -- $reader {
                r { set group rule }
                layer { set group layer }
            }
            if {![regexp {\$\{?([a-z]+)\}?} $key variable name]} {
                lappend found "$group\($key\)"
                continue
            }
            if {$name eq "key"} {
                continue
            }
            if {![dict exists $values $name]} {
                lappend found "[file tail $file]: $group\($key\)"
                continue
            }
            foreach value [dict get $values $name] {
                lappend found "$group\([string map [list $variable $value] $key]\)"
            }
        }
    }
    foreach key $ara::paint_order {
        lappend found "layer\($key\)"
    }
    lsort -unique $found
}

test kit-keys-read {every kit key that the sources read is required} -setup sky130 -body {
    set found [keys_read]
    set missing {}
    foreach entry $found {
        if {![regexp {^([a-z]+)\((.+)\)$} $entry -> group key]
                || ![dict exists $ara::required $group]
                || $key ni [dict get $ara::required $group]} {
            lappend missing $entry
        }
    }
    list $missing [expr {"device(mim,carea)" in $found}] \
        [expr {"rule(polycont,pdiff_space)" in $found}] [expr {"rule(via3,enc_dir)" in $found}]
} -result {{} 1 1 1}

# THE MAGIC BUILD
# cells/build.tcl runs under Magic as the Makefile runs it, with the given
# settings in place of the Makefile's.
proc build_run {name variables} {
    ara::kit_load sky130
    set dir [file join $::project_dir build test kit $name]
    file delete -force $dir
    lassign [run_program env -u ARA_KIT -u ARA_BUILD -u ARA_CELLS \
        ARA_BUILD=$dir ARA_CELLS=prims {*}$variables \
        magic -dnull -noconsole -rcfile [magicrc] [file join $::project_dir cells build.tcl] \
        < /dev/null] status output
    list $status [lsearch -all -inline [split $output \n] error:*] [file exists $dir]
}

test kit-build-unset {the build stops without ARA_KIT, naming it} -body {
    build_run unset {}
} -result {1 {{error: ARA_KIT is not set; it must name a kit, such as sky130}} 0}

test kit-build-empty {the build stops with an empty ARA_KIT, naming it} -body {
    build_run empty {ARA_KIT=}
} -result {1 {{error: ARA_KIT is not set; it must name a kit, such as sky130}} 0}

test kit-build-nokit {the build stops for a kit without a table} -body {
    build_run nokit {ARA_KIT=nokit}
} -result {1 {{error: kit 'nokit' has no table: nokit/rules.tcl is missing from kits/}} 0}

test kit-grid-steps {lengths turn into whole grid steps} -setup sky130 -body {
    list [ara::grid 0.42] [ara::grid 2] [ara::um 84]
} -result {84 400 0.42}

test kit-grid-off {a length between grid steps is an error} -setup sky130 -body {
    message_of {ara::grid 0.4123 w}
} -result {w 0.4123 um is not on the 0.005 um grid}

test kit-grid-garbled {a length that is not a number is an error} -setup sky130 -body {
    message_of {ara::grid 1u w}
} -result {w '1u' is not a number}
