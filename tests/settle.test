package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts settle.tcl]

# SYNTHETIC TRACES
# Steps start at 10 ns and are sampled every 0.1 ns up to the end of a 3 us stretched phase.
proc step_trace {shape} {
    set times {}
    set values {}
    for {set index 0} {$index <= 30100} {incr index} {
        set t [expr {$index * 1e-10}]
        set s [expr {max(0.0, $t - 10e-9)}]
        lappend times $t
        lappend values [expr [string map [list @s $s] $shape]]
    }
    return [list $times $values]
}

test settle-single-pole {tau 10 ns settles to 0.1% in 69.08 ns} -body {
    lassign [step_trace {0.5 * (1 - exp(-@s / 10e-9))}] times values
    format %.2f [expr {1e9 * [settle::measure $times $values 10e-9 0.5]}]
} -result 69.08

test settle-falling-step {a negative step gives the same time} -body {
    lassign [step_trace {-0.5 * (1 - exp(-@s / 10e-9))}] times values
    format %.2f [expr {1e9 * [settle::measure $times $values 10e-9 -0.5]}]
} -result 69.08

test settle-doublet {a slow doublet of 10% at 200 ns sets the time, 921.03 ns} -body {
    lassign [step_trace {0.5 * (1 - 0.9 * exp(-@s / 5e-9) - 0.1 * exp(-@s / 200e-9))}] times values
    format %.2f [expr {1e9 * [settle::measure $times $values 10e-9 0.5]}]
} -result 921.03

test settle-kick {a wrong-way kick after the start is part of the time, 78.24 ns} -body {
    lassign [step_trace {0.5 * (1 - exp(-@s / 10e-9) * (1 + 1.5 * (1 - exp(-@s / 1e-9))))}] times values
    format %.2f [expr {1e9 * [settle::measure $times $values 10e-9 0.5]}]
} -result 78.24

test settle-held {a feedthrough bump at the start fails the step unless the level is held before it} -body {
    lassign [step_trace {@s > 0 ? 0.5 - 0.46 * exp(-@s / 10e-9) : 0.0}] times values
    list [catch {settle::measure $times $values 10.05e-9 0.5} message] \
        [format %.2f [expr {1e9 * [settle::measure $times $values 10.05e-9 0.5 9e-9]}]]
} -result {1 68.19}

test settle-stuck {a stuck output is no step and fails} -body {
    lassign [step_trace {0.0 * @s}] times values
    settle::measure $times $values 10e-9 0.5
} -returnCodes error -match glob -result {*not within 1% of 0.5 V*}

test settle-half-step {half the expected step fails} -body {
    lassign [step_trace {0.25 * (1 - exp(-@s / 10e-9))}] times values
    settle::measure $times $values 10e-9 0.5
} -returnCodes error -match glob -result {*not within 1%*}

test settle-never {a trace that rings to the end never enters the band and fails} -body {
    lassign [step_trace {0.5 * (1 - exp(-@s / 10e-9)) + 0.002 * sin(@s / 3e-9)}] times values
    settle::measure $times $values 10e-9 0.5
} -returnCodes error -match glob -result {*never enters the band*}

test settle-outside {a start outside the trace fails} -body {
    settle::measure {0 1e-9 2e-9} {0 0.5 0.5} 5e-9 0.5
} -returnCodes error -match glob -result {*outside the trace*}

test settle-lengths {unequal lists fail} -body {
    settle::measure {0 1e-9 2e-9} {0 0.5} 0 0.5
} -returnCodes error -match glob -result {*differ in length*}

test settle-rising {a clock that rises at 10, 30 and 50 ns gives 30.25 ns after 20 ns} -body {
    set times {}
    set values {}
    foreach t {0 10 10.5 20 20.5 30 30.5 40 40.5 50 50.5} v {0 0 1.8 1.8 0 0 1.8 1.8 0 0 1.8} {
        lappend times [expr {$t * 1e-9}]
        lappend values $v
    }
    format %.2f [expr {1e9 * [settle::rising $times $values 0.9 20e-9]}]
} -result 30.25

test settle-falling-only {a trace that only falls after the given time fails} -body {
    settle::rising {0 1e-9 2e-9 3e-9} {0 1.8 1.8 0} 0.9 1.5e-9
} -returnCodes error -match glob -result {*never rises through 0.9*}

# KICK, SLEW AND TAIL
# A ramp of 20 V/us to 0.4 V at 20 ns joins a pole of 5 ns with the same slope.
set slewed {@s < 20e-9 ? 0.02e9 * @s : 0.5 - 0.1 * exp(-(@s - 20e-9) / 5e-9)}

test settle-tau {the tail of the slewed step gives tau 5 ns} -body {
    lassign [step_trace $slewed] times values
    format %.2f [expr {1e9 * [settle::time_constant $times $values 10e-9 0.5]}]
} -result 5.00

test settle-tau-single-pole {a single pole of 10 ns gives 10 ns} -body {
    lassign [step_trace {0.5 * (1 - exp(-@s / 10e-9))}] times values
    format %.2f [expr {1e9 * [settle::time_constant $times $values 10e-9 0.5]}]
} -result 10.00

