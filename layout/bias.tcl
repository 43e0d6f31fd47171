set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
cd $out
source [file join $root layout lib.tcl]

# NETLIST
readleaf bias [file join $root build xschem bias.spice]
set drawnset [dict create]

# One device of the netlist, drawn once: name, kind, finger width, L, fingers and its
# nets, gate first, or for a capacitor or resistor its two ends. W is split over the
# fingers.
proc part {device {fingers 1}} {
    global leaf drawnset
    if {![dict exists $leaf(bias) $device]} { error "bias: no device $device" }
    if {[dict exists $drawnset $device]} { error "bias: $device drawn twice" }
    dict set drawnset $device 1
    lassign [dict get $leaf(bias) $device] kind width length pins
    set w [ongrid [expr {$width / double($fingers)}]]
    if {abs($w * $fingers - $width) > 0.005 * $width} {
        error "bias: W $width of $device does not split into $fingers fingers"
    }
    if {$kind in {mim rhigh}} {
        return [list $device $kind $width $length {*}[lrange $pins 0 1]]
    }
    lassign $pins drain gate source body
    return [list $device $kind $w $length $fingers $gate $source $drain $body]
}

# devices whose names match a pattern, in the netlist's order
proc named {pattern} {
    global leaf
    set list {}
    foreach device [dict keys $leaf(bias)] {
        if {[regexp "^$pattern\$" $device]} { lappend list $device }
    }
    if {![llength $list]} { error "bias: no device matches $pattern" }
    return $list
}

# the drain net of a device
proc drain {device} {
    global leaf
    lindex [dict get $leaf(bias) $device] 3 0
}

# Units taken in a pattern: each letter names a group in the dict held by the variable
# groups (letter -> device names), whose units are used up in order.
proc take {letters name} {
    upvar 1 $name groups
    set list {}
    foreach letter $letters {
        if {![dict exists $groups $letter]} { error "bias: pattern letter $letter names no group" }
        set left [dict get $groups $letter]
        if {![llength $left]} { error "bias: pattern asks for more units of $letter than the netlist has" }
        lappend list [part [lindex $left 0]]
        dict set groups $letter [lrange $left 1 end]
    }
    return $list
}

proc spent {groups} {
    dict for {letter left} $groups {
        if {[llength $left]} { error "bias: pattern leaves [llength $left] units of $letter" }
    }
}

# DRAWING CHOICES
# Fingers of the wide devices; the rest are one finger.
set fingers {Mdiode_vcmb 4 Msource_vcmb1 2 Msource_vcmb2 2 Mcascode_vbpc 2}
proc drawn {device} {
    global fingers
    if {[dict exists $fingers $device]} { return [part $device [dict get $fingers $device]] }
    return [part $device]
}

startcell bias

# MIRRORS
# The OTA sinks are interdigitated with the diodes that set them, symmetric about the
# centre of the row.
set groups [dict create d [named {Mdiode[0-9]+}] 1 [named {Mout1_[0-9]+}] 2 [named {Mout2_[0-9]+}]]
row [take {1 d 1 2 1 d 1 1 d 1 2 1 d 1} groups]
spent $groups

set list {}
foreach device [named {Msink_.*}] { lappend list [drawn $device] }
foreach device [concat [named {Mdiode_vcmb}] [named {Mtriode_vbnc}] [named {Mload[0-9]+}]] {
    lappend list [drawn $device]
}
row $list

# TRIM SWITCHES AND SMALL N DEVICES
# The start-up device ends the row, so that no other net's track reaches it.
set list {}
foreach device [concat [named {Mswitch_.*}] [named {Mcascode_vbnc}] [named {Mlevel[0-9]+}] \
        [named {Mfollower[0-9]+}] [named {Mstart}]] {
    lappend list [drawn $device]
}
row $list

# P DEVICES OF THE LOOP AND THE REPLICAS
set list {}
foreach device [concat [named {Msense}] [named {Mreference}] [named {Mdiode_vbp}] [named {Msource_vcmb[0-9]+}] \
        [named {Msource_vbnc[0-9]+}] [named {Mtriode_vbpc}] [named {Mcascode_vbpc}]] {
    lappend list [drawn $device]
}
row $list

