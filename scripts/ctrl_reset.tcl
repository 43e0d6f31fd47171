set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic_bench.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set; run this through signoff"
}
set folder $env(SIGNOFF_DIR)
file mkdir $folder

# BUILD
set image [file join $folder ctrl_reset.vvp]
set build_log [file join $folder build.log]
set sources [list [file join $root rtl ctrl.sv] [file join $root benches ctrl_reset_tb.sv]]
if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources >& $build_log}]} {
    fail "iverilog failed; see $build_log"
}

# RUN
set log [file join $folder ctrl_reset.log]
if {[catch {exec vvp -n $image >& $log}]} {
    fail "vvp failed; see $log"
}
set channel [open $log]
set text [read $channel]
close $channel
puts -nonewline $text

if {![regexp -line {^unknown = (\d+)$} $text -> unknown]} {
    fail "the testbench printed no unknown count; see $log"
}
if {![regexp -line {^samples = (\d+)$} $text -> samples] || $samples == 0} {
    fail "the testbench sampled nothing; see $log"
}
puts "cpu_s = [format %.2f [children_cpu]]"
