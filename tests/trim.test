package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_bench.tcl]
set cases [file join $root tests cases]

test trim-nominal {39.9 uA at code 11 is closest to 40 uA, 0.25% off} -body {
    set sweep [trim::read_sweep [file join $cases sweep_nominal.txt]]
    set code [trim::pick $sweep 40.0]
    format "%d %.2f" $code [trim::error_pct $sweep $code 40.0]
} -result {11 0.25}

test trim-other-target {a target of 25 uA picks code 0, not the largest} -body {
    trim::pick [trim::read_sweep [file join $cases sweep_nominal.txt]] 25.0
} -result 0

test trim-tie-rising {38 and 42 uA lie equally far from 40 uA: the lower code wins} -body {
    trim::pick [trim::read_sweep [file join $cases sweep_tie_rising.txt]] 40.0
} -result 10

test trim-tie-reversed {the same tie with the rows reversed gives the same code} -body {
    trim::pick [trim::read_sweep [file join $cases sweep_tie_reversed.txt]] 40.0
} -result 10

test trim-missing {a missing sweep file fails} -body {
    trim::read_sweep [file join $cases no_such_sweep.txt]
} -returnCodes error -match glob -result {*no sweep file*}

test trim-garbled {a garbled current fails} -body {
    trim::read_sweep [file join $cases sweep_garbled.txt]
} -returnCodes error -match glob -result {*no positive current: 34.3O*}

test trim-short {a sweep without code 5 fails} -body {
    trim::read_sweep [file join $cases sweep_short.txt]
} -returnCodes error -match glob -result {*holds 15 of the 16 codes*}

test trim-twice {a code given twice fails} -body {
    trim::read_sweep [file join $cases sweep_twice.txt]
} -returnCodes error -match glob -result {*code 3 twice*}

test trim-bits {code 11 drives bits 0, 1 and 3 high, the least significant first} -body {
    trim::bits 11
} -result {bit0 1 bit1 1 bit2 0 bit3 1}

test trim-steps-nominal {equal steps of 1.4 uA are one average step each} -body {
    lassign [trim::steps [trim::read_sweep [file join $cases sweep_nominal.txt]]] smallest largest
    format "%.2f %.2f" $smallest $largest
} -result {1.00 1.00}

test trim-steps-gap-early {a gap of three steps at code 2 and half a step at code 13} -body {
    lassign [trim::steps [trim::read_sweep [file join $cases sweep_gap_early.txt]]] smallest largest
    format "%.2f %.2f" $smallest $largest
} -result {0.50 3.00}

test trim-steps-gap-late {the same steps in the other order give the same figures} -body {
    lassign [trim::steps [trim::read_sweep [file join $cases sweep_gap_late.txt]]] smallest largest
    format "%.2f %.2f" $smallest $largest
} -result {0.50 3.00}

test trim-steps-nonmonotonic {a current that falls from code 7 to 8 gives a negative step} -body {
    lassign [trim::steps [trim::read_sweep [file join $cases sweep_nonmonotonic.txt]]] smallest largest
    format "%.2f %.2f" $smallest $largest
} -result {-0.29 2.29}

test trim-steps-falling {a sweep that falls from code 0 to 15 fails} -body {
    trim::steps [trim::read_sweep [file join $cases sweep_falling.txt]]
} -returnCodes error -match glob -result {*does not rise from code 0 to code 15*}

test trim-steps-incomplete {a sweep without code 15 fails} -body {
    set sweep [trim::read_sweep [file join $cases sweep_nominal.txt]]
    trim::steps [dict remove $sweep 15]
} -returnCodes error -match glob -result {*has no code 15*}

cleanupTests
