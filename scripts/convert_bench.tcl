set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]

namespace eval convert {
    variable cycles 256
    variable dc_input 0.25                  ;# of full scale
    variable seed 1                         ;# unused while the model's noise is off
}

# A step of the bench. Its failure names the step, because every row that reads this bench fails with it.
proc convert::step {name script} {
    if {[catch {uplevel 1 $script} result]} {
        error "convert: $name failed: $result"
    }
    return $result
}

# The cycle-by-cycle rms of the model's first integrator against the transistors'.
proc convert::difference_rms {transistors model} {
    if {[llength $transistors] != [llength $model] || [llength $model] == 0} {
        error "convert: [llength $transistors] transistor cycles against [llength $model] model cycles"
    }
    set sum 0.0
    foreach a $transistors b $model {
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            error "convert: '$a' against '$b' is no pair of numbers"
        }
        set sum [expr {$sum + ($b - $a) ** 2}]
    }
    return [expr {sqrt($sum / [llength $model])}]
}

# The mean of a list of +1 and -1 bits.
proc convert::bit_mean {bits} {
    if {[llength $bits] == 0} {
        error "convert: no bits"
    }
    return [expr {[tcl::mathop::+ {*}$bits] / double([llength $bits])}]
}

# The transistor run's figures from its log, as a dict. The run must have released on time and with the
# tail current settled.
proc convert::read_run {text count} {
    foreach name {bias_ok release_ok} {
        set value [spice::value $text $name]
        if {$value != 1} {
            error "$name = $value"
        }
        dict set figures $name $value
    }
    foreach name {mean tail_release_ua tail_final_ua dout_delay_ns} {
        dict set figures $name [spice::value $text $name]
    }
    dict set figures integ1 [model::read_integ1 $text $count]
    return $figures
}

# The model's bits and first integrator from its record, each exactly count cycles long.
proc convert::read_model {record count} {
    set bits [spectrum::read_record $record bit]
    set values [spectrum::read_record $record v1]
    if {[llength $bits] != $count} {
        error "the record holds [llength $bits] cycles, not $count"
    }
    return [list $bits $values]
}

# The whole modulator on transistors at the trimmed code, then the model with its noise off from the same
# released state and with the same DC input.
proc convert::bench {folder} {
    variable cycles
    variable dc_input
    variable seed

    lassign [convert::step "the trim search" {trim::search $folder}] code

    # The transistor run proceeds beside the model's block benches, which need only the code.
    set transistor_run [convert::step "the transistor run" {
        model::start_deck $folder convert [dict merge [trim::bits $code] [list dc_input $dc_input]]
    }]
    if {[catch {convert::step "the model's block benches" {model::parameters $folder $code 0}} parameters options]} {
        spice::abandon $transistor_run
        return -options $options $parameters
    }
    set run [convert::step "the transistor run" {
        convert::read_run [spice::finish $transistor_run] $cycles
    }]
    set binary [convert::step "the model's Verilator build" {model::build $folder}]
    set input [expr {$dc_input * [dict get $parameters vref]}]
    set record [convert::step "the model run" {
        model::run $binary $folder agreement $parameters $seed [lrepeat $cycles $input]
    }]
    lassign [convert::step "reading the model's record" {convert::read_model $record $cycles}] bits model

    set transistors [dict get $run integ1]
    dict set run code $code
    dict set run model_mean [convert::bit_mean $bits]
    dict set run transistor_rms_v [model::rms $transistors]
    dict set run model_rms_v [model::rms $model]
    dict set run rms_error_pct [convert::step "the agreement" {model::rms_error_pct $transistors $model}]
    dict set run diff_rms_v [convert::step "the agreement" {convert::difference_rms $transistors $model}]
    return $run
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {convert::bench $env(SIGNOFF_DIR)} run]} {
        puts stderr $run
        exit 1
    }
    puts "code = [dict get $run code]"
    puts [format "tail_release_ua = %.3f" [dict get $run tail_release_ua]]
    puts [format "tail_final_ua = %.3f" [dict get $run tail_final_ua]]
    puts [format "bias_ok = %d" [expr {round([dict get $run bias_ok])}]]
    puts [format "release_ok = %d" [expr {round([dict get $run release_ok])}]]
    puts [format "dout_delay_ns = %.3f" [dict get $run dout_delay_ns]]
    puts [format "mean = %.4f" [dict get $run mean]]
    puts [format "model_mean = %.4f" [dict get $run model_mean]]
    puts [format "transistor_rms_mv = %.2f" [expr {[dict get $run transistor_rms_v] * 1e3}]]
    puts [format "model_rms_mv = %.2f" [expr {[dict get $run model_rms_v] * 1e3}]]
    puts [format "diff_rms_mv = %.2f" [expr {[dict get $run diff_rms_v] * 1e3}]]
    puts [format "rms_error_pct = %.3f" [dict get $run rms_error_pct]]
    puts [format "cpu_s = %.2f" $spice::cpu_seconds]
}
