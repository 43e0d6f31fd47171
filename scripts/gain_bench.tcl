set here [file dirname [file normalize [info script]]]
source [file join $here trim_bench.tcl]
source [file join $here swing_gain.tcl]

namespace eval gain {}

# Runs the gain walk of benches/ota1_gain.sp at a trim code and returns its log. The deck's title line
# is left out, because spice::run writes its own.
proc gain::run {folder code} {
    set channel [open [file join $spice::root benches ota1_gain.sp]]
    set lines [split [read $channel] "\n"]
    close $channel
    set body [file join $folder ota1_gain.body]
    set channel [open $body w]
    puts $channel [join [lrange $lines 1 end] "\n"]
    close $channel
    return [spice::run $folder ota1_gain $body [trim::bits $code]]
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
    if {[catch {
        lassign [gain::bench $env(SIGNOFF_DIR)] code text lowest at middle
        set others {}
        foreach name {span out_cm tail_ua} {
            lappend others $name [spice::value $text $name]
        }
    } message]} {
        puts stderr $message
        exit 1
    }

    puts "code = $code"
    puts [format "gain_at_v = %.3f" $at]
    puts [format "gain_mid_db = %.3f" [expr {20 * log10($middle)}]]
    puts [format "gain_db = %.3f" [expr {20 * log10($lowest)}]]
    dict for {name value} $others {
        puts "$name = $value"
    }
    puts [format "cpu_s = %.2f" $spice::cpu_seconds]
}
