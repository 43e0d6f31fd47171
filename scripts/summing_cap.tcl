namespace eval summing {
    variable scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 a 1e-18}
}

# A SPICE value in farads, with or without a scale suffix.
proc summing::farads {word} {
    variable scale
    if {[string is double -strict $word]} {
        return [expr {double($word)}]
    }
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnua])f?$} $word -> number suffix]
            && [string is double -strict $number]} {
        return [expr {$number * [dict get $scale [string tolower $suffix]]}]
    }
    error "summing: '$word' is not a capacitance"
}

# Total wiring capacitance in fF on each of nets, from the C cards of the first subcircuit.
# A net's pieces named NET__N, as an RC extraction splits it, count as the net.
proc summing::measure {text nets} {
    set cards {}
    set inside 0
    set closed 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "+*" $line] && $inside && [llength $cards]} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
            continue
        }
        set first [string tolower [lindex $line 0]]
        if {$first eq ".subckt" && !$inside && !$closed} {
            set inside 1
        } elseif {$first eq ".ends" && $inside} {
            set inside 0
            set closed 1
        } elseif {$inside} {
            lappend cards $line
        }
    }
    if {!$closed} {
        error "summing: the netlist holds no complete subcircuit"
    }

    set total [dict create]
    foreach net $nets { dict set total $net 0.0 }
    set counted [dict create]
    foreach card $cards {
        if {![string match -nocase c* $card]} { continue }
        if {[llength $card] < 4} { error "summing: short capacitor card: $card" }
        lassign $card name a b value
        set farads [summing::farads $value]
        foreach net $nets {
            foreach node [list $a $b] {
                if {$node eq $net || [string match "${net}__*" $node]} {
                    dict set total $net [expr {[dict get $total $net] + $farads}]
                    dict set counted $net 1
                }
            }
        }
    }
    foreach net $nets {
        if {![dict exists $counted $net]} { error "summing: no capacitance on $net" }
        dict set total $net [expr {[dict get $total $net] * 1e15}]
    }
    return $total
}

proc summing::load {path nets} {
    if {![file readable $path]} { error "summing: cannot read $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [summing::measure $text $nets]
}

# COMMAND LINE
# Prints each summing node's wiring in fF, and fails when one exceeds the limit given.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc < 1 || $argc > 2} {
        puts stderr "usage: tclsh scripts/summing_cap.tcl NETLIST ?LIMIT_FF?"
        exit 1
    }
    lassign $argv path limit
    if {[catch {summing::load $path {sump sumn}} total]} {
        puts stderr $total
        exit 1
    }
    set status 0
    dict for {net value} $total {
        puts [format "%s_fF = %.1f" $net $value]
        if {$limit ne "" && $value > $limit} {
            puts stderr [format "summing: %s holds %.1f fF, over %s fF" $net $value $limit]
            set status 1
        }
    }
    exit $status
}
