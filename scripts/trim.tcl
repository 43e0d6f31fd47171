source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval trim {
    variable codes 16
}

# Reads a sweep of "code current" lines, one for every code from 0 to 15.
proc trim::read_sweep {path} {
    variable codes
    if {![file readable $path]} {
        error "trim: no sweep file $path"
    }
    set sweep [dict create]
    foreach {row line} [table::lines $path] {
        if {[llength $line] != 2} {
            error "trim: $path line $row is not 'code current': $line"
        }
        lassign $line code current
        if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
            error "trim: $path line $row has no code from 0 to [expr {$codes - 1}]: $code"
        }
        if {![string is double -strict $current] || $current <= 0} {
            error "trim: $path line $row has no positive current: $current"
        }
        if {[dict exists $sweep $code]} {
            error "trim: $path gives code $code twice"
        }
        dict set sweep $code $current
    }
    if {[dict size $sweep] != $codes} {
        error "trim: $path holds [dict size $sweep] of the $codes codes"
    }
    return $sweep
}

# The code whose current lies closest to the target; of two equally close, the lower code.
proc trim::pick {sweep target} {
    set best ""
    foreach code [lsort -integer [dict keys $sweep]] {
        set distance [expr {abs([dict get $sweep $code] - $target)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
    }
    if {$best eq ""} {
        error "trim: the sweep is empty"
    }
    return $best
}

proc trim::error_pct {sweep code target} {
    return [expr {100.0 * abs([dict get $sweep $code] - $target) / $target}]
}

# Smallest and largest step between neighbouring codes, in average steps ((I15 - I0) / 15), as {min max}.
# A sweep that does not rise from code 0 to code 15 has no average step to scale by, and is rejected.
proc trim::steps {sweep} {
    variable codes
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $sweep $code]} {
            error "trim: the sweep has no code $code"
        }
    }
    set last [expr {$codes - 1}]
    set average [expr {([dict get $sweep $last] - [dict get $sweep 0]) / double($last)}]
    if {$average <= 0} {
        error "trim: the sweep does not rise from code 0 to code $last"
    }

    set smallest ""
    set largest ""
    for {set code 1} {$code < $codes} {incr code} {
        set step [expr {([dict get $sweep $code] - [dict get $sweep [expr {$code - 1}]]) / $average}]
        if {$smallest eq "" || $step < $smallest} {
            set smallest $step
        }
        if {$largest eq "" || $step > $largest} {
            set largest $step
        }
    }
    return [list $smallest $largest]
}
