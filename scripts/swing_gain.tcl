namespace eval swing {}

# Levels that the gain deck prints as "level N vout vx", one a step of the output walk, in order.
proc swing::read_levels {text} {
    set levels {}
    foreach line [split $text "\n"] {
        if {![regexp {^\s*level\M} $line]} {
            continue
        }
        if {[llength $line] != 4} {
            error "swing: garbled level line: $line"
        }
        lassign $line -> index vout vx
        set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
        if {![string is integer -strict $index] || ![regexp $number $vout] || ![regexp $number $vx]} {
            error "swing: garbled level line: $line"
        }
        lappend levels [list $vout $vx]
    }
    if {[llength $levels] < 3} {
        error "swing: the log holds [llength $levels] levels, too few for a gain"
    }
    return $levels
}

# The gain of each step of the walk, as {centre gain} in walk order. Steps under 20 mV are the turns and
# the clipped ends of the walk, and give no gain.
proc swing::curve {levels} {
    set points {}
    foreach previous [lrange $levels 0 end-1] next [lrange $levels 1 end] {
        lassign $previous out0 x0
        lassign $next out1 x1
        if {abs($out1 - $out0) <= 0.02} {
            continue
        }
        if {$x1 == $x0} {
            error "swing: the summing nodes did not move between levels $out0 and $out1"
        }
        lappend points [list [expr {($out0 + $out1) / 2.0}] [expr {($out1 - $out0) / ($x1 - $x0)}]]
    }
    return $points
}

# Lowest incremental gain over an output swing of +-limit. The ends of the swing rarely fall on the centre
# of a step, and the gain falls steeply there, so the gain at each end is interpolated between the centres
# on either side of it. Returns {lowest at_v middle}.
proc swing::lowest_gain {levels {limit 0.85}} {
    set points [lsort -real -index 0 [swing::curve $levels]]

    set lowest Inf
    set at ""
    foreach point $points {
        lassign $point centre gain
        if {abs($centre) <= $limit && $gain < $lowest} {
            set lowest $gain
            set at $centre
        }
    }

    # ENDS OF THE SWING
    foreach end [list [expr {-$limit}] $limit] {
        set below ""
        set above ""
        foreach point $points {
            if {[lindex $point 0] <= $end} {
                set below $point
            } elseif {$above eq ""} {
                set above $point
            }
        }
        if {$below eq "" || $above eq ""} {
            error "swing: the walk does not reach past $end V, so the gain there is unknown"
        }
        lassign $below c0 g0
        lassign $above c1 g1
        set gain [expr {$g0 + ($g1 - $g0) * ($end - $c0) / ($c1 - $c0)}]
        if {$gain < $lowest} {
            set lowest $gain
            set at $end
        }
    }
    if {$lowest <= 0} {
        error "swing: the gain at $at V is not positive"
    }

    # GAIN AT MID-SWING
    set middle ""
    foreach point $points {
        if {$middle eq "" || abs([lindex $point 0]) < abs([lindex $middle 0])} {
            set middle $point
        }
    }
    return [list $lowest $at [lindex $middle 1]]
}

if {[info script] eq $argv0} {
    if {[catch {
        set channel [open [file join $env(SIGNOFF_DIR) run.log]]
        set text [read $channel]
        close $channel
        lassign [swing::lowest_gain [swing::read_levels $text]] lowest at middle
    } message]} {
        puts stderr $message
        exit 1
    }
    puts [format "gain_at_v = %.3f" $at]
    puts [format "gain_mid_db = %.3f" [expr {20 * log10($middle)}]]
    puts [format "gain_db = %.3f" [expr {20 * log10($lowest)}]]
}

# Prints a gain walk's figures: the code, where the lowest swing gain lies, the gain at mid-swing and at
# its lowest, and the walk's span, output common mode and tail current from the log.
proc swing::report {code text lowest at middle} {
    set others {}
    foreach name {span out_cm tail_ua} {
        lappend others $name [spice::value $text $name]
    }
    puts "code = $code"
    puts [format "gain_at_v = %.3f" $at]
    puts [format "gain_mid_db = %.3f" [expr {20 * log10($middle)}]]
    puts [format "gain_db = %.3f" [expr {20 * log10($lowest)}]]
    dict for {name value} $others {
        puts "$name = $value"
    }
    puts [format "cpu_s = %.2f" $spice::cpu_seconds]
}
