package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spectrum.tcl]
set cases [file join $root tests cases]
set pi [expr {acos(-1.0)}]

# SYNTHETIC RECORDS
# Box-Muller on a 32-bit linear congruential sequence, so every run draws the same noise.
proc gaussian {count sigma seed} {
    set state $seed
    set values {}
    while {[llength $values] < $count} {
        set state [expr {(1664525 * $state + 1013904223) & 0xFFFFFFFF}]
        set first [expr {($state + 1.0) / 4294967297.0}]
        set state [expr {(1664525 * $state + 1013904223) & 0xFFFFFFFF}]
        set angle [expr {2.0 * $::pi * $state / 4294967296.0}]
        set radius [expr {$sigma * sqrt(-2.0 * log($first))}]
        lappend values [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    return [lrange $values 0 [expr {$count - 1}]]
}

proc tone {count bin amplitude {shape sin}} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set angle [expr {2.0 * $::pi * $bin * $index / $count}]
        lappend values [expr {$amplitude * [tcl::mathfunc::$shape $angle]}]
    }
    return $values
}

proc add {args} {
    set total [lindex $args 0]
    foreach record [lrange $args 1 end] {
        set sum {}
        foreach a $total b $record {
            lappend sum [expr {$a + $b}]
        }
        set total $sum
    }
    return $total
}

proc scale {record factor} {
    set result {}
    foreach value $record {
        lappend result [expr {$factor * $value}]
    }
    return $result
}

# REFERENCE POWERS
# Goertzel on the mean-free record under sin^2, the same Hann window written another way,
# scaled to one-sided power with the window's sum of squares 3N/8.
proc reference_powers {samples bins} {
    set count [llength $samples]
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set windowed {}
    set index 0
    foreach value $samples {
        lappend windowed [expr {($value - $mean) * sin($::pi * $index / $count) ** 2}]
        incr index
    }
    set powers [dict create]
    foreach bin $bins {
        set coefficient [expr {2.0 * cos(2.0 * $::pi * $bin / $count)}]
        set previous 0.0
        set older 0.0
        foreach value $windowed {
            set next [expr {$value + $coefficient * $previous - $older}]
            set older $previous
            set previous $next
        }
        set magnitude [expr {$previous ** 2 + $older ** 2 - $coefficient * $previous * $older}]
        dict set powers $bin [expr {2.0 * $magnitude / ($count * 3.0 * $count / 8.0)}]
    }
    return $powers
}

