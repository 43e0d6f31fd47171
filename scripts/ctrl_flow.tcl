set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic_bench.tcl]
set liberty_dir [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set corners [list \
    slow [file join $liberty_dir sky130_fd_sc_hd__ss_100C_1v60.lib] \
    fast [file join $liberty_dir sky130_fd_sc_hd__ff_n40C_1v95.lib]]

# RUN FOLDER
if {$argc == 1} {
    set folder [file normalize [lindex $argv 0]]
} elseif {$argc == 0 && [info exists env(SIGNOFF_DIR)]} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    fail "usage: tclsh scripts/ctrl_flow.tcl ?FOLDER? (or run it through signoff)"
}
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    fail "FLOW_HOME names no folder"
}
file mkdir $folder

# STOCK FLOW
# Every folder the flow writes is named here, so that nothing lands under FLOW_HOME.
foreach name {logs objects reports results} {
    file delete -force [file join $folder $name]
}
set make [list make -C $env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow ctrl config.mk] \
    FLOW_HOME=$env(FLOW_HOME) \
    WORK_HOME=$folder \
    LOG_DIR=[file join $folder logs] \
    OBJECTS_DIR=[file join $folder objects] \
    REPORTS_DIR=[file join $folder reports] \
    RESULTS_DIR=[file join $folder results] \
    NUM_CORES=2 \
    finish]
set flow_log [file join $folder flow.log]
set start [clock milliseconds]
set cpu_before [children_cpu]
if {[catch {exec {*}$make >& $flow_log}]} {
    fail "the flow stopped; see $flow_log"
}
set flow_wall [expr {([clock milliseconds] - $start) / 1000.0}]
set flow_cpu [expr {[children_cpu] - $cpu_before}]

set results [file join $folder results]
foreach name {6_final.odb 6_final.sdc 6_final.spef 6_final.v} {
    if {![file exists [file join $results $name]]} {
        fail "the flow wrote no $name"
    }
}

# ROUTER VIOLATIONS
set drc_report [file join $folder reports 5_route_drc.rpt]
if {![file exists $drc_report]} {
    fail "the detailed router wrote no report"
}
set violations [regexp -all -line {^\s*violation type:} [read_text $drc_report]]

# The report lists what is left after the last iteration, and the log gives the count of each
# iteration. The larger of the two is taken.
set route_log [file join $folder logs 5_2_route.log]
if {![file exists $route_log]} {
    fail "the flow wrote no router log"
}
set counts [regexp -all -inline {Number of violations = (\d+)} [read_text $route_log]]
if {[llength $counts] == 0} {
    fail "the router log gives no violation count"
}
set violations [expr {max($violations, [lindex $counts end])}]

# TIMING AT EACH CORNER
# One corner is loaded a session, so that no latency mixes the two.
set timing_script [file join $folder timing.tcl]
set channel [open $timing_script w]
puts $channel {
read_liberty $::env(CTRL_LIBERTY)
read_db $::env(CTRL_RESULTS)/6_final.odb
read_sdc $::env(CTRL_RESULTS)/6_final.sdc
read_spef $::env(CTRL_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts [format "corner_setup_ns = %.4f" [worst_slack -max]]
puts [format "corner_hold_ns = %.4f" [worst_slack -min]]
}
close $channel

set setup ""
set hold ""
foreach {corner liberty} $corners {
    set log [file join $folder timing_$corner.log]
    set env(CTRL_LIBERTY) $liberty
    set env(CTRL_RESULTS) $results
    if {[catch {exec openroad -no_init -no_splash -exit $timing_script >& $log}]} {
        fail "timing at the $corner corner stopped; see $log"
    }
    set text [read_text $log]
    if {[regexp -line {^\[ERROR} $text line]} {
        fail "timing at the $corner corner: $line"
    }
    if {![regexp -line {^corner_setup_ns = (\S+)$} $text -> corner_setup]
            || ![regexp -line {^corner_hold_ns = (\S+)$} $text -> corner_hold]
            || ![string is double -strict $corner_setup] || ![string is double -strict $corner_hold]
            || abs($corner_setup) > 1e6 || abs($corner_hold) > 1e6} {
        fail "timing at the $corner corner gives no finite slack; see $log"
    }
    puts [format "%s_setup_slack_ns = %.3f" $corner $corner_setup]
    puts [format "%s_hold_slack_ns = %.3f" $corner $corner_hold]
    if {$setup eq "" || $corner_setup < $setup} {
        set setup $corner_setup
    }
    if {$hold eq "" || $corner_hold < $hold} {
        set hold $corner_hold
    }
}

# CELL COUNT
set cells [regexp -all -line {^\s*sky130_fd_sc_hd__\S+\s+\S+\s*\(} [read_text [file join $results 6_final.v]]]

puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts "violations = $violations"
puts "cells = $cells"
puts [format "flow_wall_s = %.1f" $flow_wall]
puts [format "cpu_s = %.1f" [expr {[children_cpu] - $cpu_before}]]
puts [format "flow_cpu_s = %.1f" $flow_cpu]
