namespace eval ara {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable kitname ""
    variable kit
    variable layer
    variable rule
    variable device
    variable stack
    variable unit
}

# Keys every kit table must set, which are all those that the library, the
# benches and the layout check read. A table missing one stops the load.
set ara::required {
    kit {magic_tech magicrc grid supply}
    layer {nwell poly polycont li mcon m1 via1 m2 via2 m3 via3 m4 mim mimcont
           n,diff n,diffcont n,gate p,diff p,diffcont p,gate
           ptap ptapcont ntap ntapcont}
    stack {metals vias}
    device {n,model p,model n,wmin p,wmin n,lmin p,lmin mim,model mim,carea mim,cperim
            prefix fingers}
    rule {diff,width diff,space diff,gate_ext poly,width poly,space poly,endcap
          poly,diff_space cont,size cont,space cont,diff_enc cont,diff_enc_dir
          cont,gate_space cont,tap_enc_dir polycont,poly_enc polycont,poly_enc_dir
          polycont,ndiff_space polycont,pdiff_space li,width li,space li,cont_enc_dir mcon,size mcon,space
          m1,width m1,space m1,mcon_enc m1,mcon_enc_dir via1,size via1,space
          via1,enc_dir m2,width m2,space via2,size via2,space via2,enc_dir m3,width
          m3,space via3,size via3,space via3,enc_dir m4,width m4,space nwell,width
          nwell,space nwell,pdiff_enc nwell,ntap_enc nwell,ndiff_space
          nwell,ptap_space tap,width tap,diff_space via2,m3_enc via3,m4_enc
          mim,width mim,space mim,m3_enc mim,cont_enc mim,cont_size mim,m4_enc
          mim,via2_space mim,m3_space m1,area m2,area m3,area m4,area}
}

proc ara::ReadTable {path} {
    source $path
    set out {}
    foreach group {kit layer rule device stack} {
        if {[array exists $group]} {
            dict set out $group [array get $group]
        } else {
            dict set out $group {}
        }
    }
    return $out
}

# Load kits/NAME/rules.tcl, or the table of that name under another folder.
proc ara::kit_load {name {folder ""}} {
    variable root
    variable required
    variable kitname
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        error "kit name '$name' is not a plain word"
    }
    if {$folder eq ""} {
        set folder [file join $root kits]
    }
    set path [file join $folder $name rules.tcl]
    if {![file readable $path]} {
        error "kit '$name' has no table: $name/rules.tcl is missing from [file tail $folder]/"
    }
    if {[catch {ara::ReadTable $path} table]} {
        error "kit '$name': its table does not load: $table"
    }
    foreach {group keys} $required {
        foreach key $keys {
            if {![dict exists [dict get $table $group] $key]} {
                error "kit '$name': its table sets no $group\($key\)"
            }
        }
    }
    foreach group {kit layer rule device stack} {
        variable $group
        array unset $group
        array set $group [dict get $table $group]
    }
    set grid $kit(grid)
    if {![string is double -strict $grid] || $grid <= 0} {
        error "kit '$name': grid '$grid' is not a positive number"
    }
    variable unit
    array unset unit
    foreach {key value} [array get rule] {
        if {[string match *,area $key]} {
            if {![string is double -strict $value] || $value <= 0} {
                error "kit '$name': rule $key = '$value' is not an area in um2"
            }
            continue
        }
        set unit($key) [ara::grid $value "rule $key"]
    }
    set kitname $name
    return $name
}

# Convert um to whole grid steps; a value off the grid is an error, never rounded.
proc ara::grid {um {what value}} {
    variable kit
    if {![info exists kit(grid)]} {
        error "no kit is loaded"
    }
    if {![string is double -strict $um]} {
        error "$what '$um' is not a number"
    }
    set steps [expr {$um / $kit(grid)}]
    set whole [expr {round($steps)}]
    if {abs($steps - $whole) > 1e-6} {
        error "$what $um um is not on the $kit(grid) um grid"
    }
    return $whole
}

proc ara::um {steps} {
    variable kit
    ara::number [expr {$steps * $kit(grid)}]
}

# A length as a designer writes it: no trailing zeros, and 0 for zero.
proc ara::number {value} {
    set text [string trimright [string trimright [format %.4f $value] 0] .]
    if {$text in {"" "-0"}} {
        return 0
    }
    return $text
}

proc ara::r {key} {
    variable unit
    if {![info exists unit($key)]} {
        error "kit table has no rule $key"
    }
    return $unit($key)
}

proc ara::layer {key} {
    variable layer
    if {![info exists layer($key)]} {
        error "kit table has no layer $key"
    }
    return $layer($key)
}

proc ara::kitvalue {group key} {
    variable $group
    if {![info exists ${group}($key)]} {
        error "kit table has no $group\($key\)"
    }
    return [set ${group}($key)]
}

# Round a length up to the next whole multiple of steps.
proc ara::ceil_to {value step} {
    expr {(($value + $step - 1) / $step) * $step}
}

proc ara::max {args} {
    ::tcl::mathfunc::max {*}$args
}
