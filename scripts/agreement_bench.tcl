set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]

namespace eval agreement {
    variable cycles 256
    variable code 8                         ;# the convert deck's trim pins
    variable dc_input 0.25                  ;# of full scale, as in the convert deck
    variable seed 1
}

# The whole modulator on transistors and the model from the same released state, with the same DC input.
proc agreement::bench {folder} {
    variable cycles
    variable code
    variable dc_input
    variable seed

    set text [model::deck $folder convert {}]
    foreach name {bias_ok release_ok} {
        if {[spice::value $text $name] != 1} {
            error "agreement: the transistor run prints $name = 0"
        }
    }
    set transistors [model::read_integ1 $text $cycles]

    set parameters [model::parameters $folder $code]
    set binary [model::build $folder]
    set input [expr {$dc_input * [dict get $parameters vref]}]
    set record [model::run $binary $folder agreement $parameters $seed [lrepeat $cycles $input]]
    set model [spectrum::read_record $record v1]
    set bits [spectrum::read_record $record bit]
    return [list $transistors $model [spice::value $text mean] [expr {[tcl::mathop::+ {*}$bits] / double($cycles)}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {agreement::bench $env(SIGNOFF_DIR)} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result transistors model transistor_mean model_mean
    puts [format "transistor_rms_v = %.5f" [model::rms $transistors]]
    puts [format "model_rms_v = %.5f" [model::rms $model]]
    puts [format "transistor_mean = %.4f" $transistor_mean]
    puts [format "model_mean = %.4f" $model_mean]
    puts [format "rms_error_pct = %.3f" [model::rms_error_pct $transistors $model]]
    puts [format "cpu_s = %.2f" $spice::cpu_seconds]
}
