source [file join [file dirname [file normalize [info script]]] trim.tcl]

namespace eval trim {}

# A part is trimmed once, at tt. From the sweeps of a run folder of the trim bench (spec/trim/CORNER/sweep.txt
# for every corner named), returns {code rows worst_corner worst_pct}, where code is the one picked at tt and
# each row is {corner own_code own_pct tail_ua error_pct} at that corner, with the tt code.
proc trim::drift {folder corners target} {
    if {"tt" ni $corners} {
        error "trim: the drift needs the tt corner, where the part is trimmed"
    }
    foreach corner $corners {
        set sweeps($corner) [trim::read_sweep [file join $folder spec trim $corner sweep.txt]]
    }
    set code [trim::pick $sweeps(tt) $target]

    set rows {}
    set worst_corner ""
    set worst_pct ""
    foreach corner $corners {
        set own [trim::pick $sweeps($corner) $target]
        set error [trim::error_pct $sweeps($corner) $code $target]
        lappend rows [list $corner $own [trim::error_pct $sweeps($corner) $own $target] \
            [dict get $sweeps($corner) $code] $error]
        if {$worst_pct eq "" || $error > $worst_pct} {
            set worst_corner $corner
            set worst_pct $error
        }
    }
    return [list $code $rows $worst_corner $worst_pct]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv folder corners target
    if {[catch {trim::drift $folder [split $corners ,] $target} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result code rows worst_corner worst_pct
    puts "trimmed at tt to code $code"
    puts [format "%-8s %9s %9s %10s %10s" corner own_code own_pct tail_ua error_pct]
    foreach row $rows {
        puts [format "%-8s %9d %9.2f %10.3f %10.2f" {*}$row]
    }
    puts [format "worst = %.2f %% at %s" $worst_pct $worst_corner]
}
