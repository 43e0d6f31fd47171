package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts summing_cap.tcl]
set cases [file join $root tests cases]

proc rounded {total} {
    set list {}
    dict for {net value} $total { lappend list $net [format %.2f $value] }
    return $list
}

test summing-known {every card on a net counts once, in either order and with or without a suffix} -body {
    rounded [summing::load [file join $cases summing_caps.spice] {sump sumn}]
} -result {sump 15.00 sumn 3.75}

test summing-order {the nets come back in the order asked, with the same values} -body {
    rounded [summing::load [file join $cases summing_caps.spice] {sumn sump}]
} -result {sumn 3.75 sump 15.00}

test summing-scale {suffixes scale as SPICE reads them, F being femto} -body {
    lmap word {2.5f 1p 3e-15 40aF 0.5F} { format %.3g [summing::farads $word] }
} -result {2.5e-15 1e-12 3e-15 4e-17 5e-16}

test summing-garbled {a value that is no number fails} -body {
    summing::load [file join $cases summing_garbled.spice] {sump sumn}
} -returnCodes error -match glob -result {*'two' is not a capacitance*}

test summing-truncated {a netlist without its .ends fails} -body {
    summing::load [file join $cases summing_truncated.spice] {sump sumn}
} -returnCodes error -match glob -result {*no complete subcircuit*}

test summing-missing {a missing netlist fails} -body {
    summing::load [file join $cases no_such_netlist.spice] {sump sumn}
} -returnCodes error -match glob -result {*cannot read*}

test summing-absent-net {a net with no capacitance at all fails} -body {
    summing::load [file join $cases summing_caps.spice] {sump topp}
} -returnCodes error -match glob -result {*no capacitance on topp*}

test summing-short-card {a capacitor card without its value fails} -body {
    summing::measure ".subckt integ1 A\nCw0 sump VSS\n.ends\n" {sump}
} -returnCodes error -match glob -result {*short capacitor card*}

test summing-limit {the command line fails when a node exceeds the limit, and passes under it} -body {
    set script [file join $root scripts summing_cap.tcl]
    set netlist [file join $cases summing_caps.spice]
    set under [exec [info nameofexecutable] $script $netlist 16]
    set over [catch {exec [info nameofexecutable] $script $netlist 10} message]
    list $under $over [string match "*sump holds 15.0 fF, over 10 fF*" $message]
} -result [list "sump_fF = 15.0\nsumn_fF = 3.8" 1 1]

cleanupTests
