set here [file dirname [file normalize [info script]]]
source [file join $here settle_bench.tcl]
source [file join $here swing_gain.tcl]
source [file join $here gain_bench.tcl]
source [file join $here margin.tcl]
source [file join $here spectrum.tcl]
source [file join $here noise.tcl]

namespace eval model {
    variable phase 93e-9                    ;# phase 2 from its 50% rise to phase 1's fall
}

# CAPACITORS OF THE NETLIST
# Sampling and integrating units of one integrator's subcircuit, by the nets of their plates, as
# {sampling integrating width length}, the first two as units a side. An instance with m= copies counts
# as that many units. The common-mode feedback's units and the dummies join other nets and are not counted.
proc model::capacitors {path subckt} {
    if {![file readable $path]} {
        error "model: no netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set text [string map [list "\n+" " "] $text]

    set inside 0
    set sampling {p 0 n 0}
    set integrating {p 0 n 0}
    set sizes {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $subckt]}]
            continue
        }
        if {!$inside || [string index [lindex $words 0] 0] ne "x" || [lindex $words 3] ne "sky130_fd_pr__cap_mim_m3_1"} {
            continue
        }
        set plates [lsort [lrange $words 1 2]]
        set width ""
        set length ""
        set copies 1
        foreach word [lrange $words 4 end] {
            regexp {^w=(.+)$} $word -> width
            regexp {^l=(.+)$} $word -> length
            regexp {^m=(.+)$} $word -> copies
        }
        if {![string is integer -strict $copies] || $copies < 1} {
            error "model: $subckt has a unit with m=$copies"
        }
        switch -- $plates {
            {outp sump} { dict incr integrating p $copies }
            {outn sumn} { dict incr integrating n $copies }
            {botp topp} { dict incr sampling p $copies }
            {botn topn} { dict incr sampling n $copies }
            default { continue }
        }
        dict set sizes [list $width $length] 1
    }
    if {[dict size $sizes] != 1} {
        error "model: $subckt holds [dict size $sizes] unit sizes, not one"
    }
    foreach side {p n} {
        if {[dict get $sampling $side] == 0 || [dict get $integrating $side] == 0} {
            error "model: $subckt has no sampling or no integrating unit on side $side"
        }
    }
    lassign [lindex [dict keys $sizes] 0] width length
    if {![string is double -strict $width] || ![string is double -strict $length]} {
        error "model: $subckt has units of size '$width' by '$length'"
    }
    return [list $sampling $integrating $width $length]
}

# BLOCK SIMULATIONS
# Runs a plain deck of benches/ as a body, without its title line.
proc model::deck {folder name values} {
    return [spice::finish [model::start_deck $folder $name $values]]
}

# The settling step of the first integrator as integ1_settle reads it: {tau slew kick settle}.
proc model::step {times vout start held} {
    set expected $settle::expected
    return [list \
        [settle::time_constant $times $vout $start $expected $held] \
        [settle::slew_rate $times $vout $start $expected] \
        [settle::kick $times $vout $start $expected $held] \
        [settle::measure $times $vout $start $expected $held]]
}

# Starts a plain deck of benches/ as model::deck runs it.
proc model::start_deck {folder name values} {
    return [spice::start $folder $name [spice::body $folder $name] $values]
}