test settle-tau-long-slew {slewing for 100 ns into a pole of 5 ns gives 5 ns, not a mix of the two} -body {
    lassign [step_trace {@s < 100e-9 ? 0.0045e9 * @s : 0.5 - 0.05 * exp(-(@s - 100e-9) / 5e-9)}] times values
    format %.2f [expr {1e9 * [settle::time_constant $times $values 10e-9 0.5]}]
} -result 5.00

test settle-tau-overshoot {an overshoot of 1% that decays with 4 ns after slewing gives 4 ns, rising or falling} -body {
    lassign [step_trace {@s < 20e-9 ? 0.02525e9 * @s : 0.5 + 0.005 * exp(-(@s - 20e-9) / 4e-9)}] times values
    lassign [step_trace {@s < 20e-9 ? -0.02525e9 * @s : -0.5 - 0.005 * exp(-(@s - 20e-9) / 4e-9)}] times falling
    list [format %.2f [expr {1e9 * [settle::time_constant $times $values 10e-9 0.5]}]] \
        [format %.2f [expr {1e9 * [settle::time_constant $times $falling 10e-9 -0.5]}]]
} -result {4.00 4.00}

test settle-tau-doublet {a doublet of 10% at 30 ns, which no single pole describes, is fitted between its poles, 14.58 ns} -body {
    lassign [step_trace {0.5 * (1 - 0.9 * exp(-@s / 5e-9) - 0.1 * exp(-@s / 30e-9))}] times values
    format %.2f [expr {1e9 * [settle::time_constant $times $values 10e-9 0.5]}]
} -result 14.58

test settle-tau-kick {a wrong-way kick before slewing leaves the tail's 5 ns} -body {
    lassign [step_trace {@s < 1e-9 ? -0.25e9 * @s : (@s < 33.5e-9 ? -0.25 + 0.02e9 * (@s - 1e-9) : 0.5 - 0.1 * exp(-(@s - 33.5e-9) / 5e-9))}] times values
    format %.2f [expr {1e9 * [settle::time_constant $times $values 10e-9 0.5 9e-9]}]
} -result 5.00

test settle-tau-stuck {a stuck output is no step and gives no time constant} -body {
    lassign [step_trace {0.0 * @s}] times values
    settle::time_constant $times $values 10e-9 0.5
} -returnCodes error -match glob -result {*not within 1% of 0.5 V*}

test settle-tau-ringing {a trace that rings outside the band to the end fails} -body {
    lassign [step_trace {0.5 * (1 - exp(-@s / 10e-9)) + 0.002 * sin(@s / 3e-9)}] times values
    settle::time_constant $times $values 10e-9 0.5
} -returnCodes error -match glob -result {*never enters the band*}

test settle-tau-short {a step that jumps into the band leaves no tail to fit} -body {
    lassign [step_trace {@s > 0 ? 0.5 : 0.0}] times values
    settle::time_constant $times $values 10e-9 0.5
} -returnCodes error -match glob -result {*too short to fit*}

test settle-tau-lengths {unequal lists fail} -body {
    settle::time_constant {0 1e-9 2e-9} {0 0.5} 0 0.5
} -returnCodes error -match glob -result {*differ in length*}

test settle-tau-garbled {a sample that is no number fails} -body {
    lassign [step_trace {0.5 * (1 - exp(-@s / 10e-9))}] times values
    lset values 400 0.4x
    settle::time_constant $times $values 10e-9 0.5
} -returnCodes error -match glob -result {*non-numeric*}

test settle-slew {the ramp gives 20 V/us} -body {
    lassign [step_trace $slewed] times values
    format %.2f [expr {1e-6 * [settle::slew_rate $times $values 10e-9 0.5]}]
} -result 20.00

test settle-slew-falling {the falling step gives the same slew rate and tau} -body {
    lassign [step_trace "-1 * ($slewed)"] times values
    list [format %.2f [expr {1e-6 * [settle::slew_rate $times $values 10e-9 -0.5]}]] \
        [format %.2f [expr {1e9 * [settle::time_constant $times $values 10e-9 -0.5]}]]
} -result {20.00 5.00}

test settle-slew-wrong-way {a trace that only moves against the step fails} -body {
    lassign [step_trace {-0.5 * (1 - exp(-@s / 10e-9))}] times values
    settle::slew_rate $times $values 10e-9 0.5
} -returnCodes error -match glob -result {*never moves the way of the step*}

test settle-kick {a dip of 0.2 V before a 0.5 V step is a kick of 0.4, in both directions} -body {
    lassign [step_trace {@s > 0 && @s < 3e-9 ? -0.2 : (@s >= 3e-9 ? 0.5 : 0.0)}] times values
    lassign [step_trace {@s > 0 && @s < 3e-9 ? 0.2 : (@s >= 3e-9 ? -0.5 : 0.0)}] times falling
    list [format %.3f [settle::kick $times $values 10e-9 0.5 9e-9]] \
        [format %.3f [settle::kick $times $falling 10e-9 -0.5 9e-9]] \
        [format %.3f [settle::kick $times $values 10e-9 -0.5 9e-9]]
} -result {0.400 0.400 1.000}

cleanupTests
