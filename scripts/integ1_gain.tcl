set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]
source [file join $here swing_gain.tcl]
source [file join $here bias_table.tcl]

namespace eval bias_table {
    variable table [file join $spice::root benches integ1_bias.txt]
}

# Runs integ1's gain walk on bench sources at a corner's typed values, and returns {code text lowest at middle}.
proc bias_table::gain {folder corner} {
    variable table
    set values [bias_table::corner [bias_table::read $table] $corner]
    set text [spice::run $folder integ1_gain [file join $spice::root benches integ1_gain.sp] $values]
    lassign [swing::lowest_gain [swing::read_levels $text]] lowest at middle
    return [list [dict get $values code] $text $lowest $at $middle]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {swing::report {*}[bias_table::gain $env(SIGNOFF_DIR) $env(SIGNOFF_CORNER)]} message]} {
        puts stderr $message
        exit 1
    }
}