# Every parameter of the model at this corner, as a dict, with the first OTA's curve under curve1. With
# noisy 0 the noise sources stay at zero and their benches are not run.
proc model::parameters {folder code {noisy 1}} {
    variable phase

    # BLOCK SIMULATIONS
    # They depend only on the code, so they run side by side, and each is read when it ends. If one
    # fails, the others are ended.
    set runs [dict create]
    if {[catch {
        dict set runs gain [gain::start $folder $code]
        dict set runs step [settle::start_step $folder $code]
        dict set runs ota2 [model::start_deck $folder ota2_loop [trim::bits $code]]
        dict set runs cmp [model::start_deck $folder cmp {}]
        if {$noisy} {
            dict set runs noise1 [noise::start_measure $folder $code ota1_noise]
            dict set runs noise2 [noise::start_measure $folder $code ota2_noise]
        }
        set levels [swing::read_levels [spice::finish [dict get $runs gain]]]
        dict unset runs gain
        lassign [settle::finish_step $folder [dict get $runs step]] times vout start held
        dict unset runs step
        set ota2 [spice::finish [dict get $runs ota2]]
        dict unset runs ota2
        set comparator [spice::finish [dict get $runs cmp]]
        dict unset runs cmp
        if {$noisy} {
            set noise1 [noise::finish_measure [dict get $runs noise1]]
            dict unset runs noise1
            set noise2 [noise::finish_measure [dict get $runs noise2]]
            dict unset runs noise2
        }
    } message options]} {
        dict for {name run} $runs {
            spice::abandon $run
        }
        return -options $options $message
    }

    # OTA1 GAIN OVER THE SWING
    set curve {}
    foreach level [lsort -real -index 0 $levels] {
        lassign $level out x
        if {[llength $curve] == 0 || $out > [lindex $curve end 0]} {
            lappend curve [list $out $x]
        }
    }
    dict set parameters curve1 $curve

    # FIRST INTEGRATOR STEP
    lassign [model::step $times $vout $start $held] tau slew kick settle
    dict set parameters tau1 $tau
    dict set parameters slew1 $slew
    dict set parameters kick1 $kick
    dict set parameters settle_ns [expr {$settle * 1e9}]

    # OTA2 IN ITS INTEGRATING PHASE
    # OTA2 has OTA1's tail current per unit of load capacitance, so its slew rate and kick are taken as
    # OTA1's. Its time constant is that of its own loop's crossover.
    lassign [waveform::read [file join $folder dloop.txt] {frequency loop_re loop_im}] frequencies real imaginary
    lassign [margin::measure $frequencies $real $imaginary] -> unity
    dict set parameters gain_db2 [spice::value $ota2 gain_min_db]
    dict set parameters tau2 [expr {1.0 / (2 * acos(-1) * $unity)}]
    dict set parameters slew2 $slew
    dict set parameters kick2 $kick

    # COMPARATOR
    set offset [expr {[spice::value $comparator offset_mv] * 1e-3}]
    set hysteresis [expr {[spice::value $comparator hysteresis_mv] * 1e-3}]
    dict set parameters trip_up [expr {$offset + $hysteresis / 2}]
    dict set parameters trip_down [expr {$offset - $hysteresis / 2}]

    # CAPACITORS
    lassign [model::capacitance $folder] cs1 ci1 cs2 ci2
    dict set parameters cs1 $cs1
    dict set parameters cs2 $cs2
    dict set parameters gain1 [expr {$cs1 / $ci1}]
    dict set parameters gain2 [expr {$cs2 / $ci2}]
    if {$noisy} {
        set parameters [model::noise $parameters $noise1 $noise2]
    }

    dict set parameters vref [expr {$::env(SIGNOFF_VREFP) - $::env(SIGNOFF_VREFN)}]
    dict set parameters phase $phase
    return $parameters
}

# Cs and Ci of both integrators in F, each the average of its two sides, from the netlist's units.
proc model::capacitance {folder} {
    set sizes {}
    foreach name {integ1 integ2} {
        lassign [model::capacitors $::env(SIGNOFF_NETLIST) $name] sampling integrating width length
        set text [spice::run $folder mim_$name [file join $spice::root benches mim_unit.sp] [list width $width length $length]]
        set unit [spice::value $text unit_f]
        lappend sizes [expr {$unit * ([dict get $sampling p] + [dict get $sampling n]) / 2.0}]
        lappend sizes [expr {$unit * ([dict get $integrating p] + [dict get $integrating n]) / 2.0}]
    }
    return $sizes
}

