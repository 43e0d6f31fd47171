proc stat_of {pid} {
    set channel [open /proc/$pid/stat]
    set text [read $channel]
    close $channel
    set name [string range $text [expr {[string first "(" $text] + 1}] [expr {[string last ")" $text] - 1}]]
    set fields [split [string trim [string range $text [expr {[string last ")" $text] + 1}] end]] " "]
    return [list $name $fields]
}

set ticks 100.0
set pid [pid]
for {set hop 0} {$hop < 5} {incr hop} {
    lassign [stat_of $pid] name fields
    if {$name eq "ngspice"} {
        # utime and stime are fields 14 and 15 of stat, 11 and 12 after the name
        puts [format "cpu_s = %.2f" [expr {([lindex $fields 11] + [lindex $fields 12]) / $ticks}]]
        exit 0
    }
    set pid [lindex $fields 1]
}
puts stderr "cpu_time: no ngspice process above [pid]"
exit 1
