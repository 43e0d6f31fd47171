set here [file dirname [file normalize [info script]]]
source [file join $here trim_bench.tcl]

# Supply power of the whole modulator over 50 cycles after start-up, at the trimmed code.
proc power_bench {folder} {
    lassign [trim::search $folder] code sweep
    set bits [trim::bits $code]
    set text [spice::run $folder power_run [file join $spice::root benches power_run.sp] $bits]
    set current [spice::value $text supply_ua]
    return [list $code $current [expr {$current * $::env(SIGNOFF_VDD)}]]
}

if {[catch {power_bench $env(SIGNOFF_DIR)} result]} {
    puts stderr $result
    exit 1
}
lassign $result code current power
puts "code = $code"
puts [format "supply_ua = %.3f" $current]
puts [format "power_uw = %.2f" $power]
puts [format "cpu_s = %.2f" $spice::cpu_seconds]
