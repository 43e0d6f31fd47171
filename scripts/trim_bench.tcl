set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]
source [file join $here trim.tcl]

namespace eval trim {
    variable target_ua 60.0                ;# first-OTA tail current
}

# Sweeps the code on a bench, writes the sweep, and returns {code sweep}. The block benches sweep the
# bias bench (trim_sweep); the production trim sweeps the whole top on its VDDT pin (trim_top).
proc trim::search {folder {bench trim_sweep}} {
    variable target_ua
    set text [spice::run $folder $bench [file join $spice::root benches $bench.sp] {}]
    set sweep_file [file join $folder sweep.txt]
    set channel [open $sweep_file w]
    puts $channel "# code tail_ua"
    foreach {-> code current} [regexp -all -inline -line {^sweep\s+(\S+)\s+(\S+)\s*$} $text] {
        puts $channel "[expr {int(round($code))}] $current"
    }
    close $channel
    set sweep [trim::read_sweep $sweep_file]
    return [list [trim::pick $sweep $target_ua] $sweep]
}

# The code as the parameters bit0 to bit3 of a deck body.
proc trim::bits {code} {
    set bits {}
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set bits bit$bit [expr {($code >> $bit) & 1}]
    }
    return $bits
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
    set bench [expr {[llength $argv] ? [lindex $argv 0] : "trim_sweep"}]
    if {[catch {trim::search $folder $bench} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result code sweep
    if {[catch {trim::steps $sweep} steps]} {
        puts stderr $steps
        exit 1
    }
    dict for {each current} $sweep {
        puts [format "code %2d  tail %.3f uA" $each $current]
    }
    puts "code = $code"
    puts [format "tail_ua = %.4f" [dict get $sweep $code]]
    puts [format "error_pct = %.4f" [trim::error_pct $sweep $code $trim::target_ua]]
    puts [format "cpu_s = %.2f" $spice::cpu_seconds]
    puts [format "step_min_lsb = %.4f" [lindex $steps 0]]
    puts [format "step_max_lsb = %.4f" [lindex $steps 1]]
}
