set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]
source [file join $here overload.tcl]

namespace eval overload_model {
    variable code 8                         ;# the trim pins of the transistor overload runs
    variable high 0.9                       ;# of full scale
    variable low 0.5
    variable overload_cycles 64
    variable cycles 320
    variable seed 1
}

# Writes a model record in the form of the transistor overload runs, with inputs in full scale.
proc overload_model::write_record {path record inputs} {
    set channel [open $path w]
    puts $channel "record [llength $inputs]"
    foreach input $inputs bit [spectrum::read_record $record bit] v1 [spectrum::read_record $record v1] \
        v2 [spectrum::read_record $record v2] {
        puts $channel "cycle [expr {[incr index] - 1}] $input $v1 $v2 [expr {$bit > 0}]"
    }
    close $channel
}

# The longest run of equal bits in a record.
proc overload_model::longest_run {record} {
    set longest 0
    set length 0
    set previous ""
    foreach bit [spectrum::read_record $record bit] {
        set length [expr {$bit == $previous ? $length + 1 : 1}]
        set longest [expr {max($longest, $length)}]
        set previous $bit
    }
    return $longest
}

proc overload_model::bench {folder} {
    variable code
    variable high
    variable low
    variable overload_cycles
    variable cycles
    variable seed

    set parameters [model::parameters $folder $code]
    set binary [model::build $folder]
    set vref [dict get $parameters vref]

    # STEP FROM OVERLOAD
    set inputs [concat [lrepeat $overload_cycles $high] [lrepeat [expr {$cycles - $overload_cycles}] $low]]
    set volts {}
    foreach input $inputs {
        lappend volts [expr {$input * $vref}]
    }
    set record [model::run $binary $folder step $parameters $seed $volts]
    overload_model::write_record [file join $folder step.txt] $record $inputs
    set figures [overload::measure [overload::read_record [file join $folder step.txt]]]

    # LONGEST RUNS OF EQUAL BITS
    foreach level {0.8 0.9 0.95 1.0} {
        set record [model::run $binary $folder run_$level $parameters $seed [lrepeat 2048 [expr {$level * $vref}]]]
        lappend figures longest_run_[string map {. p} $level] [overload_model::longest_run $record]
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {overload_model::bench $env(SIGNOFF_DIR)} result]} {
        puts stderr $result
        exit 1
    }
    foreach {name value} $result {
        puts [format "%s = %s" $name [expr {[string is integer -strict $value] ? $value : [format %.4f $value]}]]
    }
    puts [format "cpu_s = %.2f" $spice::cpu_seconds]
}
