set here [file dirname [file normalize [info script]]]
source [file join $here trim_bench.tcl]
source [file join $here bias_table.tcl]

# Trims, runs the bias and phases of integ1 at the code picked, and returns {values tail_ua}.
proc bias_table::bench {folder} {
    lassign [trim::search $folder] code sweep
    set text [spice::run $folder integ1_bias [file join $spice::root benches integ1_bias.sp] [trim::bits $code]]
    set values [dict create code $code]
    set values [dict merge $values [bias_table::printed $text [lrange [bias_table::names] 1 end]]]
    return [list $values [spice::value $text tail_ua]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bias_table::bench $env(SIGNOFF_DIR)} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result values tail_ua
    puts "tail_ua = $tail_ua"
    dict for {name value} $values {
        puts [format "%s = %.5g" $name $value]
    }
    puts [format "cpu_s = %.2f" $spice::cpu_seconds]
}
