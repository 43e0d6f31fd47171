set here [file dirname [file normalize [info script]]]
source [file join $here margin.tcl]
source [file join $here waveform.tcl]
source [file join $here spice.tcl]

# Phase margins of a loop bench from the loop gains that its deck wrote. The differential margin is
# given only where the deck's AC and transient gains agree within 1 dB, so that the bench-only DC
# path is shown not to change the loop.
proc loop_margin {folder {log run.log}} {
    set channel [open [file join $folder $log]]
    set log [read $channel]
    close $channel
    foreach name {gain_ac_db gain_tran_db} {
        set gains($name) [spice::value $log $name]
    }
    set figures {}
    foreach {file name} {dloop.txt pm_deg cmloop.txt cm_pm_deg} {
        lassign [waveform::read [file join $folder $file] {frequency loop_re loop_im}] frequencies real imaginary
        lassign [margin::measure $frequencies $real $imaginary] phase unity
        lappend figures $name $phase [string map {pm_deg ugf_mhz} $name] [expr {$unity / 1e6}]
    }
    set disagreement [expr {abs($gains(gain_ac_db) - $gains(gain_tran_db))}]
    return [list $figures $disagreement]
}

# Prints the margins, and no differential margin where the gains disagree.
proc loop_margin_report {result} {
    lassign $result figures disagreement
    foreach {name value} $figures {
        if {$name eq "pm_deg" && $disagreement >= 1.0} {
            puts [format "the AC and transient gains differ by %.2f dB, so no pm_deg is given" $disagreement]
            continue
        }
        puts [format "%s = %.3f" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {loop_margin $env(SIGNOFF_DIR)} result]} {
        puts stderr $result
        exit 1
    }
    loop_margin_report $result
}
