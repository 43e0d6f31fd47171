namespace eval overload {
    variable window 0.85                    ;# V, differential, both integrators
    variable mean_cycles 128
}

# Reads the record of a run log: a "record COUNT" line, then "cycle INDEX INPUT OUT1 OUT2 BIT" lines for
# every cycle from 0, in order. Other lines of the log are passed over.
proc overload::read_record {path} {
    if {![file readable $path]} {
        error "overload: no record file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set expected ""
    set record {}
    set row 0
    foreach line [split $text "\n"] {
        incr row
        set word [lindex [string trim $line] 0]
        if {$word eq "record"} {
            if {$expected ne "" || [llength $line] != 2 || ![string is integer -strict [lindex $line 1]]} {
                error "overload: $path line $row is not the one 'record count' line: $line"
            }
            set expected [lindex $line 1]
            continue
        }
        if {$word ne "cycle"} {
            continue
        }
        if {$expected eq ""} {
            error "overload: $path line $row comes before the 'record count' line"
        }
        if {[llength $line] != 6} {
            error "overload: $path line $row is not 'cycle index input out1 out2 bit': $line"
        }
        lassign $line -> index input out1 out2 bit
        if {![string is integer -strict $index] || $index != [llength $record]} {
            error "overload: $path line $row gives cycle $index where cycle [llength $record] was due"
        }
        foreach value [list $input $out1 $out2] {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "overload: $path line $row holds '$value', not a number"
            }
        }
        if {$bit ne "0" && $bit ne "1"} {
            error "overload: $path line $row has bit '$bit', not 0 or 1"
        }
        lappend record [list $input $out1 $out2 $bit]
    }
    if {$expected eq ""} {
        error "overload: $path holds no cycle record"
    }
    if {[llength $record] != $expected} {
        error "overload: $path holds [llength $record] of the $expected cycles of its record"
    }
    return $record
}

# Bitstream mean of cycles first to last, with a 1 read as +1 and a 0 as -1.
proc overload::mean {record first last} {
    set sum 0
    foreach cycle [lrange $record $first $last] {
        incr sum [expr {2 * [lindex $cycle 3] - 1}]
    }
    return [expr {double($sum) / ($last - $first + 1)}]
}

# Largest magnitude of each integrator output over cycles first to last.
proc overload::peaks {record first last} {
    set peak1 0.0
    set peak2 0.0
    foreach cycle [lrange $record $first $last] {
        lassign $cycle -> out1 out2
        set peak1 [expr {max($peak1, abs($out1))}]
        set peak2 [expr {max($peak2, abs($out2))}]
    }
    return [list $peak1 $peak2]
}

# Figures of a record. With one input throughout: mean_dc over every cycle. With one fall of the input:
# recovery_cycles, the cycles after the fall until both outputs stay inside the window, and mean_after
# over the last mean_cycles, which must all lie inside the window.
proc overload::measure {record} {
    variable window
    variable mean_cycles
    set count [llength $record]
    set falls {}
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $record $index 0] != [lindex $record [expr {$index - 1}] 0]} {
            lappend falls $index
        }
    }

    # CONSTANT INPUT
    if {[llength $falls] == 0} {
        if {$count < $mean_cycles} {
            error "overload: the record holds $count cycles, fewer than $mean_cycles"
        }
        lassign [overload::peaks $record 0 [expr {$count - 1}]] peak1 peak2
        return [list mean_dc [overload::mean $record 0 [expr {$count - 1}]] peak1_v $peak1 peak2_v $peak2]
    }

    # ONE STEP DOWN
    if {[llength $falls] > 1} {
        error "overload: the input changes [llength $falls] times, not once"
    }
    set step [lindex $falls 0]
    set before [lindex $record [expr {$step - 1}] 0]
    set after [lindex $record $step 0]
    if {abs($after) >= abs($before)} {
        error "overload: the input goes from $before to $after, which is no return from overload"
    }
    if {$count - $step < $mean_cycles} {
        error "overload: the record holds [expr {$count - $step}] cycles after the step, fewer than $mean_cycles"
    }
    set last_outside -1
    for {set index $step} {$index < $count} {incr index} {
        lassign [lindex $record $index] -> out1 out2
        if {abs($out1) > $window || abs($out2) > $window} {
            set last_outside $index
        }
    }
    if {$last_outside >= $count - $mean_cycles} {
        error "overload: an integrator is outside +-$window V at cycle $last_outside, within the last\
            $mean_cycles of $count cycles, so the loop never settled"
    }
    set recovery [expr {$last_outside < 0 ? 0 : $last_outside - $step + 1}]
    set mean [overload::mean $record [expr {$count - $mean_cycles}] [expr {$count - 1}]]
    lassign [overload::peaks $record 0 [expr {$step - 1}]] peak1 peak2
    return [list recovery_cycles $recovery mean_after $mean peak1_v $peak1 peak2_v $peak2]
}

proc overload::format_figures {figures} {
    set lines {}
    foreach {name value} $figures {
        if {$name eq "recovery_cycles"} {
            lappend lines [format "%s = %d" $name $value]
        } else {
            lappend lines [format "%s = %.4f" $name $value]
        }
    }
    return [join $lines "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 0} {
        set log [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set log [file join $env(SIGNOFF_DIR) run.log]
    } else {
        puts stderr "overload: give a run log, or run this as a bench's post under signoff"
        exit 1
    }
    if {[catch {overload::format_figures [overload::measure [overload::read_record $log]]} result]} {
        puts stderr $result
        exit 1
    }
    puts $result
}
