namespace eval settle {}

# Settling time of a step: the last exit from the band around the final value, measured from the start of the step.
# The final value is the trace's last sample, taken at the end of a stretched phase. A trace still outside the
# band in the second half of the record counts as one that never enters it. The step is counted from the
# level at held, by default the start, so that a clock edge's feedthrough at the start is part of the step.
proc settle::measure {times values start expected {held ""} {band 0.001} {tolerance 0.01}} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "settle: times and values differ in length or are too short"
    }
    if {$start < [lindex $times 0] || $start >= [lindex $times end]} {
        error "settle: the step starts at $start, outside the trace"
    }

    # STEP SIZE
    if {$held eq ""} {
        set held $start
    }
    set initial [settle::at $times $values $held]
    set final [lindex $values end]
    set step [expr {$final - $initial}]
    if {abs($step - $expected) > $tolerance * abs($expected)} {
        error [format "settle: the step is %.4g V, not within %.3g%% of %.4g V" $step [expr {100 * $tolerance}] $expected]
    }
    set limit [expr {$band * abs($step)}]

    # LAST EXIT FROM THE BAND
    set exit ""
    set count [llength $times]
    for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
        set time [lindex $times $index]
        if {$time < $start} {
            break
        }
        if {abs([lindex $values $index] - $final) > $limit} {
            set exit $index
            break
        }
    }
    if {$exit eq ""} {
        return 0.0
    }

    # Interpolate to the band edge between the last sample outside and the first inside.
    set t0 [lindex $times $exit]
    set t1 [lindex $times [expr {$exit + 1}]]
    set e0 [expr {abs([lindex $values $exit] - $final)}]
    set e1 [expr {abs([lindex $values [expr {$exit + 1}]] - $final)}]
    set crossing [expr {$e0 == $e1 ? $t1 : $t0 + ($t1 - $t0) * ($e0 - $limit) / ($e0 - $e1)}]
    if {$crossing - $start > 0.5 * ([lindex $times end] - $start)} {
        error "settle: the trace never enters the band"
    }
    return [expr {max(0.0, $crossing - $start)}]
}

