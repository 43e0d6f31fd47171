package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]
set cases [file join $root tests cases]
set work [makeDirectory model_work]

# CAPACITORS FROM THE NETLIST
test model-capacitors {four sampling and eight integrating units a side of 11 by 11 um} -body {
    model::capacitors [file join $cases model_caps.spice] integ1
} -result {{p 4 n 4} {p 8 n 8} 11 11}

test model-capacitors-sizes {units of two sizes fail} -body {
    model::capacitors [file join $cases model_caps.spice] integ2
} -returnCodes error -match glob -result {*2 unit sizes*}

test model-capacitors-no-integrating {a subcircuit with no integrating unit fails} -body {
    model::capacitors [file join $cases model_caps.spice] integ3
} -returnCodes error -match glob -result {*no sampling or no integrating unit*}

test model-capacitors-missing {a missing netlist fails} -body {
    model::capacitors [file join $cases no_such.spice] integ1
} -returnCodes error -match glob -result {*no netlist*}

# NOISE A SAMPLE
test model-sample-rms {11.2 uV in band is 126.7 uV a sample at OSR 128} -body {
    format %.1f [expr {1e6 * [model::sample_rms 11.2e-6]}]
} -result 126.7

# One Verilator build of the model with the noise testbench serves the tests below.
proc build_model {folder} {
    set sources [concat [lsort [glob [file join $::root model *.sv]]] [list [file join $::cases model_noise_tb.sv]]]
    foreach top {model_top model_noise_tb} {
        exec verilator --binary --timing -Wno-fatal --top-module $top --Mdir [file join $folder $top] -j 2 {*}$sources >& [file join $folder $top.log]
    }
}
build_model $work

test model-noise-in-band {the injected sequence of 126.7 uV a sample reads 11.2 uV in band, within 5%} -body {
    set record [file join $work noise.record]
    set sigma [model::sample_rms 11.2e-6]
    exec [file join $work model_noise_tb Vmodel_noise_tb] +sigma=$sigma +count=65536 +out=$record
    set in_band [spectrum::inband_rms [spectrum::read_record $record v1] 5.12e6 20e3]
    expr {abs($in_band / 11.2e-6 - 1) < 0.05}
} -result 1

# IDEAL LOOP
proc ideal_mean {input} {
    set record [model::run [file join $::work model_top Vmodel_top] $::work ideal {} 1 [lrepeat 256 $input]]
    set bits [spectrum::read_record $record bit]
    return [format %.4f [expr {[tcl::mathop::+ {*}$bits] / double([llength $bits])}]]
}

test model-ideal-mean {a quarter of full scale gives a mean of 0.25, and its negative -0.25} -body {
    list [ideal_mean 0.125] [ideal_mean -0.125]
} -result {0.2500 -0.2500}

test model-garbled-input {a garbled input line fails the run} -body {
    model::run [file join $work model_top Vmodel_top] $work garbled {} 1 {0.1 0.1x 0.1}
} -returnCodes error -match glob -result {*the run garbled failed*}

test model-unknown-parameter {an unknown parameter fails the run} -body {
    model::run [file join $work model_top Vmodel_top] $work unknown {gain3 0.5} 1 {0.1 0.1}
} -returnCodes error -match glob -result {*the run unknown failed*}

cleanupTests
