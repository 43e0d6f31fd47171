package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root scripts loop_margin.tcl]

proc run_post {folder} {
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] $::script 2>@1} output]
    return [list $status $output]
}

test loop-agree {gains within 1 dB give both margins, 60.07 and 90.57 deg within 0.05 deg} -body {
    lassign [run_post [file join $cases loop_agree]] status output
    regexp {(?n)^pm_deg = (\S+)} $output -> pm
    regexp {(?n)^cm_pm_deg = (\S+)} $output -> cm
    list $status [expr {abs($pm - 60.07) < 0.05}] [expr {abs($cm - 90.57) < 0.05}]
} -result {0 1 1}

test loop-disagree {gains 3 dB apart give the common-mode margin but no pm_deg} -body {
    lassign [run_post [file join $cases loop_disagree]] status output
    list $status [regexp {(?n)^pm_deg} $output] [regexp {cm_pm_deg} $output] [regexp {differ by 3.00 dB} $output]
} -result {0 0 1 1}

test loop-no-gain {a run that printed no gain fails} -body {
    lassign [run_post [file join $cases loop_no_gain]] status output
    list $status [regexp {prints no gain_ac_db} $output]
} -result {1 1}

test loop-missing {a folder with no loop data fails} -body {
    lassign [run_post [file join $cases no_such_folder]] status output
    set status
} -result 1

cleanupTests
