set here [file dirname [file normalize [info script]]]
source [file join $here waveform.tcl]

namespace eval step_margin {
    variable zeta_range {0.05 20.0}
    variable residual_limit 0.02    ;# rms of the fit's error, of the step
    variable settled_limit 0.01     ;# slowest mode left at the end of the window, of the step
}

# Phase margin of the two-pole loop whose closed-loop damping ratio is zeta.
proc step_margin::phase {zeta} {
    set z2 [expr {$zeta * $zeta}]
    return [expr {atan(2.0 * $zeta / sqrt(sqrt(1.0 + 4.0 * $z2 * $z2) - 2.0 * $z2)) * 180.0 / acos(-1)}]
}

# The two modes of a second-order response at times t after the start, scaled so that they pass
# smoothly from two real poles through a double pole to a complex pair.
proc step_margin::modes {wn zeta times} {
    set sigma [expr {$zeta * $wn}]
    set d [expr {$wn * sqrt(abs(1.0 - $zeta * $zeta))}]
    set first {}
    set second {}
    foreach t $times {
        if {$d < 1e-9 * $wn} {
            set envelope [expr {exp(-$sigma * $t)}]
            lappend first $envelope
            lappend second [expr {$envelope * $wn * $t}]
        } elseif {$zeta < 1.0} {
            set envelope [expr {exp(-$sigma * $t)}]
            lappend first [expr {$envelope * cos($d * $t)}]
            lappend second [expr {$envelope * sin($d * $t) * $wn / $d}]
        } else {
            # cosh and sinh are split into their exponentials, which cannot overflow here
            set slow [expr {exp(-($sigma - $d) * $t)}]
            set fast [expr {exp(-($sigma + $d) * $t)}]
            lappend first [expr {($slow + $fast) / 2.0}]
            lappend second [expr {($slow - $fast) / 2.0 * $wn / $d}]
        }
    }
    return [list $first $second]
}

# Least squares of values on a constant and the two modes, as {squares final first second}.
proc step_margin::project {wn zeta times values} {
    lassign [step_margin::modes $wn $zeta $times] first second
    foreach name {11 12 13 22 23 33 1y 2y 3y} { set s($name) 0.0 }
    foreach a $first b $second y $values {
        set s(11) [expr {$s(11) + 1.0}]
        set s(12) [expr {$s(12) + $a}]
        set s(13) [expr {$s(13) + $b}]
        set s(22) [expr {$s(22) + $a * $a}]
        set s(23) [expr {$s(23) + $a * $b}]
        set s(33) [expr {$s(33) + $b * $b}]
        set s(1y) [expr {$s(1y) + $y}]
        set s(2y) [expr {$s(2y) + $a * $y}]
        set s(3y) [expr {$s(3y) + $b * $y}]
    }
    set matrix [list [list $s(11) $s(12) $s(13) $s(1y)] [list $s(12) $s(22) $s(23) $s(2y)] [list $s(13) $s(23) $s(33) $s(3y)]]
    set solution [step_margin::solve $matrix]
    if {$solution eq ""} {
        return [list Inf 0 0 0]
    }
    lassign $solution c ca cb
    set squares 0.0
    foreach a $first b $second y $values {
        set squares [expr {$squares + ($y - $c - $ca * $a - $cb * $b) ** 2}]
    }
    return [list $squares $c $ca $cb]
}

# Gaussian elimination with partial pivoting on an augmented 3 by 4 matrix; empty when singular.
proc step_margin::solve {matrix} {
    set n [llength $matrix]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} { set pivot $i }
        }
        set scale [lindex $matrix $pivot $pivot]
        if {abs([lindex $matrix $pivot $k]) < 1e-12 * max(1.0, abs([lindex $matrix 0 0]))} {
            return ""
        }
        set row [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $k]
        lset matrix $k $row
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j <= $n} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $n]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $x $j]}]
        }
        lset x $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $x
}

proc step_margin::cost {point times values} {
    variable zeta_range
    lassign $point logwn logzeta
    lassign $zeta_range low high
    if {$logzeta < log($low) || $logzeta > log($high)} {
        return Inf
    }
    return [lindex [step_margin::project [expr {exp($logwn)}] [expr {exp($logzeta)}] $times $values] 0]
}

