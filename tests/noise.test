package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts noise.tcl]
set cases [file join $root tests cases]
set ::env(SIGNOFF_HEADER) [file join $cases spice_header.sp]
set ::env(SIGNOFF_NETLIST) [file join $cases spice_cells.sp]

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc microvolts {parts names} {
    set values {}
    foreach name $names {
        lappend values [format %.2f [expr {[dict get $parts $name] * 1e6}]]
    }
    return $values
}

set switches {xtip xrefp}

# GROUPS
test noise-groups {devices add in power within their groups, and the rest is what the total leaves} -body {
    set parts [noise::parts [noise::section [read_case noise_section.log] sampled] onoise_total $switches]
    microvolts $parts {total pair tail psrc sinks ota ota_flicker ota_thermal switches rest}
} -result {500.00 300.00 2.00 100.00 282.84 424.27 100.00 412.32 223.61 141.41}

test noise-flicker-apart {flicker is taken from the 1overf part alone, not from the thermal part beside it} -body {
    set parts [noise::parts [noise::section [read_case noise_section.log] sampled] onoise_total $switches]
    expr {[dict get $parts ota_flicker] < [dict get $parts pair]}
} -result 1

test noise-missing-device {a section without one of OTA1's devices fails} -body {
    set text [regsub -all -line {^onoise_total\.m\.xota\.xm19\..*$} [read_case noise_section.log] {}]
    noise::parts [noise::section $text sampled] onoise_total $switches
} -returnCodes error -match glob -result {*0 entries for xota.xm19*}

test noise-missing-switch {a switch named but not in the section fails} -body {
    noise::parts [noise::section [read_case noise_section.log] sampled] onoise_total {xtip xtin}
} -returnCodes error -match glob -result {*no device of switch xtin*}

test noise-groups-over-total {groups that add to more than the total fail} -body {
    set text [string map {{onoise_total = 5.000000e-04} {onoise_total = 2.500000e-04}} [read_case noise_section.log]]
    noise::parts [noise::section $text sampled] onoise_total $switches
} -returnCodes error -match glob -result {*add to more than the total*}

test noise-garbled {a line that is not a name and a number fails} -body {
    set text [string map {{= 2.000000e-04} {= 2.0e-04 V}} [read_case noise_section.log]]
    noise::section $text sampled
} -returnCodes error -match glob -result {*garbled line*}

test noise-no-section {a log without the section fails} -body {
    noise::section [read_case noise_section.log] inband
} -returnCodes error -match glob -result {*no complete inband section*}

test noise-cut-section {a section that never ends fails} -body {
    noise::section [string map {sampled_end {}} [read_case noise_section.log]] sampled
} -returnCodes error -match glob -result {*no complete sampled section*}

# BUDGET A SAMPLE
test noise-budget {1 pF at 300 K, 100 uV across Cs1 with 60 uV of it flicker, and 5 uV of in-band flicker} -body {
    set budget [noise::budget {ota_flicker 5e-6} {total 100e-6 ota_flicker 60e-6 ota_thermal 70e-6 switches 30e-6 rest 10e-6} 1e-12 300.0]
    microvolts $budget {phase1 phase2 flicker sample phase1_inband sample_inband ota_thermal_inband}
} -result {91.02 80.00 56.57 133.73 8.04 11.82 6.19}

test noise-budget-larger-cs {twice Cs1 takes the phase-1 part down by the square root of two} -body {
    set one [noise::budget {ota_flicker 0} {total 0 ota_flicker 0 ota_thermal 0 switches 0 rest 0} 1e-12 300.0]
    set two [noise::budget {ota_flicker 0} {total 0 ota_flicker 0 ota_thermal 0 switches 0 rest 0} 2e-12 300.0]
    format %.4f [expr {[dict get $one phase1] / [dict get $two phase1]}]
} -result 1.4142

test noise-budget-no-capacitor {a Cs1 of zero fails} -body {
    noise::budget {ota_flicker 0} {total 0 ota_flicker 0 ota_thermal 0 switches 0 rest 0} 0 300.0
} -returnCodes error -match glob -result {*no budget*}

test noise-integ2 {1 mV a sample behind a gain of one half reads 2.5 uV in band at OSR 128} -body {
    format %.3f [expr {[noise::integ2_inband 1e-3 0.5] * 1e6}]
} -result 2.505

test noise-integ2-gain {the first integrator's gain divides, it does not multiply} -body {
    expr {[noise::integ2_inband 1e-3 0.25] > [noise::integ2_inband 1e-3 0.5]}
} -result 1

test noise-integ2-no-gain {a gain of zero fails} -body {
    noise::integ2_inband 1e-3 0
} -returnCodes error -match glob -result {*gain of 0*}

# THE METHOD ON NETWORKS OF KNOWN VARIANCE
# kT at ngspice's default 27 C
set kt [expr {1.380649e-23 * 300.15}]

test noise-ktc {a resistor and a capacitor give kT/C across the capacitor within 3%} -setup {
    set folder [makeDirectory noise_run]
} -body {
    set text [noise::run $folder rc [file join $cases noise_rc.sp] {} {{sampled v(across) vin 20 10g}}]
    set rms [dict get [noise::section $text sampled] onoise_total]
    set expected [expr {sqrt($kt / 1e-12)}]
    expr {abs($rms / $expected - 1) < 0.03}
} -cleanup {
    removeDirectory noise_run
} -result 1

test noise-pole {the noise of 10k through a 1k, 1 pF pole gives kT R1 / (R2 C) within 3%} -setup {
    set folder [makeDirectory noise_run]
} -body {
    set text [noise::run $folder pole [file join $cases noise_pole.sp] {} {{sampled v(across) vin 20 10g}}]
    set rms [dict get [noise::section $text sampled] onoise_total]
    set expected [expr {sqrt($kt * 10e3 / (1e3 * 1e-12))}]
    expr {abs($rms / $expected - 1) < 0.03}
} -cleanup {
    removeDirectory noise_run
} -result 1

test noise-two-analyses {two analyses land in sections of their own, the in-band one far below kT/C} -setup {
    set folder [makeDirectory noise_run]
} -body {
    set text [noise::run $folder rc [file join $cases noise_rc.sp] {} \
        {{inband v(across) vin 20 20k} {sampled v(across) vin 20 10g}}]
    set inband [dict get [noise::section $text inband] onoise_total]
    set sampled [dict get [noise::section $text sampled] onoise_total]
    expr {$inband < 0.02 * $sampled}
} -cleanup {
    removeDirectory noise_run
} -result 1

cleanupTests
