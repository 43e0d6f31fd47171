package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts swing_gain.tcl]

# SYNTHETIC WALKS
# Levels 0.1 V apart from -0.92 V, with the summing-node voltage built so that each interval's gain is
# exactly the given function of its centre.
proc walk {gain {steps 19} {sign 1}} {
    set out -0.92
    set x 0.0
    set levels [list [list $out $x]]
    for {set index 0} {$index < $steps} {incr index} {
        set next [expr {$out + 0.1}]
        set c [expr {($out + $next) / 2.0}]
        set x [expr {$x + $sign * 0.1 / [expr [string map [list @c $c] $gain]]}]
        set out $next
        lappend levels [list $out $x]
    }
    return $levels
}
proc rounded {result} {
    lassign $result lowest at middle
    list [format %.2f $lowest] [format %.2f $at] [format %.1f $middle]
}

test swing-flat {a flat gain of 1000 is the figure} -body {
    lassign [rounded [swing::lowest_gain [walk {1000.0}]]] lowest at middle
    list $lowest $middle
} -result {1000.00 1000.0}

test swing-upper-end {the upper end falls faster, so the figure is its gain at +0.85 V, 575} -body {
    rounded [swing::lowest_gain [walk {@c < 0 ? 1000 - 400 * abs(@c) : 1000 - 500 * @c}]]
} -result {575.00 0.85 985.0}

test swing-lower-end {the lower end falls faster, so the figure is its gain at -0.85 V, 575} -body {
    rounded [swing::lowest_gain [walk {@c < 0 ? 1000 - 500 * abs(@c) : 1000 - 400 * @c}]]
} -result {575.00 -0.85 988.0}

test swing-inner-dip {a dip at a centre inside the swing is found there} -body {
    rounded [swing::lowest_gain [walk {abs(@c - 0.23) < 0.01 ? 300.0 : 1000.0}]]
} -result {300.00 0.23 1000.0}

test swing-clipped-steps {steps under 20 mV at a clipped end give no gain} -body {
    set levels [walk {1000.0}]
    lappend levels [lindex $levels end] [lindex $levels end]
    lassign [rounded [swing::lowest_gain $levels]] lowest at middle
    list $lowest $middle
} -result {1000.00 1000.0}

test swing-short-walk {a walk that stops below +0.85 V fails} -body {
    swing::lowest_gain [walk {1000.0} 17]
} -returnCodes error -match glob -result {*does not reach past 0.85*}

test swing-wrong-sign {summing nodes read the wrong way round give a negative gain, which fails} -body {
    swing::lowest_gain [walk {1000.0} 19 -1]
} -returnCodes error -match glob -result {*not positive*}

test swing-stuck-node {summing nodes that do not move fail} -body {
    swing::lowest_gain [list {-0.5 0.001} {-0.4 0.001} {-0.3 0.002}]
} -returnCodes error -match glob -result {*did not move*}

# LOGS
proc case {name} {
    set channel [open [file join $::root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

test swing-log {the levels of a log are read in order, other lines passed over} -body {
    set levels [swing::read_levels [case swing_log.txt]]
    list [llength $levels] [lindex $levels 0] [lindex $levels end]
} -result {4 {-0.422668 -0.000324} {-0.120052 -9.2e-05}}

test swing-log-garbled {a level line with a word for a number fails} -body {
    swing::read_levels [case swing_garbled.txt]
} -returnCodes error -match glob -result {*garbled level line*}

test swing-log-empty {a log with no levels fails} -body {
    swing::read_levels [case spice_no_cpu.sp]
} -returnCodes error -match glob -result {*too few*}

cleanupTests
