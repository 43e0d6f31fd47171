set folder [file dirname [file normalize [info script]]]

# LISTED MISSES
# A test named in tests/misses still runs and is reported, but its failure does not fail the run.
set misses {}
if {[file exists [file join $folder misses]]} {
    set channel [open [file join $folder misses]]
    foreach line [split [read $channel] "\n"] {
        if {[string trim $line] ne "" && [string index $line 0] ne "#"} {
            lappend misses [lindex $line 0]
        }
    }
    close $channel
}

# RUN EACH FILE APART
set passed 0
set failed 0
set missed {}
set broken {}
foreach file [lsort [glob -directory $folder *.test]] {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken [file tail $file]
        continue
    }
    incr passed $pass
    foreach {-> name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $output] {
        if {$name in $misses} {
            lappend missed $name
        } else {
            incr failed
        }
    }
    if {$skip > 0} {
        lappend broken "[file tail $file] skipped $skip"
    }
}

# SUMMARY
foreach name $misses {
    if {$name ni $missed} {
        puts "listed miss $name now passes: take it off tests/misses"
        incr failed
    }
}
foreach name $missed {
    puts "listed miss: $name"
}
foreach name $broken {
    puts "could not read the results of $name"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
