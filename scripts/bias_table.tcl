namespace eval bias_table {
    variable phases {p1 p1b p1d p1db p2 p2b p2dp p2dpb p2dn p2dnb}
    variable tolerance_pct 2.0
}

# Every quantity that the table gives a corner: the trimmed code, the bias, its source resistances, the
# phase levels, and each phase's delay and 10% to 90% edge after the clock's fall (f) and rise (r).
proc bias_table::names {} {
    variable phases
    set names {code ibp_ua ibp2_ua vbpc_v vbnc_v vcmi_v vcmb_v vbpc_kohm vbnc_kohm vcmi_kohm vcmb_kohm phase_high_v phase_low_v}
    foreach phase $phases {
        foreach side {f r} {
            lappend names ${phase}_delay_${side}_ns ${phase}_edge_${side}_ns
        }
    }
    return $names
}

proc bias_table::is_number {word} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]
}

# Reads "corner name value" rows into a dict of corners, each a dict of every name.
proc bias_table::read {path} {
    if {![file readable $path]} {
        error "bias_table: no table $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] "\n"]
    close $channel

    set table [dict create]
    set row 0
    foreach line $lines {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 3} {
            error "bias_table: $path line $row is not 'corner name value': $line"
        }
        lassign $line corner name value
        if {$name ni [bias_table::names]} {
            error "bias_table: $path line $row names no known quantity: $name"
        }
        if {![bias_table::is_number $value]} {
            error "bias_table: $path line $row holds '$value', not a number"
        }
        if {[dict exists $table $corner $name]} {
            error "bias_table: $path gives $name twice for $corner"
        }
        dict set table $corner $name $value
    }
    if {[dict size $table] == 0} {
        error "bias_table: $path holds no rows"
    }
    dict for {corner values} $table {
        foreach name [bias_table::names] {
            if {![dict exists $values $name]} {
                error "bias_table: $path gives no $name for $corner"
            }
        }
    }
    return $table
}

# The values of one corner.
proc bias_table::corner {table corner} {
    if {![dict exists $table $corner]} {
        error "bias_table: the table has no corner $corner"
    }
    return [dict get $table $corner]
}

# The names of the table as a log prints them, "name = number", each exactly once.
proc bias_table::printed {text {names ""}} {
    if {$names eq ""} {
        set names [bias_table::names]
    }
    set values [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text]
        if {[llength $found] != 2} {
            error "bias_table: the log prints $name [expr {[llength $found] / 2}] times, not once"
        }
        set value [lindex $found 1]
        if {![bias_table::is_number $value]} {
            error "bias_table: the log prints $name as '$value', not a number"
        }
        dict set values $name $value
    }
    return $values
}

# The largest deviation of typed values from printed ones, as {name percent}. Each is taken relative to the
# printed value, the phases' low level relative to their high level. A code that differs is 100% off.
proc bias_table::worst {typed printed} {
    set worst ""
    set largest -1.0
    foreach name [bias_table::names] {
        foreach source {typed printed} {
            if {![dict exists [set $source] $name]} {
                error "bias_table: the $source values have no $name"
            }
        }
        set difference [expr {abs([dict get $typed $name] - [dict get $printed $name])}]
        if {$name eq "code"} {
            set deviation [expr {$difference == 0 ? 0.0 : 100.0}]
        } else {
            set scale [dict get $printed [expr {$name eq "phase_low_v" ? "phase_high_v" : $name}]]
            if {$scale == 0} {
                error "bias_table: the printed $name is zero, so no deviation can be taken"
            }
            set deviation [expr {100.0 * $difference / abs($scale)}]
        }
        if {$deviation > $largest} {
            set largest $deviation
            set worst $name
        }
    }
    return [list $worst $largest]
}
