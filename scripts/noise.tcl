set here [file dirname [file normalize [info script]]]
source [file join $here trim_bench.tcl]

namespace eval noise {
    variable boltzmann 1.380649e-23
    variable osr 128
    # OTA1's devices by group, as instance paths in the bench
    variable groups {
        pair  {xota.xm16 xota.xm17}
        tail  {xota.xm1 xota.xm2 xota.xm3 xota.xm4 xota.xm5}
        psrc  {xota.xm6 xota.xm7 xota.xm8 xota.xm9 xota.xm10 xota.xm11}
        pcasc {xota.xm12 xota.xm13}
        ncasc {xota.xm14 xota.xm15}
        sinks {xota.xm18 xota.xm19 xota.xm20 xota.xm21}
    }
}

# ANALYSES
# Each analysis is {section output source start stop}: a .noise of the output from start to stop in Hz,
# whose integrated noise by device is printed between "section_begin" and "section_end".
proc noise::run {folder name body_file values analyses} {
    return [spice::finish [noise::start $folder $name $body_file $values $analyses]]
}

# Starts those analyses, as spice::start does.
proc noise::start {folder name body_file values analyses} {
    set channel [open $body_file]
    set body [read $channel]
    close $channel
    set lines [list $body ".control" "* Sparse solver, because KLU breaks .noise" "option sparse"]
    set plot 2
    foreach analysis $analyses {
        lassign $analysis section output source start stop
        lappend lines "noise $output $source dec 20 $start $stop 1" "setplot noise$plot" \
            "echo \"${section}_begin\"" "print all" "echo \"${section}_end\""
        incr plot 2
    }
    lappend lines "shell tclsh \$ROOT/scripts/cpu_time.tcl" ".endc" ".end"
    set deck [file join $folder $name.body]
    set channel [open $deck w]
    puts $channel [join $lines "\n"]
    close $channel
    return [spice::start $folder $name $deck $values]
}

# The "name = value" lines of one section of a log, as a dict.
proc noise::section {text section} {
    set lines [split $text "\n"]
    set first [lsearch -exact $lines ${section}_begin]
    set last [lsearch -exact $lines ${section}_end]
    if {$first < 0 || $last < $first} {
        error "noise: the log has no complete $section section"
    }
    set entries [dict create]
    foreach line [lrange $lines [expr {$first + 1}] [expr {$last - 1}]] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "noise: garbled line in the $section section: $line"
        }
        dict set entries $name $value
    }
    return $entries
}

# The integrated noise of one MOS instance, and its flicker part, from a section whose vectors start
# with prefix (onoise_total or inoise_total).
proc noise::device {entries prefix path} {
    set pattern "^[string map {. \\.} $prefix.m.$path].m\[a-z0-9_]+\$"
    set found [lsearch -all -inline -regexp [dict keys $entries] $pattern]
    if {[llength $found] != 1} {
        error "noise: [llength $found] entries for $path in $prefix, not one"
    }
    set name [lindex $found 0]
    if {![dict exists $entries $name.1overf]} {
        error "noise: no flicker entry for $path in $prefix"
    }
    return [list [dict get $entries $name] [dict get $entries $name.1overf]]
}

# Splits a section into OTA1's groups, its flicker, the named switches and the rest, all in V rms.
# The rest is what the total leaves, so it cannot come out negative.
proc noise::parts {entries prefix switches} {
    variable groups
    if {![dict exists $entries $prefix]} {
        error "noise: no $prefix in the section"
    }
    set total [dict get $entries $prefix]
    set result [dict create total $total]
    set ota 0.0
    set flicker 0.0
    dict for {group paths} $groups {
        set power 0.0
        foreach path $paths {
            lassign [noise::device $entries $prefix $path] all part
            set power [expr {$power + $all ** 2}]
            set flicker [expr {$flicker + $part ** 2}]
        }
        dict set result $group [expr {sqrt($power)}]
        set ota [expr {$ota + $power}]
    }
    set switching 0.0
    foreach switch $switches {
        set pattern "^[string map {. \\.} $prefix.m.$switch].x\[^.]+\\.m\[a-z0-9_]+\$"
        set found [lsearch -all -inline -regexp [dict keys $entries] $pattern]
        if {[llength $found] == 0} {
            error "noise: no device of switch $switch in $prefix"
        }
        foreach name $found {
            set switching [expr {$switching + [dict get $entries $name] ** 2}]
        }
    }
    set rest [expr {$total ** 2 - $ota - $switching}]
    if {$rest < -1e-6 * $total ** 2} {
        error "noise: the groups add to more than the total $total"
    }
    dict set result ota [expr {sqrt($ota)}]
    dict set result ota_flicker [expr {sqrt($flicker)}]
    dict set result ota_thermal [expr {sqrt($ota - $flicker)}]
    dict set result switches [expr {sqrt($switching)}]
    dict set result rest [expr {sqrt(max($rest, 0.0))}]
    return $result
}

