package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts waveform.tcl]
set cases [file join $root tests cases]

test waveform-columns {columns come back by name, in the order asked} -body {
    lassign [waveform::read [file join $cases wave_good.txt] {v(outn) time}] outn times
    list $outn $times
} -result {{8.5e-01 8.0e-01 7.5e-01} {0.0e+00 1.0e-09 2.0e-09}}

test waveform-missing-column {a column that is not there fails} -body {
    waveform::read [file join $cases wave_good.txt] {time v(sump)}
} -returnCodes error -match glob -result {*no column v(sump)*}

test waveform-short-row {a row with a field missing fails} -body {
    waveform::read [file join $cases wave_short_row.txt] {time v(outp)}
} -returnCodes error -match glob -result {*row 3 has 2 fields, not 3*}

test waveform-nan {a value that is not a number fails} -body {
    waveform::read [file join $cases wave_nan.txt] {time v(outp)}
} -returnCodes error -match glob -result {*holds 'nan'*}

test waveform-missing-file {a missing file fails} -body {
    waveform::read [file join $cases no_such_wave.txt] {time}
} -returnCodes error -match glob -result {*no file*}

cleanupTests
