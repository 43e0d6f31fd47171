package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]
source [file join $root scripts overload_model.tcl]
source [file join $root scripts convert_bench.tcl]
set cases [file join $root tests cases]
set work [makeDirectory model_work]

# CAPACITORS FROM THE NETLIST
test model-capacitors {four sampling and eight integrating units a side of 11 by 11 um} -body {
    model::capacitors [file join $cases model_caps.spice] integ1
} -result {{p 4 n 4} {p 8 n 8} 11 11}

test model-capacitors-copies {units merged into m= copies count as that many} -body {
    model::capacitors [file join $cases model_caps.spice] integ4
} -result {{p 4 n 4} {p 8 n 8} 11 11}

test model-capacitors-garbled-copies {a count of copies that is no whole number fails} -body {
    model::capacitors [file join $cases model_caps.spice] integ5
} -returnCodes error -match glob -result {*m=four*}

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

# CONVERT BENCH
proc convert_log {args} {
    set channel [open [file join $::cases convert_run.log]]
    set text [read $channel]
    close $channel
    return [string map $args $text]
}

test convert-read-run {the log of a settled run gives its flags, mean and four integ1 values} -body {
    set run [convert::read_run [convert_log] 4]
    list [dict get $run bias_ok] [dict get $run release_ok] [dict get $run mean] [dict get $run integ1]
} -result {1.0000000000e+00 1.0000000000e+00 5.0000000000e-01 {3.121010e-01 1.246540e-01 -6.264030e-02 2.495990e-01}}

test convert-read-run-bias {a tail current that had not settled fails} -body {
    convert::read_run [convert_log "bias_ok = 1.0000000000e+00" "bias_ok = 0.0000000000e+00"] 4
} -returnCodes error -result {bias_ok = 0.0000000000e+00}

test convert-read-run-release {a release at the wrong edge fails} -body {
    convert::read_run [convert_log "release_ok = 1.0000000000e+00" "release_ok = 0.0000000000e+00"] 4
} -returnCodes error -result {release_ok = 0.0000000000e+00}

test convert-read-run-no-mean {a log without the mean fails} -body {
    convert::read_run [convert_log "mean = " "average = "] 4
} -returnCodes error -match glob -result {*prints no mean*}

test convert-read-run-short {a log with three integ1 lines for four cycles fails} -body {
    convert::read_run [convert_log "integ1 3 2.495990e-01" ""] 4
} -returnCodes error -match glob -result {*3 integ1 lines, not 4*}

test convert-read-model {the record gives bits of +1 and -1 and the first integrator} -body {
    convert::read_model [file join $cases convert_model.record] 4
} -result {{1 -1 1 1} {3.000000000e-01 1.300000000e-01 -7.000000000e-02 2.500000000e-01}}

test convert-read-model-short {a record of four cycles where five are due fails} -body {
    convert::read_model [file join $cases convert_model.record] 5
} -returnCodes error -match glob -result {*4 cycles, not 5*}

test convert-read-model-garbled {a garbled value in the record fails} -body {
    convert::read_model [file join $cases convert_garbled.record] 4
} -returnCodes error -match glob -result {*not a number*}

test convert-read-model-missing {a missing record fails} -body {
    convert::read_model [file join $cases no_such.record] 4
} -returnCodes error -match glob -result {*no record file*}

test convert-bit-mean {three ones and a minus one give 0.5, and the reverse -0.5} -body {
    list [convert::bit_mean {1 1 1 -1}] [convert::bit_mean {-1 -1 -1 1}]
} -result {0.5 -0.5}

test convert-bit-mean-empty {no bits fail} -body {
    convert::bit_mean {}
} -returnCodes error -match glob -result {*no bits*}

# Differences of 10 and 30 mV, twice each, are 22.36 mV rms in either order. A model that is the
# transistors' negative has the same rms, so its rms error is 0%, but differs by twice that rms.
test convert-difference-rms {differences of 10 and 30 mV read 22.36 mV rms either way} -body {
    set transistors {0.2 -0.2 0.2 -0.2}
    set model {0.21 -0.19 0.23 -0.17}
    list [format %.5f [convert::difference_rms $transistors $model]] \
        [format %.5f [convert::difference_rms $model $transistors]]
} -result {0.02236 0.02236}

test convert-difference-rms-negated {a negated model has no rms error but a difference of 400 mV} -body {
    set transistors {0.2 -0.2 0.2 -0.2}
    set model {-0.2 0.2 -0.2 0.2}
    list [format %.3f [model::rms_error_pct $transistors $model]] \
        [format %.3f [convert::difference_rms $transistors $model]]
} -result {0.000 0.400}

test convert-difference-rms-lengths {unequal records fail} -body {
    convert::difference_rms {0.2 0.2 0.2} {0.2 0.2}
} -returnCodes error -match glob -result {*3 transistor cycles against 2 model cycles*}

test convert-difference-rms-empty {empty records fail} -body {
    convert::difference_rms {} {}
} -returnCodes error -match glob -result {*0 transistor cycles against 0 model cycles*}

test convert-difference-rms-garbled {a value that is no number fails} -body {
    convert::difference_rms {0.2 0.2x} {0.2 0.2}
} -returnCodes error -match glob -result {*no pair of numbers*}

test convert-step {a failed step names itself and keeps the cause} -body {
    convert::step "the model run" {error "model: the run agreement failed"}
} -returnCodes error -result {convert: the model run failed: model: the run agreement failed}

test convert-bench-outside-signoff {the bench run without signoff's netlists fails at its first step} -setup {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
} -body {
    convert::bench $work
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {convert: the trim search failed: spice: SIGNOFF_HEADER names no readable file*}

test convert-step-result {a step that works returns its result} -body {
    convert::step "the trim search" {expr {6 * 7}}
} -result 42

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
