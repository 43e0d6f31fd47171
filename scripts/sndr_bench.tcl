set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]

namespace eval sndr {
    variable samples 65536
    variable fs 5.12e6
    variable band 20e3
    variable level_dbfs -6.0
    variable seed 1
}

# SNDR of the model at this corner, with the parameters of its own block simulations at the trimmed code.
proc sndr::bench {folder} {
    variable samples
    variable fs
    variable band
    variable level_dbfs
    variable seed

    lassign [trim::search $folder] code sweep
    set parameters [model::parameters $folder $code]
    set binary [model::build $folder]

    # A full-scale sine has the amplitude of VREFP - VREFN.
    set bin [spectrum::tone_bin $samples $fs 1e3]
    set amplitude [expr {[dict get $parameters vref] * 10 ** ($level_dbfs / 20.0)}]
    set record [model::run $binary $folder tone $parameters $seed [model::sine $samples $bin $amplitude]]
    set bits [spectrum::read_record $record bit]
    if {[llength $bits] != $samples} {
        error "sndr: the record holds [llength $bits] bits, not $samples"
    }
    set result [spectrum::sndr $bits $fs $band $bin]

    # SPECTRUM FOR THE DATASHEET
    set channel [open [file join $folder spectrum.txt] w]
    puts $channel "# frequency_hz dbfs"
    foreach point [spectrum::density $bits $fs] {
        puts $channel [format "%.2f %.3f" {*}$point]
    }
    close $channel
    return [list $code $bin $parameters $result]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sndr::bench $env(SIGNOFF_DIR)} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result code bin parameters figures
    set curve [dict get $parameters curve1]
    puts "code = $code"
    puts [format "tone_hz = %.2f" [expr {$bin * $sndr::fs / $sndr::samples}]]
    puts [format "swing_lo_v = %.4f" [lindex $curve 0 0]]
    puts [format "swing_hi_v = %.4f" [lindex $curve end 0]]
    puts [format "tau1_ns = %.3f" [expr {[dict get $parameters tau1] * 1e9}]]
    puts [format "slew1_v_per_us = %.2f" [expr {[dict get $parameters slew1] * 1e-6}]]
    puts [format "kick1 = %.3f" [dict get $parameters kick1]]
    puts [format "tau2_ns = %.3f" [expr {[dict get $parameters tau2] * 1e9}]]
    puts [format "gain2_db = %.2f" [dict get $parameters gain_db2]]
    puts [format "trip_up_mv = %.3f" [expr {[dict get $parameters trip_up] * 1e3}]]
    puts [format "trip_down_mv = %.3f" [expr {[dict get $parameters trip_down] * 1e3}]]
    puts [format "cs1_pf = %.4f" [expr {[dict get $parameters cs1] * 1e12}]]
    puts [format "gain1 = %.5f" [dict get $parameters gain1]]
    # IN-BAND NOISE
    # Each part of the first integrator's noise a sample, divided by the square root of the oversampling
    # ratio. The second integrator's noise a sample is shaped to first order before it reaches the band,
    # and is referred to the input through the first integrator's gain.
    set budget [dict get $parameters budget1]
    foreach part {phase1 phase2 ota_thermal switches rest flicker sample} {
        puts [format "noise_%s_inband_uv = %.3f" $part [expr {[dict get $budget ${part}_inband] * 1e6}]]
    }
    set integ2 [noise::integ2_inband [dict get $parameters noise2] [dict get $parameters gain1]]
    puts [format "noise_integ2_inband_uv = %.3f" [expr {$integ2 * 1e6}]]
    puts [format "noise_inband_uv = %.3f" [expr {hypot([dict get $budget sample_inband], $integ2) * 1e6}]]
    puts [format "noise1_uv_per_sample = %.2f" [expr {[dict get $parameters noise1] * 1e6}]]
    puts [format "noise2_uv_per_sample = %.2f" [expr {[dict get $parameters noise2] * 1e6}]]
    puts [format "signal_dbfs = %.3f" [dict get $figures signal_dbfs]]
    puts "the SNDR below is a model figure; its noise is a .noise estimate"
    puts [format "sndr_db = %.3f" [dict get $figures sndr_db]]
    puts [format "cpu_s = %.2f" $spice::cpu_seconds]
}
