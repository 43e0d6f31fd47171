namespace eval margin {}

# Phase margin of a loop gain T given as real and imaginary parts over rising frequency.
# T is the return ratio, so a stable negative-feedback loop starts near 0 deg and falls.
# Returns {margin_deg unity_hz dc_gain_db}.
proc margin::measure {frequencies real imaginary} {
    set count [llength $frequencies]
    if {$count < 2 || [llength $real] != $count || [llength $imaginary] != $count} {
        error "margin: frequency, real and imaginary parts differ in length or are too short"
    }

    # MAGNITUDE AND UNWRAPPED PHASE
    set magnitudes {}
    set phases {}
    set previous ""
    foreach re $real im $imaginary {
        lappend magnitudes [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} { set phase [expr {$phase - 360.0}] }
            while {$phase - $previous < -180.0} { set phase [expr {$phase + 360.0}] }
        }
        lappend phases $phase
        set previous $phase
    }
    set dc [lindex $magnitudes 0]
    if {$dc <= 1.0} {
        error [format "margin: the loop gain starts at %.3g, below unity" $dc]
    }
    if {abs([lindex $phases 0]) > 45.0} {
        error [format "margin: the loop gain starts at %.1f deg, not near 0, so the loop is not negative feedback" [lindex $phases 0]]
    }

    # FIRST UNITY CROSSING
    for {set index 1} {$index < $count} {incr index} {
        set m0 [lindex $magnitudes [expr {$index - 1}]]
        set m1 [lindex $magnitudes $index]
        if {$m1 <= 1.0 && $m0 > 1.0} {
            set f0 [lindex $frequencies [expr {$index - 1}]]
            set f1 [lindex $frequencies $index]
            set share [expr {log($m0) / (log($m0) - log($m1))}]
            set unity [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
            set p0 [lindex $phases [expr {$index - 1}]]
            set phase [expr {$p0 + $share * ([lindex $phases $index] - $p0)}]
            return [list [expr {180.0 + $phase}] $unity [expr {20.0 * log10($dc)}]]
        }
    }
    error "margin: the loop gain never falls to unity in the swept range"
}