# AN INTEGRATOR AT A TRIM CODE
# Runs the integrating-phase network of a deck (ota1_noise or ota2_noise) and returns {inband sampled},
# each split as noise::parts does: in band the input-referred noise from 20 Hz to 20 kHz, and sampled the
# differential voltage across Cs from 20 Hz to 10 GHz.
proc noise::measure {folder code {deck ota1_noise}} {
    return [noise::finish_measure [noise::start_measure $folder $code $deck]]
}

# The same in two halves, so that other runs can proceed beside it.
proc noise::start_measure {folder code deck} {
    set body [spice::body $folder $deck network]
    set analyses {
        {inband v(outp,outn) vtp 20 20k}
        {sampled v(across) vtp 20 10g}
    }
    return [noise::start $folder $deck $body [trim::bits $code] $analyses]
}

proc noise::finish_measure {run} {
    set text [spice::finish $run]
    set inband [noise::parts [noise::section $text inband] inoise_total {}]
    set sampled [noise::parts [noise::section $text sampled] onoise_total {xtip xtin xrefp xrefn xoffp xoffn xinp xinn}]
    return [list $inband $sampled]
}

# The rms a sample of a white noise whose in-band rms is given, since a sample's noise aliases evenly
# over the band.
proc noise::sample_rms {in_band} {
    variable osr
    return [expr {$in_band * sqrt($osr)}]
}

# INPUT-REFERRED NOISE A SAMPLE
# Phase 1 holds 2kT/Cs across the pair of sampling capacitors. Phase 2 holds the variance across them
# without the OTA's flicker, which is counted instead from its in-band density, raised to a sample by the
# square root of the oversampling ratio. Each part is given a sample and in band, in V rms.
proc noise::budget {inband sampled cs kelvin} {
    variable boltzmann
    variable osr
    if {$cs <= 0 || $kelvin <= 0} {
        error "noise: no budget for Cs of $cs F at $kelvin K"
    }
    set phase1 [expr {sqrt(2 * $boltzmann * $kelvin / $cs)}]
    set total [dict get $sampled total]
    set phase2 [expr {sqrt($total ** 2 - [dict get $sampled ota_flicker] ** 2)}]
    set flicker [noise::sample_rms [dict get $inband ota_flicker]]
    set sample [expr {sqrt($phase1 ** 2 + $phase2 ** 2 + $flicker ** 2)}]
    set budget [dict create phase1 $phase1 phase2 $phase2 flicker $flicker sample $sample]
    foreach part {phase1 phase2 flicker sample} {
        dict set budget ${part}_inband [expr {[dict get $budget $part] / sqrt($osr)}]
    }
    foreach part {ota_thermal switches rest} {
        dict set budget ${part}_inband [expr {[dict get $sampled $part] / sqrt($osr)}]
    }
    return $budget
}

# The in-band share, referred to the modulator's input, of a white noise a sample at the second integrator's
# input. The first integrator's gain g1 refers it back, and its first-order shaping (1 - 1/z) leaves
# pi^2 / (3 OSR^3) of its power in band.
proc noise::integ2_inband {sample gain1} {
    variable osr
    if {$gain1 <= 0} {
        error "noise: a first-integrator gain of $gain1"
    }
    return [expr {$sample * acos(-1) / sqrt(3 * $osr ** 3) / $gain1}]
}
