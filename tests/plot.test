package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts plot.tcl]
set cases [file join $root tests cases]

# SPECTRUM
test plot-spectrum-small {the bins above DC come back in order, DC dropped} -body {
    spectrum_series [file join $cases plot_spectrum_small.txt]
} -result {{78.12 -100.5} {156.25 -20.0} {234.38 -140.25}}

test plot-spectrum-missing {a missing spectrum fails} -body {
    spectrum_series [file join $cases plot_no_such_spectrum.txt]
} -returnCodes error -match glob -result {*no spectrum file*}

test plot-spectrum-garbled {a level of -1O0.5 fails} -body {
    spectrum_series [file join $cases plot_spectrum_garbled.txt]
} -returnCodes error -match glob -result {*line 3 is not 'frequency dbfs'*}

test plot-spectrum-order {a frequency that falls fails} -body {
    spectrum_series [file join $cases plot_spectrum_order.txt]
} -returnCodes error -match glob -result {*line 4 does not rise in frequency*}

# WORST CORNER
test plot-worst-first {80.5 dB is worse than 84.9 dB} -body {
    worst_sndr [list ss_hot [file join $cases plot_sndr_low.log] ff_hot [file join $cases plot_sndr_high.log]]
} -result {ss_hot 80.500}

test plot-worst-second {the same logs in the other order} -body {
    worst_sndr [list ff_hot [file join $cases plot_sndr_high.log] ss_hot [file join $cases plot_sndr_low.log]]
} -result {ss_hot 80.500}

test plot-worst-no-figure {a log without sndr_db fails} -body {
    worst_sndr [list tt [file join $cases plot_sndr_high.log] ss_hot [file join $cases plot_sndr_none.log]]
} -returnCodes error -match glob -result {*plot_sndr_none.log prints no sndr_db}

test plot-worst-missing {a missing log fails} -body {
    worst_sndr [list tt [file join $cases plot_no_such.log]]
} -returnCodes error -match glob -result {*no log*}

# SETTLING STEP
test plot-vdd {the header sets 1.7 V} -body {
    corner_vdd [file join $cases plot_header.spice]
} -result 1.7

test plot-vdd-none {a header without vdd fails} -body {
    corner_vdd [file join $cases plot_header_novdd.spice]
} -returnCodes error -match glob -result {*sets no vdd}

test plot-step {phase 2 crosses 0.85 V at 7.905 us, and the 0.5 V step enters the 0.1% band 24.5 ns later} -body {
    set step [step_series [file join $cases plot_step.txt] 1.7]
    set points [dict get $step points]
    format "%d %.1f %.2f %.1f %.2f %.2f %.2f %.3f" [llength $points] {*}[lindex $points 0] {*}[lindex $points 2] \
        [dict get $step held] [dict get $step final] [dict get $step settle_ns]
} -result {22 -15.0 0.10 5.0 0.40 0.10 0.60 24.500}

test plot-step-falling-edge {a phase 2 that falls after the step fails} -body {
    step_series [file join $cases plot_step_falling_edge.txt] 1.7
} -returnCodes error -match glob -result {*never rises through 0.85*}

test plot-step-negative {a step of -0.5 V fails} -body {
    step_series [file join $cases plot_step_negative.txt] 1.7
} -returnCodes error -match glob -result {*the step is -0.5 V*}

test plot-step-garbled {a value of 4.0e-O1 fails} -body {
    step_series [file join $cases plot_step_garbled.txt] 1.7
} -returnCodes error -match glob -result {*row 13 holds '4.0000000000e-O1'*}

test plot-step-missing {a missing step fails} -body {
    step_series [file join $cases plot_no_such_step.txt] 1.7
} -returnCodes error -match glob -result {*no file*}

# SNDR AGAINST LEVEL
test plot-levels-order {rows in falling order read as those in rising order} -body {
    expr {[sweep::read_levels [file join $cases plot_levels_rising.txt]]
        eq [sweep::read_levels [file join $cases plot_levels_falling.txt]]}
} -result 1

test plot-levels-peak {81.5 dB at -3 dBFS} -body {
    sweep::peak [sweep::read_levels [file join $cases plot_levels_falling.txt]]
} -result {-3.0 81.5}

test plot-levels-peak-tie {of 70 dB at -10 and -6 dBFS the lower level, in either order} -body {
    list [sweep::peak [sweep::read_levels [file join $cases plot_levels_tie.txt]]] \
        [sweep::peak [sweep::read_levels [file join $cases plot_levels_tie_reversed.txt]]]
} -result {{-10.0 70.0} {-10.0 70.0}}

test plot-levels-limit {a trend of 85 dB, and 70 dB at -2 dBFS lies 13 dB below it} -body {
    lassign [sweep::limit [sweep::read_levels [file join $cases plot_levels_rising.txt]]] limit range
    format "%g %.1f" $limit $range
} -result {-2 85.0}

test plot-levels-stable {a sweep that holds its trend up to 0 dBFS gives no limit} -body {
    sweep::limit {{-40 45.0} {-30 55.0} {-20 65.0} {-10 75.0} {0 78.0}}
} -result {{} 85.0}

test plot-levels-few {two levels at or below -20 dBFS set no trend} -body {
    sweep::limit [sweep::read_levels [file join $cases plot_levels_tie.txt]]
} -returnCodes error -match glob -result {*1 levels at or below -20.0 dBFS*}

test plot-levels-garbled {an SNDR of 1S.200 fails} -body {
    sweep::read_levels [file join $cases plot_levels_garbled.txt]
} -returnCodes error -match glob -result {*line 3 holds '1S.200'*}

test plot-levels-twice {a level given twice fails} -body {
    sweep::read_levels [file join $cases plot_levels_twice.txt]
} -returnCodes error -match glob -result {*-70 dBFS twice*}

test plot-levels-missing {a missing sweep fails} -body {
    sweep::read_levels [file join $cases plot_no_such_levels.txt]
} -returnCodes error -match glob -result {*no level file*}

# DRAWING
test plot-envelope {each pixel column keeps its highest and lowest point} -body {
    envelope {{10.2 5} {10.4 9} {11.0 7} {9.6 3}}
} -result {{10 3} {10 9} {11 7}}

test plot-ticks {decade labels} -body {
    list [tick_label 100] [tick_label 1000.0] [tick_label 2.5e6]
} -result {100 1k 2.5M}

test plot-missing-run {a run folder without the bench stops the plot and leaves no drawing} -setup {
    set output [makeFile "stale" plot_stale.mvg]
} -body {
    set status [catch {exec [info nameofexecutable] [file join $root scripts plot.tcl] spectrum \
        [file join $cases plot_no_such_run] $output 2>@1} message]
    list $status [file exists $output] [string match "*no run of sndr at tt*" $message]
} -cleanup {
    removeFile plot_stale.mvg
} -result {1 0 1}

cleanupTests
