package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]
source [file join $root scripts overload_model.tcl]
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
    format %.1f [expr {1e6 * [noise::sample_rms 11.2e-6]}]
} -result 126.7

# The model and the noise testbench are built as the benches build the model.
set model_binary [model::build $work]
set noise_binary [model::build $work model_noise_tb [list [file join $cases model_noise_tb.sv]]]

test model-noise-in-band {the injected sequence of 126.7 uV a sample reads 11.2 uV in band, within 5%} -body {
    set record [file join $work noise.record]
    set sigma [noise::sample_rms 11.2e-6]
    exec $noise_binary +sigma=$sigma +count=65536 +out=$record
    set in_band [spectrum::inband_rms [spectrum::read_record $record v1] 5.12e6 20e3]
    expr {abs($in_band / 11.2e-6 - 1) < 0.05}
} -result 1

# IDEAL LOOP
proc ideal_mean {input} {
    set record [model::run $::model_binary $::work ideal {} 1 [lrepeat 256 $input]]
    set bits [spectrum::read_record $record bit]
    return [format %.4f [expr {[tcl::mathop::+ {*}$bits] / double([llength $bits])}]]
}

test model-ideal-mean {a quarter of full scale gives a mean of 0.25, and its negative -0.25} -body {
    list [ideal_mean 0.125] [ideal_mean -0.125]
} -result {0.2500 -0.2500}

test model-garbled-input {a garbled input line fails the run} -body {
    model::run $model_binary $work garbled {} 1 {0.1 0.1x 0.1}
} -returnCodes error -match glob -result {*the run garbled failed*}

test model-unknown-parameter {an unknown parameter fails the run} -body {
    model::run $model_binary $work unknown {gain3 0.5} 1 {0.1 0.1}
} -returnCodes error -match glob -result {*the run unknown failed*}

# AGREEMENT MEASUREMENT
test model-read-integ1 {three integ1 lines in order give three values} -body {
    model::read_integ1 "integ1 0 0.25\nmean = 0.25\ninteg1 1 -0.125\ninteg1 2 0.5\n" 3
} -result {0.25 -0.125 0.5}

test model-read-integ1-short {a log with fewer lines than cycles fails} -body {
    model::read_integ1 "integ1 0 0.25\ninteg1 1 -0.125\n" 3
} -returnCodes error -match glob -result {*2 integ1 lines, not 3*}

test model-read-integ1-order {a line out of order fails} -body {
    model::read_integ1 "integ1 0 0.25\ninteg1 2 -0.125\ninteg1 1 0.5\n" 3
} -returnCodes error -match glob -result {*garbled integ1 line*}

test model-read-integ1-garbled {a value that is no number fails} -body {
    model::read_integ1 "integ1 0 0.25\ninteg1 1 nan\ninteg1 2 0.5x\n" 3
} -returnCodes error -match glob -result {*garbled integ1 line*}

test model-rms-error {an rms of 0.2 against 0.21 is 5% off, and of 0.42 against 0.21 is 100% off} -body {
    list [format %.3f [model::rms_error_pct {0.21 -0.21 0.21 -0.21} {0.2 -0.2 0.2 -0.2}]] \
        [format %.3f [model::rms_error_pct {0.21 -0.21} {0.42 0.42}]] \
        [format %.3f [model::rms_error_pct {0.2 -0.2 0.2 -0.2} {0.21 -0.21 0.21 -0.21}]]
} -result {4.762 100.000 5.000}

test model-rms-error-lengths {unequal records fail} -body {
    model::rms_error_pct {0.2 0.2 0.2} {0.2 0.2}
} -returnCodes error -match glob -result {*3 transistor cycles against 2 model cycles*}

test model-rms-error-dead {a transistor integrator that never moved fails} -body {
    model::rms_error_pct {0 0 0} {0.2 0.2 0.2}
} -returnCodes error -match glob -result {*never moved*}

# LONGEST RUN OF EQUAL BITS
test model-longest-run {runs of 3 ones then 4 ones, or 4 zeros then 3 ones, are 4 long either way} -body {
    list [overload_model::longest_run [file join $cases model_runs_late.record]] \
        [overload_model::longest_run [file join $cases model_runs_early.record]]
} -result {4 4}

test model-longest-run-missing {a missing record fails} -body {
    overload_model::longest_run [file join $cases no_such.record]
} -returnCodes error -match glob -result {*no record file*}

# NOISE THROUGH THE LOOP
# The input-referred noise passes the loop with the signal, so 1 mV a sample at zero input reads
# 2 x 1 mV / sqrt(128) = 177 uV in band in units of the bitstream (full scale 0.5 V), far above the
# quantization noise of about 20 uV.
test model-loop-noise {1 mV a sample of input noise reads 177 uV in band at the output, within 10%} -body {
    set record [model::run $model_binary $work noisy {noise1 1e-3} 1 [lrepeat 65536 0.0]]
    set in_band [spectrum::inband_rms [spectrum::read_record $record bit] 5.12e6 20e3]
    format "%.0f" [expr {round(10 * $in_band / 177e-6)}]
} -result 10

cleanupTests
