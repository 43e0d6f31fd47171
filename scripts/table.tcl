namespace eval table {}

# Data lines of a text file as row and line pairs, with blank lines and # comments left out.
proc table::lines {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    set row 0
    foreach line [split $text "\n"] {
        incr row
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend rows $row $line
        }
    }
    return $rows
}
