package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts step_margin.tcl]
set cases [file join $root tests cases]
set out [file join $root build tests step_margin]
file mkdir $out

# Step response of wn^2 / (s^2 + 2 zeta wn s + wn^2) from zero to one, plus lead times its impulse
# response, which stands for the input's feedthrough.
proc response {wn zeta lead t} {
    if {$t < 0} { return 0.0 }
    set sigma [expr {$zeta * $wn}]
    if {$zeta < 1.0} {
        set d [expr {$wn * sqrt(1.0 - $zeta * $zeta)}]
        set step [expr {1.0 - exp(-$sigma * $t) * (cos($d * $t) + $sigma / $d * sin($d * $t))}]
        set impulse [expr {$wn * $wn / $d * exp(-$sigma * $t) * sin($d * $t)}]
    } elseif {$zeta == 1.0} {
        set step [expr {1.0 - exp(-$wn * $t) * (1.0 + $wn * $t)}]
        set impulse [expr {$wn * $wn * $t * exp(-$wn * $t)}]
    } else {
        set root [expr {$wn * sqrt($zeta * $zeta - 1.0)}]
        set p1 [expr {$sigma - $root}]
        set p2 [expr {$sigma + $root}]
        set step [expr {1.0 - ($p2 * exp(-$p1 * $t) - $p1 * exp(-$p2 * $t)) / ($p2 - $p1)}]
        set impulse [expr {$wn * $wn / ($p2 - $p1) * (exp(-$p1 * $t) - exp(-$p2 * $t))}]
    }
    return [expr {$step + $lead * $impulse}]
}

# A trace as ngspice writes it: 20 ns before a step at zero and a window after it, in 0.25 ns steps.
proc synthetic {name wn zeta {lead 0.0} {height -0.01} {offset 0.02} {window 200e-9}} {
    global out
    set path [file join $out $name.txt]
    set channel [open $path w]
    puts $channel " time                     vod"
    for {set t -20e-9} {$t <= $window} {set t [expr {$t + 0.25e-9}]} {
        puts $channel [format " %.12e %.12e" $t [expr {$offset + $height * [response $wn $zeta $lead $t]}]]
    }
    close $channel
    return $path
}

proc fitted {path} {
    set result [step_margin::measure $path vod 0.0 0.0]
    list [format %.1f [dict get $result pm_deg]] [format %.2f [dict get $result zeta]] \
        [format %.1f [expr {[dict get $result wn] / 2 / acos(-1) / 1e6}]]
}

set wn [expr {2 * acos(-1) * 100e6}]

# THE MARGIN OF A TWO-POLE LOOP
test step-margin-phase {a damping of 1/sqrt(2) is 65.5 deg, 0.5 is 51.8 deg and 1 is 76.3 deg} -body {
    lmap zeta [list 0.5 [expr {sqrt(0.5)}] 1.0] {format %.1f [step_margin::phase $zeta]}
} -result {51.8 65.5 76.3}

# FITS OF KNOWN RESPONSES
test step-margin-ringing {a ringing response of damping 0.3 at 100 MHz} -body {
    fitted [synthetic ringing $wn 0.3]
} -result {33.3 0.30 100.0}

test step-margin-damped {a well damped response of damping 0.6} -body {
    fitted [synthetic damped $wn 0.6]
} -result {59.2 0.60 100.0}

test step-margin-critical {a response with a double pole} -body {
    fitted [synthetic critical $wn 1.0]
} -result {76.3 1.00 100.0}

test step-margin-overdamped {two real poles, of damping 2.5} -body {
    fitted [synthetic overdamped $wn 2.5]
} -result {87.7 2.50 100.0}

test step-margin-feedthrough {a feedthrough that jumps the output the wrong way first leaves the poles} -body {
    fitted [synthetic feedthrough $wn 0.6 [expr {-0.3 / $wn}]]
} -result {59.2 0.60 100.0}

test step-margin-rising {a rising step of 60 mV at 0.6 reads the same margin and its own height} -body {
    set result [step_margin::measure [synthetic rising $wn 0.6 0.0 0.06] vod 0.0 0.0]
    list [format %.1f [dict get $result pm_deg]] [format %.4f [dict get $result step]]
} -result {59.2 0.0600}

# TRACES THAT ARE NO STEP
test step-margin-ramp {a ramp fails} -body {
    set path [file join $out ramp.txt]
    set channel [open $path w]
    puts $channel " time vod"
    for {set t -20e-9} {$t <= 200e-9} {set t [expr {$t + 0.25e-9}]} {
        puts $channel [format " %.12e %.12e" $t [expr {$t < 0 ? 0.0 : $t * 1e5}]]
    }
    close $channel
    step_margin::measure $path vod 0.0 0.0
} -returnCodes error -match glob -result {step_margin: *}

test step-margin-stuck {an output that does not move fails} -body {
    step_margin::measure [synthetic stuck $wn 0.6 0.0 0.0] vod 0.0 0.0
} -returnCodes error -match glob -result {*output moves by*}

test step-margin-slow {a window too short for the response fails} -body {
    step_margin::measure [synthetic slow [expr {$wn / 50}] 1.5] vod 0.0 0.0
} -returnCodes error -match glob -result {step_margin: *}

test step-margin-garbled {a trace with a word that is no number fails} -body {
    step_margin::measure [file join $cases step_garbled.txt] vod 0.0 0.0
} -returnCodes error -match glob -result {*not a number*}

test step-margin-empty {an empty trace fails} -body {
    step_margin::measure [file join $cases step_empty.txt] vod 0.0 0.0
} -returnCodes error -match glob -result {*fewer than two rows*}

test step-margin-no-file {a trace that is not there fails} -body {
    step_margin::measure [file join $cases step_absent.txt] vod 0.0 0.0
} -returnCodes error -match glob -result {*no file*}

test step-margin-no-column {a trace without the column fails} -body {
    step_margin::measure [synthetic other $wn 0.6] vout 0.0 0.0
} -returnCodes error -match glob -result {*no column vout*}

test step-margin-no-level {a trace that begins at the step fails} -body {
    step_margin::measure [synthetic late $wn 0.6] vod -30e-9 0.0
} -returnCodes error -match glob -result {*no level before the step*}

cleanupTests
