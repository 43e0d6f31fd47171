source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval spectrum {
    variable columns {cycle bit v1 v2}
    variable twiddles [dict create]   ;# length -> {cosines sines}
    variable dc_bins 3                ;# bins 0 to 2 hold the windowed DC
}

# RECORD FILES

# Reads one column of a record of "cycle bit v1 v2" lines. Bits come back as -1 and +1.
proc spectrum::read_record {path column} {
    variable columns
    set index [lsearch -exact [lrange $columns 1 end] $column]
    if {$index < 0} {
        error "spectrum: no column $column (bit, v1 or v2)"
    }
    incr index
    if {![file readable $path]} {
        error "spectrum: no record file $path"
    }
    set values {}
    set expected 0
    foreach {row line} [table::lines $path] {
        if {[catch {llength $line} count] || $count != 4} {
            error "spectrum: $path line $row is not 'cycle bit v1 v2': $line"
        }
        lassign $line cycle bit v1 v2
        if {![string is integer -strict $cycle]} {
            error "spectrum: $path line $row has no cycle number: $cycle"
        }
        if {$cycle != $expected} {
            error "spectrum: $path line $row holds cycle $cycle where cycle $expected was due"
        }
        if {$bit ne "0" && $bit ne "1"} {
            error "spectrum: $path line $row has a bit of '$bit', not 0 or 1"
        }
        foreach word [list $v1 $v2] {
            if {![is_number $word]} {
                error "spectrum: $path line $row holds '$word', not a number"
            }
        }
        set value [lindex $line $index]
        if {$column eq "bit"} {
            set value [expr {2 * $bit - 1}]
        }
        lappend values $value
        incr expected
    }
    if {[llength $values] == 0} {
        error "spectrum: $path holds no samples"
    }
    return $values
}

proc spectrum::is_number {word} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]
}

# Rejects anything but a finite number. NaN passes string is double and makes expr fail, so expr is caught.
proc spectrum::check_samples {samples} {
    set position 0
    foreach value $samples {
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "spectrum: sample $position is '$value', not a number"
        }
        incr position
    }
}

proc spectrum::check_length {count} {
    if {$count < 4 || ($count & ($count - 1)) != 0} {
        error "spectrum: a record of $count samples is not a power of two long (4 or more)"
    }
}

# BINS

# The odd bin nearest to the frequency; of two equally near, the lower.
# An odd bin shares no factor of two with a record of 2^n samples, so every sample phase is new.
proc spectrum::tone_bin {samples fs frequency} {
    set exact [expr {double($frequency) * $samples / $fs}]
    set lower [expr {2 * int(floor(($exact - 1) / 2.0)) + 1}]
    set upper [expr {$lower + 2}]
    set bin [expr {($upper - $exact) < ($exact - $lower) ? $upper : $lower}]
    if {$bin <= 0 || $bin >= $samples / 2} {
        error "spectrum: $frequency Hz falls in bin $bin, outside 0 to [expr {$samples / 2}]"
    }
    return $bin
}

# The last bin at or below the band edge. The small margin keeps 256.0 from reading as 255.
proc spectrum::band_bin {samples fs band} {
    return [expr {int(floor(double($band) * $samples / $fs + 1e-9))}]
}

# FFT

proc spectrum::twiddles_for {count} {
    variable twiddles
    if {![dict exists $twiddles $count]} {
        set cosines {}
        set sines {}
        set step [expr {2.0 * acos(-1.0) / $count}]
        for {set index 0} {$index < $count / 2} {incr index} {
            lappend cosines [expr {cos($step * $index)}]
            lappend sines [expr {sin($step * $index)}]
        }
        dict set twiddles $count [list $cosines $sines]
    }
    return [dict get $twiddles $count]
}

proc spectrum::bit_reversed {values count} {
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }
    set result [lrepeat $count 0.0]
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        set rest $index
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | ($rest & 1)}]
            set rest [expr {$rest >> 1}]
        }
        lset result $reversed [lindex $values $index]
    }
    return $result
}

# Radix-2 decimation in time with X[k] = sum x[n] exp(-j 2 pi k n / N). Returns {real imaginary}.
proc spectrum::fft {samples} {
    set count [llength $samples]
    check_length $count
    check_samples $samples
    lassign [twiddles_for $count] cosines sines

    set real [bit_reversed $samples $count]
    set imaginary [lrepeat $count 0.0]

    for {set size 2} {$size <= $count} {incr size $size} {
        set half [expr {$size / 2}]
        set stride [expr {$count / $size}]
        for {set offset 0} {$offset < $half} {incr offset} {
            set c [lindex $cosines [expr {$offset * $stride}]]
            set s [lindex $sines [expr {$offset * $stride}]]
            for {set top $offset} {$top < $count} {incr top $size} {
                set bottom [expr {$top + $half}]
                set br [lindex $real $bottom]
                set bi [lindex $imaginary $bottom]
                set tr [expr {$br * $c + $bi * $s}]
                set ti [expr {$bi * $c - $br * $s}]
                set ar [lindex $real $top]
                set ai [lindex $imaginary $top]
                lset real $top [expr {$ar + $tr}]
                lset imaginary $top [expr {$ai + $ti}]
                lset real $bottom [expr {$ar - $tr}]
                lset imaginary $bottom [expr {$ai - $ti}]
            }
        }
    }
    return [list $real $imaginary]
}

