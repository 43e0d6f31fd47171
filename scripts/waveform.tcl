namespace eval waveform {}

# Reads a table that ngspice wrote with wr_singlescale and wr_vecnames set.
proc waveform::read {path names} {
    if {![file readable $path]} {
        error "waveform: no file $path"
    }
    set channel [open $path]
    set lines [split [string trim [::read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} {
        error "waveform: $path holds fewer than two rows"
    }
    set header [lindex $lines 0]
    set columns {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "waveform: $path has no column $name (header: $header)"
        }
        lappend columns $index
    }
    set width [llength $header]
    set table [lrepeat [llength $names] {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $width} {
            error "waveform: $path row $row has [llength $line] fields, not $width"
        }
        set position 0
        foreach index $columns {
            set word [lindex $line $index]
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]} {
                error "waveform: $path row $row holds '$word', not a number"
            }
            lset table $position [concat [lindex $table $position] [list $word]]
            incr position
        }
    }
    return $table
}