proc near {value target tolerance} {
    if {abs($value - $target) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $target"
}

# SHARED RECORDS
# 2^14 samples at 5.12 MHz put the 20 kHz band in bins 1 to 64, and the tone in bin 13.
# The measurements are held against the noise's own in-band power from the reference,
# not against its expectation, which this record misses by 0.8 dB.
set fs 5.12e6
set band 20e3
set length 16384
set noise [gaussian $length 0.004 12345]
set bins {}
for {set bin 1} {$bin <= 64} {incr bin} {
    lappend bins $bin
}
set reference [reference_powers $noise $bins]
set inband_reference 0.0
set noise_reference 0.0
dict for {bin power} $reference {
    set inband_reference [expr {$inband_reference + $power}]
    if {$bin >= 3 && abs($bin - 13) > 1} {
        set noise_reference [expr {$noise_reference + $power}]
    }
}

# FFT
test spectrum-fft-cosine {a cosine of amplitude 0.75 in bin 3 of 64 gives X[3] = X[61] = 24} -body {
    lassign [spectrum::fft [tone 64 3 0.75 cos]] real imaginary
    format "%.6f %.6f %.6f" [lindex $real 3] [lindex $real 61] [expr {abs([lindex $real 4])}]
} -result {24.000000 24.000000 0.000000}

test spectrum-fft-sine {a sine gives -j A N / 2 in its bin and +j A N / 2 in the mirror} -body {
    lassign [spectrum::fft [tone 64 3 0.75]] real imaginary
    format "%.6f %.6f" [lindex $imaginary 3] [lindex $imaginary 61]
} -result {-24.000000 24.000000}

test spectrum-fft-length {48 samples are not a power of two} -body {
    spectrum::fft [lrepeat 48 0.0]
} -returnCodes error -match glob -result {*48 samples is not a power of two*}

test spectrum-fft-nan {a NaN in the record fails} -body {
    spectrum::fft [lreplace [lrepeat 64 0.0] 9 9 NaN]
} -returnCodes error -match glob -result {*sample 9 is 'NaN', not a number*}

# TONE BIN
test spectrum-tone-bin-1k {1 kHz in 2^16 samples at 5.12 MHz is bin 13, 1015.625 Hz} -body {
    set bin [spectrum::tone_bin 65536 5.12e6 1000]
    list $bin [expr {$bin * 5.12e6 / 65536}]
} -result {13 1015.625}

test spectrum-tone-bin-up {14.2 bins is nearest to even bin 14 and moves up to 15} -body {
    spectrum::tone_bin 65536 5.12e6 [expr {14.2 * 78.125}]
} -result 15

test spectrum-tone-bin-down {13.9 bins is nearest to even bin 14 and moves down to 13} -body {
    spectrum::tone_bin 65536 5.12e6 [expr {13.9 * 78.125}]
} -result 13

test spectrum-tone-bin-tie {exactly bin 14 lies as near to 13 as to 15 and takes the lower} -body {
    spectrum::tone_bin 65536 5.12e6 1093.75
} -result 13

test spectrum-tone-bin-nyquist {3 MHz lies above fs/2} -body {
    spectrum::tone_bin 65536 5.12e6 3e6
} -returnCodes error -match glob -result {*outside 0 to 32768*}

test spectrum-tone-bin-dc {0 Hz has no odd bin above DC} -body {
    spectrum::tone_bin 65536 5.12e6 0
} -returnCodes error -match glob -result {*outside 0 to 32768*}

# SNDR
test spectrum-sndr-noise {a 0.5 sine in bin 13 over seeded noise reads the reference SNDR within 0.5 dB} -body {
    set result [spectrum::sndr [add [tone $length 13 0.5] $noise] $fs $band 13]
    near [dict get $result sndr_db] [expr {10.0 * log10(0.125 / $noise_reference)}] 0.5
} -result ok

test spectrum-sndr-fields {the tone reads -6.02 dBFS, the noise its reference rms, over bins 3 to 64} -body {
    set result [spectrum::sndr [add [tone $length 13 0.5] $noise] $fs $band 13]
    list [format %.2f [dict get $result signal_dbfs]] \
        [near [dict get $result noise_rms] [expr {sqrt($noise_reference)}] [expr {0.01 * sqrt($noise_reference)}]] \
        [dict get $result first_bin] [dict get $result last_bin] [dict get $result noise_bins]
} -result {-6.02 ok 3 64 59}

test spectrum-sndr-double {twice the amplitude over the same noise reads 6.02 dB more} -body {
    set small [spectrum::sndr [add [tone $length 13 0.5] $noise] $fs $band 13]
    set large [spectrum::sndr [add [tone $length 13 1.0] $noise] $fs $band 13]
    near [expr {[dict get $large sndr_db] - [dict get $small sndr_db]}] 6.02 0.2
} -result ok

# A spur of 1e-3 in bin 255 counts. Spurs in bins 258 and 1 and an offset do not, so the
# SNDR is 20 log10(0.5 / 1e-3).
test spectrum-sndr-edges {at 2^16 samples the band ends at bin 256 and bins 0 to 2 are left out} -body {
    set count 65536
    set record [add [tone $count 13 0.5] [tone $count 255 1e-3 cos] [tone $count 258 1e-2] \
        [tone $count 1 0.1] [lrepeat $count 0.3]]
    set result [spectrum::sndr $record $fs $band 13]
    list [format %.3f [dict get $result sndr_db]] [dict get $result last_bin]
} -result {53.979 256}

test spectrum-sndr-above-band {a tone in bin 65 lies above the 20 kHz band of 2^14 samples} -body {
    spectrum::sndr [lrepeat $length 0.0] $fs $band 65
} -returnCodes error -match glob -result {*tone bin 65 and its neighbours must lie within bins 3 to 64*}

test spectrum-sndr-dc {a tone in bin 2 lies in the DC bins} -body {
    spectrum::sndr [lrepeat $length 0.0] $fs $band 2
} -returnCodes error -match glob -result {*tone bin 2 and its neighbours*}

test spectrum-sndr-not-number {a word in the record fails} -body {
    spectrum::sndr [lreplace [tone $length 13 0.5] 100 100 0.4O1] $fs $band 13
} -returnCodes error -match glob -result {*sample 100 is '0.4O1', not a number*}

test spectrum-sndr-short {the six cycles of a short record are not a power of two} -body {
    spectrum::sndr [spectrum::read_record [file join $cases spectrum_short.txt] bit] $fs $band 13
} -returnCodes error -match glob -result {*6 samples is not a power of two*}

# IN-BAND RMS
test spectrum-inband-reference {the seeded noise reads the reference rms of bins 1 to 64 within 1%} -body {
    near [spectrum::inband_rms $noise $fs $band] [expr {sqrt($inband_reference)}] [expr {0.01 * sqrt($inband_reference)}]
} -result ok

# One record of 2^16 samples spreads by about 4.4% rms (one sigma) around the expectation,
# so the power of four records is averaged. They read 11.39 uV, 1.5% high.
test spectrum-inband-osr {127 uV a sample reads 11.2 uV in band at OSR 128 within 5%} -body {
    set power 0.0
    foreach seed {1 2 3 4} {
        set power [expr {$power + [spectrum::inband_rms [gaussian 65536 127e-6 $seed] $fs $band] ** 2 / 4.0}]
    }
    near [expr {sqrt($power)}] [expr {127e-6 / sqrt(128.0)}] [expr {0.05 * 127e-6 / sqrt(128.0)}]
} -result ok

test spectrum-inband-double {twice the noise reads twice the rms} -body {
    set single [spectrum::inband_rms $noise $fs $band]
    set double [spectrum::inband_rms [scale $noise 2.0] $fs $band]
    format %.4f [expr {$double / $single}]
} -result 2.0000

test spectrum-inband-nyquist {a band at fs/2 fails} -body {
    spectrum::inband_rms $noise $fs 2.56e6
} -returnCodes error -match glob -result {*no bin between 0 and the Nyquist bin*}

# DENSITY
test spectrum-density-full-scale {a sine of amplitude 1 in bin 5 of 1024 reads 0 dBFS, its side bins -6.02} -body {
    set pairs [spectrum::density [tone 1024 5 1.0] $fs]
    lassign [lindex $pairs 5] frequency level
    list [llength $pairs] [format %.1f $frequency] [near $level 0.0 0.001] \
        [format %.3f [lindex $pairs 4 1]] [format %.3f [lindex $pairs 6 1]]
} -result {513 25000.0 ok -6.021 -6.021}

test spectrum-density-half {amplitude 0.5 reads -6.02 dBFS} -body {
    format %.3f [lindex [spectrum::density [tone 1024 5 0.5] $fs] 5 1]
} -result -6.021

# RECORD FILES
test spectrum-read-bits {bits come back as -1 and +1, in cycle order} -body {
    spectrum::read_record [file join $cases spectrum_short.txt] bit
} -result {1 -1 -1 1 1 -1}

test spectrum-read-v2 {the v2 column comes back as written} -body {
    spectrum::read_record [file join $cases spectrum_short.txt] v2
} -result {-0.0310 -0.0187 0.0066 0.0243 -0.0021 -0.0154}

test spectrum-read-missing {a missing record file fails} -body {
    spectrum::read_record [file join $cases no_such_record.txt] bit
} -returnCodes error -match glob -result {*no record file*}

test spectrum-read-garbled {a letter O in v1 fails, whatever column is asked} -body {
    spectrum::read_record [file join $cases spectrum_garbled.txt] bit
} -returnCodes error -match glob -result {*line 4 holds '-0.02O8', not a number*}

test spectrum-read-bit {a bit of 2 fails} -body {
    spectrum::read_record [file join $cases spectrum_bit.txt] v1
} -returnCodes error -match glob -result {*line 3 has a bit of '2'*}

test spectrum-read-order {cycle 3 ahead of cycle 2 fails} -body {
    spectrum::read_record [file join $cases spectrum_order.txt] bit
} -returnCodes error -match glob -result {*line 3 holds cycle 3 where cycle 2 was due*}

test spectrum-read-fields {a line of three fields fails} -body {
    spectrum::read_record [file join $cases spectrum_fields.txt] bit
} -returnCodes error -match glob -result {*line 2 is not 'cycle bit v1 v2'*}

test spectrum-read-empty {a file of comments alone fails} -body {
    spectrum::read_record [file join $cases spectrum_empty.txt] bit
} -returnCodes error -match glob -result {*holds no samples*}

test spectrum-read-column {a column other than bit, v1 or v2 fails} -body {
    spectrum::read_record [file join $cases spectrum_short.txt] cycle
} -returnCodes error -match glob -result {*no column cycle*}

cleanupTests
