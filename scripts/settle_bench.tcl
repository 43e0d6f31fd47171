set here [file dirname [file normalize [info script]]]
source [file join $here trim_bench.tcl]
source [file join $here settle.tcl]
source [file join $here waveform.tcl]

namespace eval settle {
    variable step_start 7.8135e-6           ;# cycle 40, when +FS is sampled
    variable expected 0.5                   ;# 0.5 (FS - (-Vref)) differential
}

proc settle::bench {folder} {
    variable step_start
    variable expected
    lassign [trim::search $folder] code sweep
    set bits [trim::bits $code]
    spice::run $folder settle_step [file join $spice::root benches settle_step.sp] $bits
    lassign [waveform::read [file join $folder step.txt] {time vout phase2}] times vout phase2

    # START AT THE 50% RISE OF PHASE 2 AT THE CORE
    set start [settle::rising $times $phase2 [expr {$::env(SIGNOFF_VDD) / 2.0}] [expr {$step_start + 50e-9}]]

    # The held level is read 5 ns before the phase edge, ahead of phase 1's fall. The drawn core couples that
    # fall into the output up to 2 ns before phase 2 rises, and the gap between the phases is 1.7 to 3.1 ns.
    set held [expr {$start - 5e-9}]
    set seconds [settle::measure $times $vout $start $expected $held]
    set step [expr {[lindex $vout end] - [settle::at $times $vout $held]}]
    return [list $code $seconds $step]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {settle::bench $env(SIGNOFF_DIR)} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result code seconds step
    puts "code = $code"
    puts [format "settle_ns = %.3f" [expr {$seconds * 1e9}]]
    puts [format "step_v = %.5f" $step]
    puts [format "cpu_s = %.2f" $spice::cpu_seconds]
}
