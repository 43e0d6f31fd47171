set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]
source [file join $here bias_table.tcl]
source [file join $here step_margin.tcl]

namespace eval bias_table {
    variable table [file join $spice::root benches integ1_bias.txt]
}

# The reference step on integ2 in its held integrating phase, at a corner's typed bias and phases, as
# {code log fit}. The step's edge ends 0.5 ns after it begins.
proc bias_table::step {folder corner} {
    variable table
    set values [bias_table::corner [bias_table::read $table] $corner]
    set text [spice::run $folder integ2_step [file join $spice::root benches integ2_step.sp] $values]
    set step [spice::value $text tstep]
    set fit [step_margin::measure [file join $folder step.txt] vod $step [expr {$step + 0.5e-9}]]
    return [list [dict get $values code] $text $fit]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bias_table::step $env(SIGNOFF_DIR) $env(SIGNOFF_CORNER)} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result code text fit
    puts "code = $code"
    foreach name {step_mv sum_swing_mv ocm_v} {
        puts "$name = [spice::value $text $name]"
    }
    puts [format "zeta = %.4f" [dict get $fit zeta]]
    puts [format "fn_mhz = %.2f" [expr {[dict get $fit wn] / 2.0 / acos(-1) / 1e6}]]
    puts [format "fit_residual_pct = %.3f" [expr {100.0 * [dict get $fit residual]}]]
    puts [format "pm_deg = %.2f" [dict get $fit pm_deg]]
    puts [format "cpu_s = %.2f" $spice::cpu_seconds]
}
