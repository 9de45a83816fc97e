namespace eval ara {}

# Every message names the primitive and the parameter.

proc ara::need {who params name} {
    if {![dict exists $params $name]} {
        error "$who: parameter $name is missing"
    }
    dict get $params $name
}

proc ara::optional {params name default} {
    if {[dict exists $params $name]} {
        return [dict get $params $name]
    }
    return $default
}

proc ara::check_known {who params names} {
    foreach key [dict keys $params] {
        if {$key ni $names} {
            error "$who: unknown parameter $key (known: [join $names {, }])"
        }
    }
}

proc ara::need_count {who params name {least 1} {default ""}} {
    if {$default ne "" && ![dict exists $params $name]} {
        set value $default
    } else {
        set value [ara::need $who $params $name]
    }
    if {![string is integer -strict $value] || $value < $least} {
        error "$who: parameter $name = $value must be a whole number of at least $least"
    }
    return $value
}

# A length in um, at least `least` um; returned in grid steps.
proc ara::need_length {who params name least {what "the kit minimum"}} {
    set value [ara::need $who $params $name]
    if {![string is double -strict $value]} {
        error "$who: parameter $name = $value is not a length in um"
    }
    if {$value < $least - 1e-9} {
        error "$who: parameter $name = $value um is below $what $least um"
    }
    if {[catch {ara::grid $value} steps]} {
        error "$who: parameter $name = $value um is not on the [ara::kitvalue kit grid] um grid"
    }
    return $steps
}

proc ara::need_type {who params} {
    set type [ara::need $who $params type]
    if {$type ni {n p}} {
        error "$who: parameter type = $type must be n or p"
    }
    return $type
}

proc ara::need_net {who params name {default ""}} {
    if {$default ne "" && ![dict exists $params $name]} {
        set value $default
    } else {
        set value [ara::need $who $params $name]
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        error "$who: parameter $name = '$value' is not a net name"
    }
    return $value
}
