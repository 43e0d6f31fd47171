set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic_bench.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set; run this through signoff"
}
set folder [file normalize $env(SIGNOFF_DIR)]
file mkdir $folder

# SOURCES
# Packages of the model go ahead of the modules that import them.
set models [lsort [glob -nocomplain -directory [file join $root model] *.sv]]
if {[llength $models] == 0} {
    fail "model/ holds no SystemVerilog"
}
set packages {}
set modules {}
foreach path $models {
    if {[regexp -line {^\s*package\s} [read_text $path]]} {
        lappend packages $path
    } else {
        lappend modules $path
    }
}
set sources [concat $packages $modules \
    [list [file join $root rtl ctrl.sv] [file join $root benches ctrl_bench_tb.sv]]]

# BUILD
set build [file join $folder obj]
set build_log [file join $folder build.log]
file delete -force $build
set verilator [list verilator --binary --timing -j 2 -Wno-fatal --timescale 1ns/1ps \
    --top-module ctrl_bench_tb --Mdir $build -o ctrl_bench {*}$sources]
if {[catch {exec {*}$verilator >& $build_log}]} {
    fail "verilator failed; see $build_log"
}

# RUN
set log [file join $folder ctrl_bench.log]
if {[catch {exec [file join $build ctrl_bench] >& $log}]} {
    fail "the testbench stopped; see $log"
}
set text [read_text $log]
puts -nonewline $text

if {![regexp -line {^failures = (\d+)$} $text -> failures]} {
    fail "the testbench printed no failure count; see $log"
}
if {![regexp -line {^checks = (\d+)$} $text -> checks] || $checks == 0} {
    fail "the testbench made no checks; see $log"
}
set listed [regexp -all -line {^FAIL } $text]
if {$listed != $failures} {
    fail "the testbench counts $failures failures but lists $listed; see $log"
}
puts [format "cpu_s = %.2f" [children_cpu]]
