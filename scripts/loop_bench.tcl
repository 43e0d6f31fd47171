set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]
source [file join $here loop_margin.tcl]

# An OTA's loop bench (ota1_loop or ota2_loop) at the code that this corner's trim picks, as
# {code log margins}.
proc loop_bench {folder deck} {
    lassign [trim::search $folder] code sweep
    set text [model::deck $folder $deck [trim::bits $code]]
    return [list $code $text [loop_margin $folder $deck.log]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set deck [lindex $argv 0]
    if {[catch {loop_bench $env(SIGNOFF_DIR) $deck} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result code text margins
    puts "code = $code"
    foreach name {gain_ac_db gain_tran_db gain_min_db swing_lo_v swing_hi_v ocm_v itail_ua} {
        if {[regexp -line -- "^$name = (\\S+)\$" $text -> value]} {
            puts "$name = $value"
        }
    }
    loop_margin_report $margins
    puts [format "cpu_s = %.2f" $spice::cpu_seconds]
}
