set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]

# Both integrators' integrating-phase noise at the code that this corner's trim picks.
proc noise::bench {folder} {
    lassign [trim::search $folder] code sweep
    lassign [model::capacitance $folder] cs1 ci1 cs2
    set kelvin [expr {$::env(SIGNOFF_TEMP) + 273.15}]
    lassign [noise::measure $folder $code] inband sampled
    set budget [noise::budget $inband $sampled $cs1 $kelvin]
    lassign [noise::measure $folder $code ota2_noise] inband2 sampled2
    set budget2 [noise::budget $inband2 $sampled2 $cs2 $kelvin]
    return [list $code $cs1 $inband $sampled $budget [expr {$cs1 / $ci1}] $sampled2 $budget2]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {noise::bench $env(SIGNOFF_DIR)} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result code cs1 inband sampled budget gain1 sampled2 budget2
    puts "code = $code"
    puts [format "cs1_pf = %.4f" [expr {$cs1 * 1e12}]]
    puts "every figure below is a .noise estimate, in uV rms, differential, referred to the input"
    foreach part {total ota ota_thermal ota_flicker pair tail psrc pcasc ncasc sinks switches rest} {
        puts [format "sampled_%s_uv = %.2f" $part [expr {[dict get $sampled $part] * 1e6}]]
    }
    puts [format "inband_total_uv = %.3f" [expr {[dict get $inband total] * 1e6}]]
    puts [format "inband_flicker_uv = %.3f" [expr {[dict get $inband ota_flicker] * 1e6}]]
    foreach part {phase1 phase2 flicker sample} {
        puts [format "%s_uv = %.2f" $part [expr {[dict get $budget $part] * 1e6}]]
        puts [format "%s_inband_uv = %.3f" $part [expr {[dict get $budget ${part}_inband] * 1e6}]]
    }

    # SECOND INTEGRATOR
    # Its noise is shaped to first order before it reaches the band, and is referred to the input through
    # the first integrator's gain.
    puts [format "integ2_sampled_total_uv = %.2f" [expr {[dict get $sampled2 total] * 1e6}]]
    puts [format "integ2_sample_uv = %.2f" [expr {[dict get $budget2 sample] * 1e6}]]
    puts [format "integ2_inband_uv = %.3f" [expr {[noise::integ2_inband [dict get $budget2 sample] $gain1] * 1e6}]]
    puts [format "cpu_s = %.2f" $spice::cpu_seconds]
}
