package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts margin.tcl]

# LOOP GAINS OF KNOWN MARGIN
# Poles are given in Hz; the sweep runs 20 points a decade from 1 Hz to 1 GHz.
proc loop_gain {gain poles} {
    set frequencies {}
    set real {}
    set imaginary {}
    for {set index 0} {$index <= 180} {incr index} {
        set f [expr {10 ** ($index / 20.0)}]
        set re $gain
        set im 0.0
        foreach pole $poles {
            # divide by (1 + j f / pole)
            set b [expr {$f / $pole}]
            set scale [expr {1.0 + $b * $b}]
            lassign [list [expr {($re + $im * $b) / $scale}] [expr {($im - $re * $b) / $scale}]] re im
        }
        lappend frequencies $f
        lappend real $re
        lappend imaginary $im
    }
    return [list $frequencies $real $imaginary]
}

test margin-one-pole {one pole at 1 kHz with 60 dB: 90.06 deg at 1.00 MHz} -body {
    lassign [margin::measure {*}[loop_gain 1000.0 {1e3}]] phase unity dc
    format "%.1f %.2f %.1f" $phase [expr {$unity / 1e6}] $dc
} -result {90.1 1.00 60.0}

test margin-two-pole {poles at 1 kHz and 1.5 MHz: 60.07 deg at 866 kHz} -body {
    lassign [margin::measure {*}[loop_gain 1000.0 {1e3 1.5e6}]] phase unity dc
    format "%.1f %.0f" $phase [expr {$unity / 1e3}]
} -result {60.1 866}

test margin-three-pole {a third pole at 10 MHz, given out of order: 55.21 deg at 863 kHz} -body {
    lassign [margin::measure {*}[loop_gain 1000.0 {1e7 1e3 1.5e6}]] phase unity dc
    format "%.1f %.0f" $phase [expr {$unity / 1e3}]
} -result {55.2 863}

test margin-below-unity {a loop that starts below unity fails} -body {
    margin::measure {*}[loop_gain 0.5 {1e3}]
} -returnCodes error -match glob -result {*below unity*}

test margin-positive {a loop gain that starts near 180 deg is positive feedback and fails} -body {
    lassign [loop_gain -1000.0 {1e3}] frequencies real imaginary
    margin::measure $frequencies $real $imaginary
} -returnCodes error -match glob -result {*not negative feedback*}

test margin-no-crossing {a sweep that ends above unity fails} -body {
    lassign [loop_gain 1e9 {1e3}] frequencies real imaginary
    margin::measure $frequencies $real $imaginary
} -returnCodes error -match glob -result {*never falls to unity*}

test margin-lengths {unequal lists fail} -body {
    margin::measure {1 2 3} {1 2} {0 0 0}
} -returnCodes error -match glob -result {*differ in length*}

cleanupTests
