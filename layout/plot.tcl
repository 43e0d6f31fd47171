# Generates doc/plots/CELL_layout.png from build/layout/CELL.mag, under Magic in batch, for
# the cell named after the script on Magic's command line (integ1 when none is).
# Magic's own plot pnm draws only the n-well under -dnull, so the flattened cell is read
# back here and drawn in ImageMagick's drawing language.
set root [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build layout]
set cell [lindex $argv [expr {[lsearch -glob $argv *plot.tcl] + 1}]]
if {$cell eq ""} { set cell integ1 }
set picture [file join $root doc plots ${cell}_layout.png]
cd $folder

# FLATTEN
load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat
save ${cell}_flat

# LAYERS
# Drawn from the bottom up, each as a translucent fill.
set styles {
    nwell     {#c8b878 0.35}
    diff      {#2e9a3e 0.55}
    poly      {#c8302c 0.55}
    locali    {#7a4aa8 0.35}
    metal1    {#2f6fd0 0.35}
    metal2    {#d08a20 0.35}
    metal3    {#1fa3a3 0.30}
    mimcap    {#b03ab0 0.30}
    metal4    {#6e6e10 0.25}
    metal5    {#8a4a20 0.30}
}
array set kind {
    ndiff diff pdiff diff ndiffc diff pdiffc diff psubdiff diff nsubdiff diff
    psubdiffcont diff nsubdiffcont diff polycont poly mimcapcontact mimcap
}

set channel [open ${cell}_flat.mag]
set text [read $channel]
close $channel

set layer ""
array set boxes {}
set left 1e12; set bottom 1e12; set right -1e12; set top -1e12
foreach line [split $text \n] {
    if {[regexp {^<< (\S+) >>} $line -> name]} {
        set layer [expr {[info exists kind($name)] ? $kind($name) : $name}]
        continue
    }
    if {![dict exists $styles $layer] || ![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
        continue
    }
    lappend boxes($layer) [list $x1 $y1 $x2 $y2]
    set left [expr {min($left, $x1)}]; set right [expr {max($right, $x2)}]
    set bottom [expr {min($bottom, $y1)}]; set top [expr {max($top, $y2)}]
}
if {![info exists boxes(metal1)]} {
    error "no metal1 in the flattened $cell"
}

# DRAWING
set width 900
set margin 10
set scale [expr {($width - 2.0 * $margin) / ($right - $left)}]
set height [expr {int(($top - $bottom) * $scale + 2 * $margin)}]
set out [list "viewbox 0 0 $width $height" "fill white rectangle 0,0 $width,$height" "stroke none"]
dict for {layer style} $styles {
    if {![info exists boxes($layer)]} { continue }
    lassign $style colour opacity
    lappend out "fill '$colour' fill-opacity $opacity"
    foreach box $boxes($layer) {
        lassign $box x1 y1 x2 y2
        set px1 [format %.1f [expr {$margin + ($x1 - $left) * $scale}]]
        set px2 [format %.1f [expr {$margin + ($x2 - $left) * $scale}]]
        set py1 [format %.1f [expr {$margin + ($top - $y2) * $scale}]]
        set py2 [format %.1f [expr {$margin + ($top - $y1) * $scale}]]
        lappend out "rectangle $px1,$py1 $px2,$py2"
    }
}
set drawing [file join $folder ${cell}_layout.mvg]
set channel [open $drawing w]
puts $channel [join $out \n]
close $channel

file mkdir [file dirname $picture]
exec magick mvg:$drawing -strip -depth 8 -colors 64 $picture
quit -noprompt
