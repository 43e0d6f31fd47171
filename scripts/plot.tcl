source [file join [file dirname [file normalize [info script]]] trim.tcl]
source [file join [file dirname [file normalize [info script]]] swing_gain.tcl]

set corners {tt ss_cold ss_hot ff_hot}
set colours {tt #1f5fa8 ss_cold #2a9d4a ss_hot #c4432b ff_hot #8a4fb0}

# DATA
proc gain_series {folder corner} {
    set channel [open [file join $folder spec ota1_gain $corner run.log]]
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

# LINE CHART IN IMAGEMAGICK'S DRAWING LANGUAGE
proc chart {path title xlabel ylabel xrange yrange series marks} {
    lassign $xrange x0 x1 xstep
    lassign $yrange y0 y1 ystep
    set width 640
    set height 400
    set left 70
    set right 150
    set top 40
    set bottom 60
    set plot_w [expr {$width - $left - $right}]
    set plot_h [expr {$height - $top - $bottom}]
    set sx [list apply {{v x0 x1 left w} {format %.1f [expr {$left + double($v - $x0) / ($x1 - $x0) * $w}]}}]
    set sy [list apply {{v y0 y1 top h} {format %.1f [expr {$top + double($y1 - $v) / ($y1 - $y0) * $h}]}}]
    set base [expr {$top + $plot_h}]
    set out [list "viewbox 0 0 $width $height" "fill white rectangle 0,0 $width,$height" "font-size 12"]
    lappend out "fill black stroke none text [expr {$left}],16 '$title'"

    # GRID AND AXES
    for {set v $x0} {$v <= $x1 + 1e-9} {set v [expr {$v + $xstep}]} {
        set x [{*}$sx $v $x0 $x1 $left $plot_w]
        lappend out "stroke #dddddd fill none line $x,$top $x,$base"
        lappend out "fill black stroke none text [expr {$x - 8}],[expr {$base + 18}] '[format %g $v]'"
    }
    for {set v $y0} {$v <= $y1 + 1e-9} {set v [expr {$v + $ystep}]} {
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

    # SERIES AND LEGEND
    set row 0
    foreach {name colour points} $series {
        set coordinates {}
        foreach point $points {
            lassign $point vx vy
            lappend coordinates "[{*}$sx $vx $x0 $x1 $left $plot_w],[{*}$sy $vy $y0 $y1 $top $plot_h]"
        }
        lappend out "stroke $colour stroke-width 2 fill none polyline [join $coordinates { }]"
        set ly [expr {$top + 16 + 20 * $row}]
        lappend out "stroke $colour stroke-width 2 line [expr {$width - $right + 16}],$ly [expr {$width - $right + 40}],$ly"
        lappend out "stroke-width 1 fill black stroke none text [expr {$width - $right + 46}],[expr {$ly + 4}] '$name'"
        incr row
    }
    set channel [open $path w]
    puts $channel [join $out "\n"]
    close $channel
}

lassign $argv kind folder path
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
    default {
        puts stderr "plot: the kind is gain or trim"
        exit 1
    }
}