# WINDOWED SPECTRUM

# Periodic Hann window, so that a coherent tone falls exactly into its bin and the two beside it.
proc spectrum::hann {count} {
    set window {}
    set step [expr {2.0 * acos(-1.0) / $count}]
    for {set index 0} {$index < $count} {incr index} {
        lappend window [expr {0.5 - 0.5 * cos($step * $index)}]
    }
    return $window
}

# Removes the mean, applies the window and returns the transform with the window sums.
proc spectrum::transform {samples} {
    set count [llength $samples]
    check_length $count
    check_samples $samples

    set mean 0.0
    foreach value $samples {
        set mean [expr {$mean + $value}]
    }
    set mean [expr {$mean / $count}]

    set window [hann $count]
    set windowed {}
    set sum 0.0
    set squares 0.0
    foreach value $samples weight $window {
        lappend windowed [expr {($value - $mean) * $weight}]
        set sum [expr {$sum + $weight}]
        set squares [expr {$squares + $weight * $weight}]
    }
    lassign [fft $windowed] real imaginary
    return [list $real $imaginary $sum $squares]
}

# One-sided power of bins 0 to N/2, scaled so that the bins of white noise sum to its variance.
proc spectrum::powers {samples} {
    lassign [transform $samples] real imaginary sum squares
    set count [llength $samples]
    set last [expr {$count / 2}]
    set scale [expr {2.0 / ($count * $squares)}]
    set result {}
    for {set bin 0} {$bin <= $last} {incr bin} {
        set re [lindex $real $bin]
        set im [lindex $imaginary $bin]
        set power [expr {$scale * ($re * $re + $im * $im)}]
        if {$bin == 0 || $bin == $last} {
            set power [expr {$power / 2.0}]
        }
        lappend result $power
    }
    return $result
}

# MEASUREMENTS

proc spectrum::sndr {samples fs band tone_bin} {
    variable dc_bins
    set count [llength $samples]
    check_length $count
    set last [band_bin $count $fs $band]
    if {$last >= $count / 2} {
        error "spectrum: a band of $band Hz reaches the Nyquist bin"
    }
    if {![string is integer -strict $tone_bin] || $tone_bin - 1 < $dc_bins || $tone_bin + 1 > $last} {
        error "spectrum: tone bin $tone_bin and its neighbours must lie within bins $dc_bins to $last"
    }

    set powers [powers $samples]
    set signal 0.0
    set noise 0.0
    set noise_bins 0
    for {set bin $dc_bins} {$bin <= $last} {incr bin} {
        set power [lindex $powers $bin]
        if {abs($bin - $tone_bin) <= 1} {
            set signal [expr {$signal + $power}]
        } else {
            set noise [expr {$noise + $power}]
            incr noise_bins
        }
    }
    if {$signal <= 0.0 || $noise <= 0.0} {
        error "spectrum: no power in the tone or the noise bins (signal $signal, noise $noise)"
    }

    # a full-scale sine of amplitude 1 carries a power of 1/2
    return [dict create \
        sndr_db [expr {10.0 * log10($signal / $noise)}] \
        signal_dbfs [expr {10.0 * log10($signal / 0.5)}] \
        noise_rms [expr {sqrt($noise)}] \
        tone_bin $tone_bin \
        first_bin $dc_bins \
        last_bin $last \
        noise_bins $noise_bins]
}

proc spectrum::inband_rms {samples fs band} {
    set count [llength $samples]
    check_length $count
    set last [band_bin $count $fs $band]
    if {$last < 1 || $last >= $count / 2} {
        error "spectrum: a band of $band Hz holds no bin between 0 and the Nyquist bin"
    }
    set total 0.0
    foreach power [lrange [powers $samples] 1 $last] {
        set total [expr {$total + $power}]
    }
    return [expr {sqrt($total)}]
}

# Pairs of {frequency dBFS} from DC to fs/2. Empty bins read -300 dBFS to keep log10 finite.
proc spectrum::density {samples fs} {
    lassign [transform $samples] real imaginary sum squares
    set count [llength $samples]
    set last [expr {$count / 2}]
    set result {}
    for {set bin 0} {$bin <= $last} {incr bin} {
        set re [lindex $real $bin]
        set im [lindex $imaginary $bin]
        set amplitude [expr {sqrt($re * $re + $im * $im) / $sum}]
        if {$bin > 0 && $bin < $last} {
            set amplitude [expr {2.0 * $amplitude}]
        }
        set level [expr {$amplitude > 1e-15 ? 20.0 * log10($amplitude) : -300.0}]
        lappend result [list [expr {double($bin) * $fs / $count}] $level]
    }
    return $result
}