proc settle::at {times values time} {
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set t1 [lindex $times $index]
        if {$t1 >= $time} {
            set t0 [lindex $times [expr {$index - 1}]]
            set v0 [lindex $values [expr {$index - 1}]]
            set v1 [lindex $values $index]
            return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    error "settle: $time lies after the trace"
}

# The first time after a given one at which a trace rises through a level, interpolated.
proc settle::rising {times values level after} {
    set previous ""
    foreach time $times value $values {
        if {$time > $after && $previous ne ""} {
            lassign $previous t0 v0
            if {$v0 < $level && $value >= $level} {
                return [expr {$t0 + ($time - $t0) * ($level - $v0) / ($value - $v0)}]
            }
        }
        set previous [list $time $value]
    }
    error "settle: the trace never rises through $level after $after"
}

# LARGE-SIGNAL FIGURES OF A STEP
# The model takes the settling of a step as a wrong-way kick, slewing, and a single pole. The time constant
# is fitted to the small-signal tail, from the end of slewing to the last exit from the 0.1% band, as the
# least-squares exponential through the error itself. A fit of the log of the error would be thrown by the
# zero crossing of a step that overshoots and by the simulator's ripple near the final value.
proc settle::time_constant {times values start expected {held ""}} {
    set settled [expr {$start + [settle::measure $times $values $start $expected $held]}]
    if {$held eq ""} {
        set held $start
    }
    set final [lindex $values end]
    set step [expr {$final - [settle::at $times $values $held]}]
    set slewed [settle::slew_end $times $values $start $expected]

    # TAIL
    set tail {}
    foreach time $times value $values {
        if {$time >= $slewed && $time <= $settled} {
            lappend tail [list [expr {$time - $slewed}] [expr {($value - $final) / $step}]]
        }
    }
    if {[llength $tail] < 3} {
        error "settle: the tail from the end of slewing to the band is too short to fit"
    }

    # FIT
    # A coarse scan of the time constant from 0.1 ns to 1 us, then a golden-section search between the
    # neighbours of the best point.
    set best 0
    set scan {}
    for {set index 0} {$index <= 80} {incr index} {
        set tau [expr {1e-10 * 10 ** ($index / 20.0)}]
        lappend scan $tau
        if {[settle::residual $tail $tau] < [settle::residual $tail [lindex $scan $best]]} {
            set best $index
        }
    }
    if {$best == 0 || $best == 80} {
        error "settle: the tail's time constant lies outside 0.1 ns to 1 us"
    }
    set low [expr {log([lindex $scan [expr {$best - 1}]])}]
    set high [expr {log([lindex $scan [expr {$best + 1}]])}]
    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    while {$high - $low > 1e-7} {
        set left [expr {$high - $ratio * ($high - $low)}]
        set right [expr {$low + $ratio * ($high - $low)}]
        if {[settle::residual $tail [expr {exp($left)}]] < [settle::residual $tail [expr {exp($right)}]]} {
            set high $right
        } else {
            set low $left
        }
    }
    return [expr {exp(($low + $high) / 2)}]
}

# The squared error of the best exponential of a time constant through {time error} points.
proc settle::residual {points tau} {
    set weight 0.0
    set product 0.0
    foreach point $points {
        lassign $point time error
        set shape [expr {exp(-$time / $tau)}]
        set weight [expr {$weight + $shape * $shape}]
        set product [expr {$product + $error * $shape}]
    }
    set amplitude [expr {$product / $weight}]
    set sum 0.0
    foreach point $points {
        lassign $point time error
        set sum [expr {$sum + ($error - $amplitude * exp(-$time / $tau)) ** 2}]
    }
    return $sum
}

# The slopes in the direction of the step over a window that starts at each sample from the start on, as
# {end slope} pairs in V/s, until the window runs past the trace.
proc settle::slopes {times values start expected window} {
    set sign [expr {$expected < 0 ? -1.0 : 1.0}]
    set count [llength $times]
    set slopes {}
    set last 0
    for {set index 0} {$index < $count} {incr index} {
        set t0 [lindex $times $index]
        if {$t0 < $start} {
            continue
        }
        while {$last < $count - 1 && [lindex $times $last] < $t0 + $window} {
            incr last
        }
        set t1 [lindex $times $last]
        if {$t1 < $t0 + $window} {
            break
        }
        lappend slopes [list $t1 [expr {$sign * ([lindex $values $last] - [lindex $values $index]) / ($t1 - $t0)}]]
    }
    return $slopes
}

# The last time after the start at which the slope in the direction of the step, over a window, is at
# least half the slew rate. A step that never slews ends its slewing at once.
proc settle::slew_end {times values start expected {window 6e-9}} {
    set half [expr {[settle::slew_rate $times $values $start $expected $window] / 2.0}]
    set end $start
    foreach pair [settle::slopes $times $values $start $expected $window] {
        lassign $pair t1 slope
        if {$slope >= $half} {
            set end $t1
        }
    }
    return $end
}

# Steepest slope in the direction of the step, over a window, in V/s.
proc settle::slew_rate {times values start expected {window 6e-9}} {
    set steepest 0.0
    foreach pair [settle::slopes $times $values $start $expected $window] {
        set steepest [expr {max($steepest, [lindex $pair 1])}]
    }
    if {$steepest <= 0.0} {
        error "settle: the trace never moves the way of the step"
    }
    return $steepest
}

# The farthest the trace moves the wrong way after the start, as a fraction of the step.
proc settle::kick {times values start expected held} {
    set initial [settle::at $times $values $held]
    set sign [expr {$expected < 0 ? -1.0 : 1.0}]
    set farthest 0.0
    foreach time $times value $values {
        if {$time >= $start} {
            set farthest [expr {max($farthest, $sign * ($initial - $value))}]
        }
    }
    return [expr {$farthest / abs($expected)}]
}
