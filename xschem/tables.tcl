source [file join [file dirname [file normalize [info script]]] .. lib kit.tcl]
source [file join [file dirname [file normalize [info script]]] .. lib params.tcl]

namespace eval ara {
    variable sizes {}
    variable tables_error ""
}

# KIT AND SIZING TABLES
proc ara::ReadSizes {ara_sizes_path} {
    source $ara_sizes_path
    set out {}
    foreach name [info locals] {
        if {$name ne "ara_sizes_path" && ![array exists $name]} {
            dict set out $name [set $name]
        }
    }
    return $out
}

# ARA_KIT names the kit and has no default. ARA_SIZES names another sizing
# table, to try sizes without editing the kit's own. ARA_TABLES names
# another folder of kit tables, which the tests use for kits of their own.
proc ara::load_tables {} {
    global env
    variable root
    variable sizes
    if {![info exists env(ARA_KIT)] || $env(ARA_KIT) eq ""} {
        error "ARA_KIT is not set; it must name a kit, such as sky130"
    }
    set name $env(ARA_KIT)
    set folder [file join $root kits]
    if {[info exists env(ARA_TABLES)] && $env(ARA_TABLES) ne ""} {
        set folder [file normalize $env(ARA_TABLES)]
    }
    ara::kit_load $name $folder

    if {[info exists env(ARA_SIZES)] && $env(ARA_SIZES) ne ""} {
        set path [file normalize $env(ARA_SIZES)]
        if {![file readable $path]} {
            error "sizing table [file tail $path] is missing"
        }
    } else {
        set path [file join $folder $name sizes.tcl]
        if {![file readable $path]} {
            error "kit '$name' has no sizing table: $name/sizes.tcl is missing from [file tail $folder]/"
        }
    }
    if {[catch {ara::ReadSizes $path} table]} {
        error "kit '$name': its sizing table does not load: $table"
    }
    set sizes $table
}

# A kit that does not load leaves no mark until a device is netlisted, so
# that xschem still opens and netlists schematics without kit devices.
if {[catch ara::load_tables ara::tables_error] == 0} {
    set ara::tables_error ""
}

# DEVICE LINES
# In batch, a device that cannot be sized stops xschem at once. xschem
# writes the netlist only at its end, so none is left behind. With a
# display the editor stays open, and the device line carries the error.
proc ara::Stop {message} {
    global has_x
    puts stderr "error: $message"
    if {[info exists has_x]} {
        return "error: $message"
    }
    exit 1
}

# A kit that did not load is reported by ara::fet.
proc ara::prefix {} {
    variable tables_error
    if {$tables_error ne ""} {
        return ""
    }
    if {[catch {ara::kitvalue device prefix} prefix]} {
        return [ara::Stop $prefix]
    }
    return $prefix
}

# Model, total width, length and fingers of one device. xschem runs the
# @tcleval() tokens of the symbols' format with instname set, and a token
# may hold no spaces, so the instance is read from the caller. Any error
# goes through ara::Stop, because xschem turns one into a silent "?".
proc ara::nfet {} {
    if {[catch {ara::fet n [uplevel 1 {set instname}]} line]} {
        return [ara::Stop $line]
    }
    return $line
}

proc ara::pfet {} {
    if {[catch {ara::fet p [uplevel 1 {set instname}]} line]} {
        return [ara::Stop $line]
    }
    return $line
}

# MIM unit capacitor: top plate, bottom plate, model, width and length.
proc ara::mim {} {
    if {[catch {ara::Mim [uplevel 1 {set instname}]} line]} {
        return [ara::Stop $line]
    }
    return $line
}

# A MIM instance's role names an entry of the dictionary that holds the
# side of a square unit in um, such as cap_unit in the quantizer's.
proc ara::Mim {name} {
    set schematic [file rootname [file tail [xschem get current_name]]]
    set table [xschem getprop instance $name table]
    if {$table eq ""} {
        set table $schematic
    }
    set role [xschem getprop instance $name role]
    if {[catch {
        ara::CheckRole $name $role
        set entries [ara::Table $table]
        if {![dict exists $entries $role]} {
            error "device $name: the $table sizing table has no role $role"
        }
        ara::need_length $table [list $role [dict get $entries $role]] $role \
            [ara::kitvalue rule mim,width] "the kit's MIM width"
        set side [ara::number [dict get $entries $role]]
        format "%s w=%s l=%s" [ara::kitvalue device mim,model] $side $side
    } line]} {
        error "$schematic.sch: $line"
    }
    return $line
}

# The role is looked up in the sizing table's dictionary named after the
# schematic, so a device in ota.sch takes its size from the ota dictionary.
# A testbench has no dictionary of its own, so its devices name one in
# their table attribute.
#
# A count attribute of two words, a dictionary and one of its entries,
# places that many devices in parallel (m=), so that a testbench load
# follows a count kept in the sizing table. Two more words, less and a
# number, take away the devices that the cell under test holds itself.
proc ara::fet {type name} {
    set schematic [file rootname [file tail [xschem get current_name]]]
    set table [xschem getprop instance $name table]
    if {$table eq ""} {
        set table $schematic
    }
    set role [xschem getprop instance $name role]
    set dummy [xschem getprop instance $name dummy]
    if {$dummy eq ""} {
        set dummy false
    }
    set count [xschem getprop instance $name count]
    set apart [xschem getprop instance $name apart]
    if {$apart eq ""} {
        set apart false
    }
    if {[catch {
        if {$apart ni {true false}} {
            error "device $name: apart = '$apart' must be true or false"
        }
        if {$apart && ($dummy || $count ne "")} {
            error "device $name: apart cannot go with dummy or count"
        }
        set line [ara::FetSize $type $table $name $dummy $role $apart]
        if {$count ne ""} {
            append line " m=[ara::Count $name $count]"
        }
    } message]} {
        error "$schematic.sch: $message"
    }
    return $line
}

