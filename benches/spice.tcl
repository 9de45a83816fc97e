proc spice_number {text what} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpfa])?$}
    if {![regexp -nocase $pattern $text -> mantissa suffix]
            || [scan $mantissa %lf value] != 1} {
        error "$what '$text' is not a number"
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# Each line as a list of its words, with comment lines dropped and
# continuation lines joined.
proc netlist_lines {path} {
    if {![file readable $path]} {
        error "netlist $path cannot be read"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string index [lindex $words 0] 0]
        if {![llength $words] || $first eq "*"} {
            continue
        }
        if {$first eq "+"} {
            if {![llength $lines]} {
                error "netlist $path begins with a continuation line"
            }
            set words [lreplace $words 0 0 {*}[string range [lindex $words 0] 1 end]]
            lset lines end [concat [lindex $lines end] $words]
        } else {
            lappend lines $words
        }
    }
    return $lines
}
