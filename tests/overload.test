package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts overload.tcl]
source $script
set cases [file join $root tests cases]

proc figures {name} {
    return [overload::measure [overload::read_record [file join $::cases $name]]]
}

proc run_post {name} {
    set status [catch {exec [info nameofexecutable] $::script [file join $::cases $name] 2>@1} output]
    return [list $status $output]
}

# STEP FROM 0.9 TO 0.5
test overload-step {out1 last outside at -0.90 V, 40 cycles after the step; last 128 bits mean 0.5} -body {
    set result [figures overload_step.log]
    format "%d %.4f %.2f %.2f" {*}[dict values $result]
} -result {40 0.5000 1.12 0.97}

test overload-step-swapped {out2 is last outside, at -0.86 V: the same 40 cycles} -body {
    dict get [figures overload_step_swapped.log] recovery_cycles
} -result 40

test overload-step-inside {outputs inside the window from the step on give zero cycles} -body {
    dict get [figures overload_step_inside.log] recovery_cycles
} -result 0

test overload-never {an output outside the window in the last 128 cycles fails} -body {
    figures overload_never.log
} -returnCodes error -match glob -result {*outside +-0.85 V at cycle 300*never settled*}

# CONSTANT INPUT
test overload-dc {3 zeros in every 32 bits give a mean of 0.8125, peaks 0.79 and 0.83 V} -body {
    set result [figures overload_dc.log]
    format "%s %.4f %.2f %.2f" [lindex $result 0] {*}[dict values $result]
} -result {mean_dc 0.8125 0.79 0.83}

# BROKEN RECORDS
test overload-missing {a missing log fails} -body {
    overload::read_record [file join $cases no_such_overload.log]
} -returnCodes error -match glob -result {*no record file*}

test overload-aborted {a log with no record fails} -body {
    overload::read_record [file join $cases overload_aborted.log]
} -returnCodes error -match glob -result {*holds no cycle record*}

test overload-garbled {a letter O in a value fails} -body {
    overload::read_record [file join $cases overload_garbled.log]
} -returnCodes error -match glob -result {*holds '0.4O2', not a number*}

test overload-short {a record that stops at 300 of its 320 cycles fails} -body {
    overload::read_record [file join $cases overload_short.log]
} -returnCodes error -match glob -result {*holds 300 of the 320 cycles*}

test overload-gap {a missing cycle fails} -body {
    overload::read_record [file join $cases overload_gap.log]
} -returnCodes error -match glob -result {*gives cycle 151 where cycle 150 was due*}

# AS A POST SCRIPT
test overload-post-prints {the script prints every figure as name = number} -body {
    lassign [run_post overload_step.log] status output
    list $status [regexp -line {^recovery_cycles = 40$} $output] [regexp -line {^mean_after = 0.5000$} $output]
} -result {0 1 1}

test overload-post-fails {a run that never settles exits non-zero with no figure} -body {
    lassign [run_post overload_never.log] status output
    list $status [regexp {=} $output]
} -result {1 0}

cleanupTests
