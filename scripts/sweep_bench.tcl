set here [file dirname [file normalize [info script]]]
source [file join $here sndr_bench.tcl]

namespace eval sweep {
    variable levels {-80 -70 -60 -50 -40 -30 -20 -15 -10 -6 -4 -3 -2 -1 0}
    variable trend_top -20.0                ;# highest level that sets the trend, dBFS
    variable drop_db 10.0
}

# SNDR of the model against the level of the 1 kHz tone, with sndr's own block simulations.
# Returns {code levels}, the levels as {dbfs sndr_db} pairs.
proc sweep::bench {folder} {
    variable levels
    lassign [sndr::bench $folder] code bin parameters

    # Verilator finds sndr's objects current and does not compile them again.
    set binary [model::build $folder]

    # ONE MODEL RUN A LEVEL
    set results {}
    foreach level $levels {
        set amplitude [expr {[dict get $parameters vref] * 10 ** ($level / 20.0)}]
        set inputs [model::sine $sndr::samples $bin $amplitude]
        set record [model::run $binary $folder level$level $parameters $sndr::seed $inputs]
        set bits [spectrum::read_record $record bit]
        if {[llength $bits] != $sndr::samples} {
            error "sweep: the record at $level dBFS holds [llength $bits] bits, not $sndr::samples"
        }
        set figures [spectrum::sndr $bits $sndr::fs $sndr::band $bin]
        lappend results [list $level [dict get $figures sndr_db]]
    }

    set channel [open [file join $folder levels.txt] w]
    puts $channel "# level_dbfs sndr_db"
    foreach pair $results {
        puts $channel [format "%g %.3f" {*}$pair]
    }
    close $channel
    return [list $code [sweep::read_levels [file join $folder levels.txt]]]
}

# READING AND JUDGING A SWEEP

# Reads "level sndr" lines into pairs sorted by level. A level given twice, or fewer than two levels, fail.
proc sweep::read_levels {path} {
    if {![file readable $path]} {
        error "sweep: no level file $path"
    }
    set pairs {}
    set seen {}
    foreach {row line} [table::lines $path] {
        if {[catch {llength $line} count] || $count != 2} {
            error "sweep: $path line $row is not 'level sndr': $line"
        }
        lassign $line level sndr
        foreach word [list $level $sndr] {
            if {![spectrum::is_number $word]} {
                error "sweep: $path line $row holds '$word', not a number"
            }
        }
        if {[dict exists $seen $level]} {
            error "sweep: $path gives $level dBFS twice"
        }
        dict set seen $level 1
        lappend pairs [list [expr {double($level)}] [expr {double($sndr)}]]
    }
    if {[llength $pairs] < 2} {
        error "sweep: $path holds [llength $pairs] levels, fewer than two"
    }
    return [lsort -real -index 0 $pairs]
}

# The highest SNDR as {dbfs sndr_db}; of two equal, the lower level.
proc sweep::peak {pairs} {
    set best ""
    foreach pair [lsort -real -index 0 $pairs] {
        if {$best eq "" || [lindex $pair 1] > [lindex $best 1]} {
            set best $pair
        }
    }
    return $best
}

# The trend is SNDR = level + D, where the dynamic range D is the median of SNDR - level over the levels
# at or below trend_top. Returns {limit D}, the limit being the lowest level above trend_top whose SNDR
# lies more than drop_db below the trend, or "" when every level holds.
proc sweep::limit {pairs} {
    variable trend_top
    variable drop_db
    set pairs [lsort -real -index 0 $pairs]
    set offsets {}
    foreach pair $pairs {
        lassign $pair level sndr
        if {$level <= $trend_top} {
            lappend offsets [expr {$sndr - $level}]
        }
    }
    set count [llength $offsets]
    if {$count < 3} {
        error "sweep: $count levels at or below $trend_top dBFS, too few for a trend"
    }
    set offsets [lsort -real $offsets]
    set middle [expr {$count / 2}]
    set upper [lindex $offsets $middle]
    set lower [lindex $offsets [expr {$count % 2 ? $middle : $middle - 1}]]
    set range [expr {($lower + $upper) / 2.0}]
    foreach pair $pairs {
        lassign $pair level sndr
        if {$level > $trend_top && $sndr < $level + $range - $drop_db} {
            return [list $level $range]
        }
    }
    return [list "" $range]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::bench $env(SIGNOFF_DIR)} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result code pairs
    puts "code = $code"
    foreach pair $pairs {
        puts [format "level %g %.3f" {*}$pair]
    }
    lassign [sweep::peak $pairs] level sndr
    lassign [sweep::limit $pairs] limit range
    puts "the SNDR figures are model figures; the noise is a .noise estimate"
    puts [format "dynamic_range_db = %.3f" $range]
    puts [format "peak_sndr_db = %.3f" $sndr]
    puts [format "peak_level_dbfs = %g" $level]
    if {$limit eq ""} {
        puts [format "no level up to %g dBFS falls %g dB below the trend" [lindex $pairs end 0] $sweep::drop_db]
        puts [format "stable_above_dbfs = %g" [lindex $pairs end 0]]
    } else {
        puts [format "stable_limit_dbfs = %g" $limit]
    }
    puts [format "cpu_s = %.2f" $spice::cpu_seconds]
}
