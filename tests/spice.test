package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spice.tcl]
set cases [file join $root tests cases]
set ::env(SIGNOFF_HEADER) [file join $cases spice_header.sp]
set ::env(SIGNOFF_NETLIST) [file join $cases spice_cells.sp]

test spice-divider {a 1k over 3k divider from 1.8 V gives 1.35 V} -setup {
    set folder [makeDirectory spice_run]
} -body {
    format %.4f [spice::value [spice::run $folder divider [file join $cases spice_divider.sp] {}] half]
} -cleanup {
    removeDirectory spice_run
} -result 1.3500

test spice-parameter {a parameter given to the run reaches the deck} -setup {
    set folder [makeDirectory spice_run]
} -body {
    format %.4f [spice::value [spice::run $folder divider [file join $cases spice_divider.sp] {vdd 1.0}] half]
} -cleanup {
    removeDirectory spice_run
} -result 0.7500

test spice-side-by-side {two runs started together each give their own answer, finished in either order} -setup {
    set folder [makeDirectory spice_run]
    file mkdir [file join $folder a] [file join $folder b]
} -body {
    set first [spice::start [file join $folder a] divider [file join $cases spice_divider.sp] {}]
    set second [spice::start [file join $folder b] divider [file join $cases spice_divider.sp] {vdd 1.0}]
    set low [spice::value [spice::finish $second] half]
    set high [spice::value [spice::finish $first] half]
    format "%.4f %.4f" $high $low
} -cleanup {
    removeDirectory spice_run
} -result {1.3500 0.7500}

test spice-abandon {an abandoned run ends, and abandoning a finished one does nothing} -setup {
    set folder [makeDirectory spice_run]
} -body {
    set run [spice::start $folder divider [file join $cases spice_divider.sp] {}]
    spice::abandon $run
    set finished [spice::start $folder divider [file join $cases spice_divider.sp] {}]
    spice::finish $finished
    spice::abandon $finished
    lindex ok
} -cleanup {
    removeDirectory spice_run
} -result ok

test spice-error {a deck that ngspice cannot run fails} -setup {
    set folder [makeDirectory spice_run]
} -body {
    spice::run $folder broken [file join $cases spice_broken.sp] {}
} -cleanup {
    removeDirectory spice_run
} -returnCodes error -match glob -result {spice: broken failed*}

test spice-no-cpu {a deck that does not print its CPU time fails} -setup {
    set folder [makeDirectory spice_run]
} -body {
    spice::run $folder no_cpu [file join $cases spice_no_cpu.sp] {}
} -cleanup {
    removeDirectory spice_run
} -returnCodes error -match glob -result {*prints no cpu_s*}

test spice-no-value {a figure the log does not print fails} -body {
    spice::value "half = 0.5\n" quarter
} -returnCodes error -match glob -result {*prints no quarter*}

test spice-no-header {a run outside signoff, with no header, fails} -body {
    set saved $::env(SIGNOFF_HEADER)
    unset ::env(SIGNOFF_HEADER)
    catch {spice::run [temporaryDirectory] divider [file join $cases spice_divider.sp] {}} message
    set ::env(SIGNOFF_HEADER) $saved
    set message
} -match glob -result {*SIGNOFF_HEADER names no readable file*}

cleanupTests
