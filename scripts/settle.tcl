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
# is fitted to the small-signal tail: from the end of slewing, or from the last peak of the error if the
# step overshoots, down to a floor of the step (5e-4 by default, under the 0.1% band and above the
# simulator's ripple). The fit is a least-squares line through the log of the error there.
proc settle::time_constant {times values start expected {held ""} {floor 5e-4}} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "settle: times and values differ in length or are too short"
    }
    if {$held eq ""} {
        set held $start
    }
    set initial [settle::at $times $values $held]
    set final [lindex $values end]
    set step [expr {$final - $initial}]
    if {abs($step - $expected) > 0.01 * abs($expected)} {
        error [format "settle: the step is %.4g V, not within 1%% of %.4g V" $step $expected]
    }

    # END OF SLEWING
    set slewed [settle::slew_end $times $values $start $expected]

    # TAIL DOWN TO THE FLOOR
    # The last peak of the error before the floor is the overshoot's, if there is one.
    set tail {}
    set peak 0
    set under [lindex $times end]
    foreach time $times value $values {
        if {$time < $slewed} {
            continue
        }
        set error [expr {abs(($value - $final) / $step)}]
        if {$error < $floor} {
            set under $time
            break
        }
        if {[llength $tail] > 0 && $error > [lindex $tail end 1]} {
            set peak [llength $tail]
        }
        lappend tail [list $time $error]
    }

    # Once under the floor the error must stay within twice it, or the tail is ringing rather than settled.
    # The final value is the last sample, so every trace falls under the floor at last.
    foreach time $times value $values {
        if {$time > $under && abs(($value - $final) / $step) > 2 * $floor} {
            error "settle: the error rises from the floor again at $time"
        }
    }
    set tail [lrange $tail $peak end]
    if {[llength $tail] < 3 || [lindex $tail 0 1] < exp(1.0) * $floor} {
        error "settle: the tail from the end of slewing to the floor is too short to fit"
    }

    # LEAST-SQUARES FIT OF THE LOG
    set count [llength $tail]
    set sum_t 0.0
    set sum_y 0.0
    foreach point $tail {
        lassign $point time error
        set sum_t [expr {$sum_t + $time}]
        set sum_y [expr {$sum_y + log($error)}]
    }
    set mean_t [expr {$sum_t / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sum_ty 0.0
    set sum_tt 0.0
    foreach point $tail {
        lassign $point time error
        set sum_ty [expr {$sum_ty + ($time - $mean_t) * (log($error) - $mean_y)}]
        set sum_tt [expr {$sum_tt + ($time - $mean_t) ** 2}]
    }
    set slope [expr {$sum_ty / $sum_tt}]
    if {$slope >= 0} {
        error "settle: the tail does not decay"
    }
    return [expr {-1.0 / $slope}]
}

# The last time after the start at which the slope in the direction of the step, over a window, is at
# least half the slew rate. A step that never slews ends its slewing at once.
proc settle::slew_end {times values start expected {window 6e-9}} {
    set half [expr {[settle::slew_rate $times $values $start $expected $window] / 2.0}]
    set sign [expr {$expected < 0 ? -1.0 : 1.0}]
    set count [llength $times]
    set last 0
    set end $start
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
        if {$sign * ([lindex $values $last] - [lindex $values $index]) / ($t1 - $t0) >= $half} {
            set end $t1
        }
    }
    return $end
}

# Steepest slope in the direction of the step, over a window, in V/s.
proc settle::slew_rate {times values start expected {window 6e-9}} {
    set sign [expr {$expected < 0 ? -1.0 : 1.0}]
    set count [llength $times]
    set steepest 0.0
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
        set slope [expr {$sign * ([lindex $values $last] - [lindex $values $index]) / ($t1 - $t0)}]
        set steepest [expr {max($steepest, $slope)}]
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
