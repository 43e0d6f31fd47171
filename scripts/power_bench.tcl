set here [file dirname [file normalize [info script]]]
source [file join $here trim_bench.tcl]

# Supply power of the whole modulator over 50 cycles after start-up, at the trimmed code.
proc power_bench {folder} {
    lassign [trim::search $folder] code sweep
    set bits [trim::bits $code]
    set text [spice::run $folder power_run [file join $spice::root benches power_run.sp] $bits]
    set current [spice::value $text supply_ua]
    set references [list [spice::value $text vrefp_ua] [spice::value $text vrefn_ua]]
    return [list $code $current [expr {$current * $::env(SIGNOFF_VDD)}] $references]
}

if {[catch {power_bench $env(SIGNOFF_DIR)} result]} {
    puts stderr $result
    exit 1
}
lassign $result code current power references
puts "code = $code"
puts [format "supply_ua = %.3f" $current]
puts [format "vrefp_ua = %.3f" [lindex $references 0]]
puts [format "vrefn_ua = %.3f" [lindex $references 1]]
puts [format "power_uw = %.2f" $power]
puts [format "cpu_s = %.2f" $spice::cpu_seconds]
