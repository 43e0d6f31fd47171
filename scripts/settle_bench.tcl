set here [file dirname [file normalize [info script]]]
source [file join $here trim_bench.tcl]
source [file join $here settle.tcl]
source [file join $here waveform.tcl]

namespace eval settle {
    variable step_start 7.8135e-6           ;# cycle 40, when +FS is sampled
    variable expected 0.5                   ;# 0.5 (FS - (-Vref)) differential
}

# The step that settle_step.sp wrote, as {times vout start held}.
proc settle::read_step {path vdd} {
    variable step_start
    lassign [waveform::read $path {time vout phase2}] times vout phase2

    # START AT THE 50% RISE OF PHASE 2 AT THE CORE
    set start [settle::rising $times $phase2 [expr {$vdd / 2.0}] [expr {$step_start + 50e-9}]]

    # The held level is read 5 ns before the phase edge, ahead of phase 1's fall. The drawn core couples that
    # fall into the output up to 2 ns before phase 2 rises, and the gap between the phases is 1.7 to 3.1 ns.
    return [list $times $vout $start [expr {$start - 5e-9}]]
}

# Runs the step at a trim code and returns it as read_step does.
proc settle::run_step {folder code} {
    return [settle::finish_step $folder [settle::start_step $folder $code]]
}

# The same in two halves, so that other runs can proceed beside it.
proc settle::start_step {folder code} {
    return [spice::start $folder settle_step [file join $spice::root benches settle_step.sp] [trim::bits $code]]
}

proc settle::finish_step {folder run} {
    spice::finish $run
    return [settle::read_step [file join $folder step.txt] $::env(SIGNOFF_VDD)]
}

proc settle::bench {folder} {
    variable expected
    lassign [trim::search $folder] code sweep
    lassign [settle::run_step $folder $code] times vout start held
    set seconds [settle::measure $times $vout $start $expected $held]
    set step [expr {[lindex $vout end] - [settle::at $times $vout $held]}]
    set tau [settle::time_constant $times $vout $start $expected $held]
    set slew [settle::slew_rate $times $vout $start $expected]
    return [list $code $seconds $step $tau $slew]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {settle::bench $env(SIGNOFF_DIR)} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result code seconds step tau slew
    puts "code = $code"
    puts [format "settle_ns = %.3f" [expr {$seconds * 1e9}]]
    puts [format "step_v = %.5f" $step]
    puts [format "tau_ns = %.3f" [expr {$tau * 1e9}]]
    puts [format "slew_v_per_us = %.2f" [expr {$slew * 1e-6}]]
    puts [format "cpu_s = %.2f" $spice::cpu_seconds]
}