proc ara::Count {name count} {
    if {[catch {llength $count} words] || $words ni {2 4}
            || ($words == 4 && [lindex $count 2] ne "less")} {
        error "device $name: count '$count' is not a dictionary and an entry"
    }
    lassign $count table key - less
    set value [ara::SizeValue $table $key]
    if {![string is integer -strict $value] || $value < 1} {
        error "device $name: $table $key = $value must be a whole number of at least 1"
    }
    if {$words == 4} {
        if {![string is integer -strict $less] || $less < 0} {
            error "device $name: count '$count' takes away '$less', which is not a whole number"
        }
        set value [expr {$value - $less}]
        if {$value < 1} {
            error "device $name: $table $key less $less leaves $value, and at least 1 device is needed"
        }
    }
    return $value
}

# TABLE VALUES IN TESTBENCHES
# A number from a sizing dictionary, such as a bias current, written into
# a testbench by a tcleval() attribute. More keys reach into an entry, as
# in "ota tail fingers".
proc ara::sizevalue {table args} {
    set schematic [file rootname [file tail [xschem get current_name]]]
    if {[catch {ara::SizeValue $table {*}$args} value]} {
        return [ara::Stop "$schematic.sch: $value"]
    }
    return $value
}

# Corners of a flat PWL at 1 to count times the parameter step, so that a
# testbench source can force time points where a fine step matters.
proc ara::time_grid {step count} {
    set points {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend points "\{$i*$step\} 0"
    }
    return [join $points " "]
}

proc ara::SizeValue {table args} {
    variable tables_error
    if {$tables_error ne ""} {
        error $tables_error
    }
    set entries [ara::Table $table]
    set key [join $args]
    if {[llength $args] == 0 || [catch {dict exists $entries {*}$args} found] || !$found} {
        error "the $table sizing table has no $key"
    }
    set value [dict get $entries {*}$args]
    if {![string is double -strict $value]} {
        error "$table $key = $value is not a number"
    }
    return $value
}

# The sizing tables load without error and a device's role is one word.
proc ara::CheckRole {name role} {
    variable tables_error
    if {$tables_error ne ""} {
        error $tables_error
    }
    if {[string trim $role] eq ""} {
        error "device $name has no role"
    }
    if {![regexp {^[A-Za-z0-9_]+$} $role]} {
        error "device $name: role '$role' is not one word"
    }
}

# The dictionary of one cell in the sizing tables.
proc ara::Table {table} {
    variable sizes
    if {![dict exists $sizes $table]} {
        error "the sizing table has no $table dictionary"
    }
    set entries [dict get $sizes $table]
    if {[catch {dict size $entries}]} {
        error "the $table sizing table is not a dictionary"
    }
    return $entries
}

proc ara::FetSize {type cell name dummy role {apart false}} {
    ara::CheckRole $name $role
    if {$dummy ni {true false}} {
        error "device $name: dummy = '$dummy' must be true or false"
    }
    set table [ara::Table $cell]
    if {![dict exists $table $role]} {
        error "device $name: the $cell sizing table has no role $role"
    }
    set params [dict get $table $role]
    set who "$cell role $role"
    if {[catch {dict size $params}]} {
        error "$who: '$params' is not a list of parameters"
    }
    ara::check_known $who $params {type w l fingers}
    if {[ara::need_type $who $params] ne $type} {
        error "$who is type [dict get $params type], device $name is type $type"
    }
    ara::need_length $who $params w [ara::kitvalue device $type,wmin]
    ara::need_length $who $params l [ara::kitvalue device $type,lmin]
    set fingers [ara::need_count $who $params fingers]

    # Each end of a row holds one dummy finger, as drawn in the schematic.
    if {$dummy} {
        set dummies [ara::need_count $cell $table dummies 0]
        if {$dummies != 1} {
            error "$cell: dummies = $dummies, but the schematic draws one dummy at each row end"
        }
        set fingers 1
    }

    # Apart, the fingers are devices of one finger each in parallel, as
    # extraction finds them. The kit's corner shift of the threshold
    # follows an instance's total width, so one instance of several
    # fingers carries a different current at the extreme corners.
    set copies $fingers
    if {$apart} {
        set fingers 1
    }
    set w [ara::number [expr {[dict get $params w] * $fingers}]]
    set line [format "%s w=%s l=%s %s=%d" [ara::kitvalue device $type,model] $w \
        [ara::number [dict get $params l]] [ara::kitvalue device fingers] $fingers]
    if {$apart} {
        append line " m=$copies"
    }
    return $line
}