# Nelder-Mead on {log wn, log zeta} from a starting point.
proc step_margin::refine {start times values} {
    lassign $start x y
    set simplex [list [list $x $y] [list [expr {$x + 0.1}] $y] [list $x [expr {$y + 0.1}]]]
    set costs {}
    foreach point $simplex { lappend costs [step_margin::cost $point $times $values] }
    for {set step 0} {$step < 300} {incr step} {
        set order [lsort -real -indices $costs]
        set simplex [lmap i $order {lindex $simplex $i}]
        set costs [lmap i $order {lindex $costs $i}]
        lassign $simplex best middle worst
        if {abs([lindex $best 0] - [lindex $worst 0]) + abs([lindex $best 1] - [lindex $worst 1]) < 1e-7} {
            break
        }
        set centre [list [expr {([lindex $best 0] + [lindex $middle 0]) / 2.0}] [expr {([lindex $best 1] + [lindex $middle 1]) / 2.0}]]
        set reflected [step_margin::along $centre $worst -1.0]
        set reflectedcost [step_margin::cost $reflected $times $values]
        if {$reflectedcost < [lindex $costs 0]} {
            set expanded [step_margin::along $centre $worst -2.0]
            set expandedcost [step_margin::cost $expanded $times $values]
            if {$expandedcost < $reflectedcost} {
                lset simplex 2 $expanded; lset costs 2 $expandedcost
            } else {
                lset simplex 2 $reflected; lset costs 2 $reflectedcost
            }
        } elseif {$reflectedcost < [lindex $costs 1]} {
            lset simplex 2 $reflected; lset costs 2 $reflectedcost
        } else {
            set contracted [step_margin::along $centre $worst 0.5]
            set contractedcost [step_margin::cost $contracted $times $values]
            if {$contractedcost < [lindex $costs 2]} {
                lset simplex 2 $contracted; lset costs 2 $contractedcost
            } else {
                foreach i {1 2} {
                    lset simplex $i [step_margin::along $best [lindex $simplex $i] 0.5]
                    lset costs $i [step_margin::cost [lindex $simplex $i] $times $values]
                }
            }
        }
    }
    set order [lsort -real -indices $costs]
    return [lindex $simplex [lindex $order 0]]
}

proc step_margin::along {centre point factor} {
    list [expr {[lindex $centre 0] + $factor * ([lindex $point 0] - [lindex $centre 0])}] \
        [expr {[lindex $centre 1] + $factor * ([lindex $point 1] - [lindex $centre 1])}]
}

# Fits the response after an input step that begins at step and has ended by from, as a dict of zeta,
# wn (rad/s), pm_deg, final, step (final less the level before the step) and residual (rms over the
# step). A trace with no level before the step, no step, a poor fit or a mode that has not died out
# by its end is refused.
proc step_margin::fit {times values step from} {
    variable zeta_range
    variable residual_limit
    variable settled_limit
    set before {}
    set fittimes {}
    set fitvalues {}
    foreach t $times y $values {
        if {$t < $step} {
            lappend before $y
        } elseif {$t >= $from} {
            lappend fittimes [expr {$t - $from}]
            lappend fitvalues $y
        }
    }
    if {[llength $before] < 2} {
        error "step_margin: the trace holds no level before the step at $step"
    }
    if {[llength $fittimes] < 20} {
        error "step_margin: the trace holds [llength $fittimes] points after $from, fewer than 20"
    }
    set level [expr {[tcl::mathop::+ {*}$before] / [llength $before]}]
    set spread 0.0
    foreach y $before { set spread [expr {max($spread, abs($y - $level))}] }
    set window [lindex $fittimes end]
    set spacing [expr {$window / ([llength $fittimes] - 1)}]

    # coarse grid, then refined
    lassign $zeta_range low high
    set best Inf
    set start {}
    for {set i 0} {$i <= 30} {incr i} {
        set logwn [expr {log(2.0 / $window) + $i / 30.0 * log($window / $spacing / 4.0)}]
        for {set j 0} {$j <= 20} {incr j} {
            set logzeta [expr {log($low) + $j / 20.0 * log($high / $low)}]
            set cost [step_margin::cost [list $logwn $logzeta] $fittimes $fitvalues]
            if {$cost < $best} {
                set best $cost
                set start [list $logwn $logzeta]
            }
        }
    }
    if {$start eq ""} {
        error "step_margin: no second-order response fits the trace"
    }
    lassign [step_margin::refine $start $fittimes $fitvalues] logwn logzeta
    set wn [expr {exp($logwn)}]
    set zeta [expr {exp($logzeta)}]
    lassign [step_margin::project $wn $zeta $fittimes $fitvalues] squares final
    set height [expr {$final - $level}]
    set residual [expr {sqrt($squares / [llength $fittimes]) / max(abs($height), 1e-300)}]

    # Rounding alone can move a stuck output's fit by a few parts in 1e16 of its level.
    if {abs($height) <= max(10.0 * $spread, 1e-6 * abs($level), 1e-12)} {
        error [format "step_margin: the output moves by %.3g, within ten times its spread of %.3g before the step or its rounding" $height $spread]
    }
    if {$residual > $residual_limit} {
        error [format "step_margin: the fit leaves %.2f%% rms of the step, so the trace is no second-order step" [expr {100.0 * $residual}]]
    }
    if {$zeta <= $low * 1.01 || $zeta >= $high / 1.01} {
        error [format "step_margin: the fitted damping %.3g lies at the edge of its range" $zeta]
    }
    set slowest [expr {$zeta < 1.0 ? $zeta * $wn : $wn * ($zeta - sqrt($zeta * $zeta - 1.0))}]
    if {exp(-$slowest * $window) > $settled_limit} {
        error [format "step_margin: the slowest mode (%.3g s) has not died out within the window of %.3g s" [expr {1.0 / $slowest}] $window]
    }
    return [dict create zeta $zeta wn $wn pm_deg [step_margin::phase $zeta] final $final step $height residual $residual]
}

# Reads a trace that ngspice wrote (columns time and the named one) and fits it.
proc step_margin::measure {path column step from} {
    lassign [waveform::read $path [list time $column]] times values
    return [step_margin::fit $times $values $step $from]
}
