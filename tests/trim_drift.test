package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_drift.tcl]
set cases [file join $root tests cases]

proc drift {name corners} {
    global cases
    lassign [trim::drift [file join $cases $name] $corners 60.0] code rows corner pct
    set errors {}
    foreach row $rows { lappend errors [lindex $row 0] [lindex $row 1] [format %.2f [lindex $row 4]] }
    list $code $errors $corner [format %.2f $pct]
}

test drift-hot {trimmed to code 8 at tt, ss_hot reads 3% high and ss_cold 2% low at that code} -body {
    drift trim_drift_hot {tt ss_cold ss_hot}
} -result {8 {tt 8 0.00 ss_cold 9 2.00 ss_hot 7 3.00} ss_hot 3.00}

test drift-cold {the worst corner listed before the other one is still found} -body {
    drift trim_drift_cold {tt ss_cold ss_hot}
} -result {8 {tt 8 0.00 ss_cold 9 5.00 ss_hot 8 1.00} ss_cold 5.00}

test drift-order {the corners in another order give the same code and worst} -body {
    lrange [drift trim_drift_hot {ss_hot ss_cold tt}] 2 3
} -result {ss_hot 3.00}

test drift-no-tt {a run without tt has no trimmed code} -body {
    drift trim_drift_hot {ss_cold ss_hot}
} -returnCodes error -match glob -result {*needs the tt corner*}

test drift-missing {a corner without its sweep fails} -body {
    drift trim_drift_hot {tt ff_hot}
} -returnCodes error -match glob -result {*no sweep file*ff_hot*}

test drift-garbled {a garbled current at one corner fails} -body {
    drift trim_drift_garbled {tt ss_hot}
} -returnCodes error -match glob -result {*no positive current: 4l.2*}

cleanupTests
