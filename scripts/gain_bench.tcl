set here [file dirname [file normalize [info script]]]
source [file join $here trim_bench.tcl]
source [file join $here swing_gain.tcl]

namespace eval gain {}

# Runs the gain walk of benches/ota1_gain.sp at a trim code and returns its log.
proc gain::run {folder code} {
    return [spice::finish [gain::start $folder $code]]
}

# Starts that walk, as spice::start does.
proc gain::start {folder code} {
    return [spice::start $folder ota1_gain [spice::body $folder ota1_gain] [trim::bits $code]]
}

# The levels of the walk at a trim code, as swing::read_levels gives them.
proc gain::levels {folder code} {
    return [swing::read_levels [gain::run $folder $code]]
}

# Trims, walks the output at the code picked, and returns {code text lowest at middle}.
proc gain::bench {folder} {
    lassign [trim::search $folder] code sweep
    set text [gain::run $folder $code]
    lassign [swing::lowest_gain [swing::read_levels $text]] lowest at middle
    return [list $code $text $lowest $at $middle]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {swing::report {*}[gain::bench $env(SIGNOFF_DIR)]} message]} {
        puts stderr $message
        exit 1
    }
}