# TRIM DAC
# Five rows of thirteen units, point-symmetric about the centre unit, so that every bit
# and the fixed part share one centroid. F is the fixed part and a digit the bit. Each
# group is the set of units whose drain is the node that its switch connects, the
# switch of bit k being the one gated by TRIMk and the fixed one gated by VDD.
set dac {
    {F 3 F 2 F F 3 F F 1 F 3 F}
    {3 F 2 F 3 F 0 F 3 F 2 F 3}
    {F 3 F 2 F 1 F 1 F 2 F 3 F}
    {3 F 2 F 3 F 0 F 3 F 2 F 3}
    {F 3 F 1 F F 3 F F 2 F 3 F}
}
set units [named {M(fixed|bit[0-9])[0-9]+}]
set groups [dict create]
foreach switch [named {Mswitch_.*}] {
    lassign [dict get $leaf(bias) $switch] kind w l pins
    lassign $pins node gate
    if {[regexp {^TRIM([0-9])$} $gate -> bit]} {
        set letter $bit
    } elseif {$gate eq "VDD"} {
        set letter F
    } else {
        error "bias: switch $switch is gated by $gate"
    }
    set group {}
    foreach unit $units { if {[drain $unit] eq $node} { lappend group $unit } }
    dict set groups $letter $group
}
foreach letters $dac {
    row [take $letters groups]
}
spent $groups

# MASTER, TAIL AND COMMON UNITS
# Each row holds four master, four common and two tail units.
set groups [dict create M [named {Mmaster[0-9]+}] T [named {Mtail[0-9]+}] C [named {Mcommon[0-9]+}]]
for {set index 0} {$index < 5} {incr index} {
    row [take {M C M T C C T M C M} groups]
}
spent $groups

# RESISTORS
# Both strings stand side by side as upright bars of one kit cell, with a dummy at each
# end. Each bar's first pin leaves from its top end to a metal2 track above the bars,
# and its second from its bottom end to one below. The dummies' ends both go to VSS,
# so that LVS drops them as shorted, and the kit's guard ring taps the substrate.
proc resistors {devices} {
    global leaf rowtop tracks
    set bars {}
    set dummy [list VSS VSS]
    lappend bars $dummy
    foreach device $devices {
        lassign [part $device] name kind w l upper lower
        lappend bars [list $upper $lower]
        set width $w
        set length $l
    }
    lappend bars $dummy
    set count [llength $bars]
    set pitch 1.17
    set reach 54.3
    set half [expr {($count - 1) * $pitch / 2.0 + 1.175}]

    set lower {}
    set upper {}
    foreach bar $bars {
        lassign $bar top bottom
        if {$bottom ni $lower} { lappend lower $bottom }
        if {$top ni $upper} { lappend upper $top }
    }
    set y0 [expr {$rowtop + 1.3 + 0.8 * [llength $lower]}]
    set cx [expr {$half}]
    set cy [expr {$y0 + 55.16}]
    set variant [string map {. p} [format %.2f $width]]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_$variant \
        w $width l $length nx $count guard 1]
    load bias
    place $cell xstrings $cx $cy

    set top [expr {$cy + 55.16}]
    set lowextent [dict create]
    set highextent [dict create]
    set index 0
    foreach bar $bars {
        lassign $bar high low
        set x [expr {$cx + ($index - ($count - 1) / 2.0) * $pitch}]
        set ty [expr {$y0 - 0.9 - 0.8 * [lsearch $lower $low]}]
        rect metal1 [expr {$x - 0.115}] [expr {$cy - $reach + 0.1}] [expr {$x + 0.115}] $ty
        via1 $x $ty
        farthest lowextent $low $x
        set ty [expr {$top + 0.9 + 0.8 * [lsearch $upper $high]}]
        rect metal1 [expr {$x - 0.115}] [expr {$cy + $reach - 0.1}] [expr {$x + 0.115}] $ty
        via1 $x $ty
        farthest highextent $high $x
        incr index
    }
    foreach net $lower {
        set ty [expr {$y0 - 0.9 - 0.8 * [lsearch $lower $net]}]
        lappend tracks [list $net $ty metal2 [expr {[dict get $lowextent $net] + 0.25}]]
    }
    foreach net $upper {
        set ty [expr {$top + 0.9 + 0.8 * [lsearch $upper $net]}]
        lappend tracks [list $net $ty metal2 [expr {[dict get $highextent $net] + 0.25}]]
    }
    set rowtop [expr {$top + 0.9 + 0.8 * [llength $upper]}]
}
resistors [concat [named {Rmaster[0-9]+}] [named {Rcommon[0-9]+}]]

# VCMI DECOUPLING
set list {}
foreach device [named {Cvcmi[0-9]+}] { lappend list [part $device] }
row $list

# EVERY DEVICE DRAWN
foreach device [dict keys $leaf(bias)] {
    if {![dict exists $drawnset $device]} { error "bias: $device is not drawn" }
}

# LANES
# Inner nets take the lanes nearest the rows, and the ports the outer ones.
set inner {}
foreach track $tracks {
    set net [lindex $track 0]
    if {$net ni $ports(bias) && $net ni $inner} { lappend inner $net }
}
lanes bias [list $inner $ports(bias)]

# LABELS
labels bias $ports(bias)

finish bias
