source [file join [file dirname [file normalize [info script]]] trim.tcl]
source [file join [file dirname [file normalize [info script]]] swing_gain.tcl]
source [file join [file dirname [file normalize [info script]]] sweep_bench.tcl]

set corners {tt ss_cold ss_hot ff_hot}
set colours {tt #1f5fa8 ss_cold #2a9d4a ss_hot #c4432b ff_hot #8a4fb0}

# DATA
proc gain_series {folder corner} {
    set channel [open [file join $folder spec ota1_gain $corner ota1_gain.log]]
    set text [read $channel]
    close $channel
    set points {}
    foreach point [swing::curve [swing::read_levels $text]] {
        lassign $point level gain
        if {$gain > 1 && abs($level) <= 1.0} {
            lappend points [list $level [expr {20.0 * log10($gain)}]]
        }
    }
    # the walk passes each level twice; plot the upward pass, which covers the whole range
    set upward {}
    set previous ""
    foreach point $points {
        if {$previous ne "" && [lindex $point 0] > [lindex $previous 0]} {
            lappend upward $point
        }
        set previous $point
    }
    return $upward
}

proc trim_series {folder corner} {
    set points {}
    dict for {code current} [trim::read_sweep [file join $folder spec trim $corner sweep.txt]] {
        lappend points [list $code $current]
    }
    return [lsort -integer -index 0 $points]
}

# Pairs of {frequency dBFS} above DC from the model's spectrum.txt.
proc spectrum_series {path} {
    if {![file readable $path]} {
        error "plot: no spectrum file $path"
    }
    set points {}
    set previous -1.0
    foreach {row line} [table::lines $path] {
        if {[catch {llength $line} count] || $count != 2
                || ![spectrum::is_number [lindex $line 0]] || ![spectrum::is_number [lindex $line 1]]} {
            error "plot: $path line $row is not 'frequency dbfs': $line"
        }
        lassign $line frequency level
        if {$frequency <= $previous} {
            error "plot: $path line $row does not rise in frequency: $line"
        }
        set previous $frequency
        if {$frequency > 0} {
            lappend points [list [expr {double($frequency)}] [expr {double($level)}]]
        }
    }
    if {[llength $points] < 2} {
        error "plot: $path holds [llength $points] bins above DC"
    }
    return $points
}

# The corner whose sndr log prints the lowest sndr_db, as {corner sndr_db}; of two equal, the first given.
proc worst_sndr {logs} {
    set worst ""
    foreach {corner path} $logs {
        if {![file readable $path]} {
            error "plot: no log $path"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {[catch {spice::value $text sndr_db} value]} {
            error "plot: $path prints no sndr_db"
        }
        if {$worst eq "" || $value < [lindex $worst 1]} {
            set worst [list $corner $value]
        }
    }
    if {$worst eq ""} {
        error "plot: no sndr log given"
    }
    return $worst
}

# The supply of a run, from the .param vdd line of the header that signoff wrote into its folder.
proc corner_vdd {path} {
    if {![file readable $path]} {
        error "plot: no header $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase {^\.param\s+vdd\s*=\s*(\S+)\s*$} $text -> vdd] || ![string is double -strict $vdd] || $vdd <= 0} {
        error "plot: $path sets no vdd"
    }
    return $vdd
}

# The settling step of step.txt, in ns from phase 2's rise through vdd / 2 and V differential, as a dict of
# points, held, final and settle_ns, measured as integ1_settle does.
proc step_series {path vdd {before 20e-9} {after 200e-9}} {
    lassign [settle::read_step $path $vdd] times vout start held
    set seconds [settle::measure $times $vout $start $settle::expected $held]
    set points {}
    foreach time $times value $vout {
        if {$time >= $start - $before && $time <= $start + $after} {
            lappend points [list [expr {($time - $start) * 1e9}] $value]
        }
    }
    return [dict create points $points held [settle::at $times $vout $held] final [lindex $vout end] \
        settle_ns [expr {$seconds * 1e9}]]
}

# PIXEL COLUMNS
# Keeps the highest and lowest point of each pixel column, so that a spectrum of 32k bins draws as a band.
proc envelope {coordinates} {
    set columns [dict create]
    foreach point $coordinates {
        lassign $point x y
        set column [expr {int(round($x))}]
        if {[dict exists $columns $column]} {
            lassign [dict get $columns $column] low high
            dict set columns $column [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
        } else {
            dict set columns $column [list $y $y]
        }
    }
    set result {}
    foreach column [lsort -integer [dict keys $columns]] {
        lassign [dict get $columns $column] low high
        lappend result [list $column $low]
        if {$high != $low} {
            lappend result [list $column $high]
        }
    }
    return $result
}

# 100, 1k, 10k, 1M for the ticks of a logarithmic axis.
proc tick_label {value} {
    foreach {factor suffix} {1e6 M 1e3 k} {
        if {abs($value) >= $factor} {
            return "[format %g [expr {$value / $factor}]]$suffix"
        }
    }
    return [format %g $value]
}

# LINE CHART IN IMAGEMAGICK'S DRAWING LANGUAGE
# Options: xlog (decades on x, xstep unused), xmarks (vertical marks as value label pairs) and dots (a dot
# on every point). Values outside the ranges are drawn on the frame.
proc chart {path title xlabel ylabel xrange yrange series marks {options {}}} {
    lassign $xrange x0 x1 xstep
    lassign $yrange y0 y1 ystep
    set xlog [expr {[dict exists $options xlog] && [dict get $options xlog]}]
    set xmarks [expr {[dict exists $options xmarks] ? [dict get $options xmarks] : {}}]
    set dots [expr {[dict exists $options dots] && [dict get $options dots]}]
    set width 640
    set height 400
    set left 70
    set right 150
    set top 40
    set bottom 60
    set plot_w [expr {$width - $left - $right}]
    set plot_h [expr {$height - $top - $bottom}]
    set sx [list apply {{v x0 x1 left w log} {
        if {$log} {
            set v [expr {log10(max($v, $x0))}]
            set x0 [expr {log10($x0)}]
            set x1 [expr {log10($x1)}]
        }
        format %.1f [expr {$left + (min(max(double($v), $x0), $x1) - $x0) / ($x1 - $x0) * $w}]
    }}]
    set sy [list apply {{v y0 y1 top h} {format %.1f [expr {$top + ($y1 - min(max(double($v), $y0), $y1)) / ($y1 - $y0) * $h}]}}]
    set base [expr {$top + $plot_h}]
    set out [list "viewbox 0 0 $width $height" "fill white rectangle 0,0 $width,$height" "font-size 12"]
    lappend out "fill black stroke none text [expr {$left}],16 '$title'"

    # GRID AND AXES
    if {$xlog} {
        set ticks {}
        for {set v $x0} {$v <= $x1 * (1 + 1e-9)} {set v [expr {$v * 10}]} {
            lappend ticks $v
        }
    } else {
        set ticks {}
        set count [expr {int(round(($x1 - $x0) / double($xstep)))}]
        for {set index 0} {$index <= $count} {incr index} {
            lappend ticks [expr {round(1e6 * ($x0 + $index * $xstep)) / 1e6}]
        }
    }
    foreach v $ticks {
        set x [{*}$sx $v $x0 $x1 $left $plot_w $xlog]
        lappend out "stroke #dddddd fill none line $x,$top $x,$base"
        lappend out "fill black stroke none text [expr {$x - 8}],[expr {$base + 18}] '[tick_label $v]'"
    }
    set count [expr {int(round(($y1 - $y0) / double($ystep)))}]
    for {set index 0} {$index <= $count} {incr index} {
        set v [expr {round(1e6 * ($y0 + $index * $ystep)) / 1e6}]
        set y [{*}$sy $v $y0 $y1 $top $plot_h]
        lappend out "stroke #dddddd fill none line $left,$y [expr {$left + $plot_w}],$y"
        lappend out "fill black stroke none text [expr {$left - 30}],[expr {$y + 4}] '[format %g $v]'"
    }
    lappend out "stroke black fill none rectangle $left,$top [expr {$left + $plot_w}],$base"
    lappend out "fill black stroke none text [expr {$left + $plot_w / 2 - 60}],[expr {$height - 18}] '$xlabel'"
    lappend out "fill black stroke none text 8,[expr {$top - 10}] '$ylabel'"
    foreach {value label} $marks {
        set y [{*}$sy $value $y0 $y1 $top $plot_h]
        lappend out "stroke black stroke-dasharray 6 4 fill none line $left,$y [expr {$left + $plot_w}],$y"
        lappend out "stroke-dasharray none fill black stroke none text [expr {$left + 6}],[expr {$y - 5}] '$label'"
    }
    set row 0
    foreach {value label} $xmarks {
        set x [{*}$sx $value $x0 $x1 $left $plot_w $xlog]
        lappend out "stroke black stroke-dasharray 6 4 fill none line $x,$top $x,$base"
        lappend out "stroke-dasharray none fill black stroke none text [expr {$x + 4}],[expr {$base - 10 - 16 * $row}] '$label'"
        incr row
    }

    # SERIES AND LEGEND
    set row 0
    foreach {name colour points} $series {
        set pixels {}
        foreach point $points {
            lassign $point vx vy
            lappend pixels [list [{*}$sx $vx $x0 $x1 $left $plot_w $xlog] [{*}$sy $vy $y0 $y1 $top $plot_h]]
        }
        if {[llength $pixels] > 2 * $plot_w} {
            set pixels [envelope $pixels]
        }
        set coordinates {}
        foreach pixel $pixels {
            lappend coordinates [join $pixel ,]
        }
        set stroke [expr {[llength $pixels] > $plot_w ? 1 : 2}]
        lappend out "stroke $colour stroke-width $stroke fill none polyline [join $coordinates { }]"
        if {$dots} {
            foreach pixel $pixels {
                lassign $pixel x y
                lappend out "stroke none fill $colour circle $x,$y [expr {$x + 3}],$y"
            }
        }
        set ly [expr {$top + 16 + 20 * $row}]
        lappend out "stroke $colour stroke-width 2 line [expr {$width - $right + 16}],$ly [expr {$width - $right + 40}],$ly"
        lappend out "stroke-width 1 fill black stroke none text [expr {$width - $right + 46}],[expr {$ly + 4}] '$name'"
        incr row
    }
    set channel [open $path w]
    puts $channel [join $out "\n"]
    close $channel
}

# The run folders of a bench at the given corners, every one of which must be there.
proc corner_folders {folder bench names} {
    set result {}
    foreach corner $names {
        set path [file join $folder spec $bench $corner]
        if {![file isdirectory $path]} {
            error "plot: no run of $bench at $corner in $path"
        }
        lappend result $corner $path
    }
    return $result
}

proc draw {kind folder path chosen} {
    global corners colours
    set series {}
    switch -- $kind {
        gain {
            foreach corner $corners {
                lappend series $corner [dict get $colours $corner] [gain_series $folder $corner]
            }
            chart $path "OTA1 incremental DC gain over the output swing (ota1_gain, schematic)" \
                "differential output (V)" "gain (dB)" {-1.0 1.0 0.25} {30 70 5} $series {54 "row limit 54 dB, inside +-0.85 V"}
        }
        trim {
            foreach corner $corners {
                lappend series $corner [dict get $colours $corner] [trim_series $folder $corner]
            }
            chart $path "First-OTA tail current against trim code (trim, schematic)" \
                "code" "tail current (uA)" {0 15 1} {20 65 5} $series {40 "target 40 uA"}
        }
        spectrum {
            set logs {}
            foreach {corner run} [corner_folders $folder sndr [expr {$chosen eq "" ? $corners : $chosen}]] {
                lappend logs $corner [file join $run command.log]
            }
            lassign [worst_sndr $logs] corner sndr
            set points {}
            foreach point [spectrum_series [file join $folder spec sndr $corner spectrum.txt]] {
                if {[lindex $point 0] >= 100} {
                    lappend points $point
                }
            }
            lappend series $corner [dict get $colours $corner] $points
            chart $path [format "Model output spectrum, -6 dBFS tone at 1 kHz, %s, SNDR %.1f dB (sndr)" $corner $sndr] \
                "frequency (Hz)" "level (dBFS)" {100 2.56e6 0} {-160 0 20} $series {} \
                {xlog 1 xmarks {20e3 "band edge 20 kHz"}}
        }
        level {
            foreach {corner run} [corner_folders $folder sndr_sweep [expr {$chosen eq "" ? {ss_hot ff_hot} : $chosen}]] {
                lappend series $corner [dict get $colours $corner] [sweep::read_levels [file join $run levels.txt]]
            }
            chart $path "Model SNDR in 20 kHz against the level of a 1 kHz tone (sndr_sweep)" \
                "input level (dBFS)" "SNDR (dB)" {-80 0 10} {0 100 10} $series {} {dots 1}
        }
        settle {
            set corner [expr {$chosen eq "" ? "ss_hot" : $chosen}]
            lassign [corner_folders $folder integ1_settle $corner] -> run
            set step [step_series [file join $run step.txt] [corner_vdd [file join $run header.spice]]]
            lappend series $corner [dict get $colours $corner] [dict get $step points]
            chart $path "First integrator settling step, extracted core, trimmed code (integ1_settle)" \
                "time from the 50% rise of phase 2 (ns)" "output (V differential)" {-20 200 20} {-0.6 0.8 0.2} $series \
                [list [dict get $step held] [format "held %.3f V" [dict get $step held]] \
                    [dict get $step final] [format "final %.3f V" [dict get $step final]]] \
                [list xmarks [list [dict get $step settle_ns] [format "0.1%% at %.1f ns" [dict get $step settle_ns]] \
                    80 "row limit 80 ns"]]
        }
        default {
            error "plot: the kind is gain, trim, spectrum, level or settle"
        }
    }
}

# A missing or garbled input stops the plot before anything is written.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3 || [llength $argv] > 4} {
        puts stderr "usage: plot.tcl KIND RUN_FOLDER OUTPUT.mvg ?CORNERS?"
        exit 1
    }
    lassign $argv kind folder path chosen
    file delete $path
    if {[catch {draw $kind $folder $path $chosen} message]} {
        puts stderr $message
        exit 1
    }
}