# NOISE
# Every part of each integrator's noise as held a sample, referred to its input, from the .noise estimates
# of its integrating-phase network ({inband sampled} as noise::measure gives them).
proc model::noise {parameters noise1 noise2} {
    set kelvin [expr {$::env(SIGNOFF_TEMP) + 273.15}]
    foreach {integrator measured cs} [list 1 $noise1 cs1 2 $noise2 cs2] {
        lassign $measured inband sampled
        set budget [noise::budget $inband $sampled [dict get $parameters $cs] $kelvin]
        dict set parameters budget$integrator $budget
        dict set parameters noise$integrator [dict get $budget sample]
    }
    return $parameters
}

# MODEL RUNS
proc model::write_parameters {path parameters seed} {
    set channel [open $path w]
    puts $channel "# model parameters, written by scripts/model.tcl"
    dict for {name value} $parameters {
        switch -- $name {
            curve1 {
                foreach point $value {
                    puts $channel "curve1 [lindex $point 0] [lindex $point 1]"
                }
            }
            settle_ns - budget1 - budget2 - cs1 - cs2 { }
            default { puts $channel "$name $value" }
        }
    }
    puts $channel "seed $seed"
    close $channel
}

proc model::build {folder {top model_top} {extra {}}} {
    set sources [concat [lsort [glob [file join $spice::root model *.sv]]] $extra]
    set objects [file join $folder ${top}_obj]
    set status [catch {exec verilator --binary --timing -O2 -Wno-fatal --top-module $top \
        --Mdir $objects -j 1 {*}$sources >& [file join $folder $top.verilator.log]}]
    set binary [file join $objects V$top]
    if {$status || ![file executable $binary]} {
        error "model: Verilator failed; see [file join $folder $top.verilator.log]"
    }
    return $binary
}

# Runs the model on a list of inputs, one a cycle, and returns the record's path.
proc model::run {binary folder name parameters seed inputs} {
    set parameter_file [file join $folder $name.parameters]
    model::write_parameters $parameter_file $parameters $seed
    set input_file [file join $folder $name.input]
    set channel [open $input_file w]
    puts $channel [join $inputs "\n"]
    close $channel
    set record [file join $folder $name.record]
    if {[catch {exec $binary +model=$parameter_file +input=$input_file +record=$record >& [file join $folder $name.log]}]} {
        error "model: the run $name failed; see [file join $folder $name.log]"
    }
    return $record
}

# A coherent sine of the given amplitude in a bin, one value a cycle.
proc model::sine {samples bin amplitude} {
    set inputs {}
    set omega [expr {2 * acos(-1) * $bin / $samples}]
    for {set index 0} {$index < $samples} {incr index} {
        lappend inputs [format %.9e [expr {$amplitude * sin($omega * $index)}]]
    }
    return $inputs
}

# AGREEMENT WITH THE TRANSISTORS
# The first integrator's output that the convert deck prints as "integ1 N volts", one line a cycle.
proc model::read_integ1 {text count} {
    set values {}
    foreach {-> index value} [regexp -all -inline -line {^integ1\s+(\S+)\s+(\S+)\s*$} $text] {
        if {![string is integer -strict $index] || $index != [llength $values] || ![string is double -strict $value]} {
            error "model: garbled integ1 line $index $value"
        }
        lappend values $value
    }
    if {[llength $values] != $count} {
        error "model: the log holds [llength $values] integ1 lines, not $count"
    }
    return $values
}

proc model::rms {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

# The model's rms against the transistors', in percent of the transistors'.
proc model::rms_error_pct {transistors model} {
    if {[llength $transistors] != [llength $model] || [llength $model] == 0} {
        error "model: [llength $transistors] transistor cycles against [llength $model] model cycles"
    }
    set reference [model::rms $transistors]
    if {$reference == 0.0} {
        error "model: the transistors' integrator never moved"
    }
    return [expr {100.0 * abs([model::rms $model] - $reference) / $reference}]
}
