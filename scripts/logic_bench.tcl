namespace eval logic_bench {
    variable name [file rootname [file tail $::argv0]]
}

proc fail {message} {
    puts stderr "$logic_bench::name: $message"
    exit 1
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# CPU time of the children that this process has waited for, in seconds.
proc children_cpu {} {
    set text [read_text /proc/[pid]/stat]
    set fields [split [string trim [string range $text [expr {[string last ")" $text] + 1}] end]] " "]
    # cutime and cstime are fields 16 and 17 of stat, 13 and 14 after the name
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}
