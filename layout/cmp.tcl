set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
cd $out
source [file join $root layout lib.tcl]

# NETLISTS
readleaf cmp [file join $root build xschem cmp.spice]
set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
foreach card [cards [file join $library spice sky130_fd_sc_hd.spice]] {
    if {[string tolower [lindex $card 0]] eq ".subckt"} {
        set kitports([lindex $card 1]) [lrange $card 2 end]
    }
}

# DRAWING CHOICES
# Fingers and units of each device; W and L come from the netlist.
set drawn {
    MINP 2 2   MINN 2 2   MLNP 1 2   MLNN 1 2   MLPP 1 2   MLPN 1 2   MTAIL 1 1
}

proc part {device {index 1}} {
    global leaf drawn
    lassign [dict get $leaf(cmp) $device] kind width length pins
    set fingers 1
    set count 1
    foreach {d f n} $drawn {
        if {$d eq $device} { set fingers $f; set count $n }
    }
    set w [ongrid [expr {$width / double($fingers * $count)}]]
    if {abs($w * $fingers * $count - $width) > 0.005 * $width} {
        error "cmp $device: W $width does not split into $count units of $fingers fingers"
    }
    lassign $pins drain gate source body
    return [list ${device}_$index $kind $w $length $fingers $gate $source $drain $body]
}

startcell cmp
snap internal

# STANDARD CELLS
# The SR latch and the buffers in one row of kit cells between two taps, each branch
# from its own end: OP's buffers from the west, OM's from the east, flipped. Rails join
# the VDD and VSS lanes. The inner nets run on metal3 under the row, each pin dropping
# to its level on metal2, and OP and OM leave on metal1 tracks below those levels.
set order {x1 0 x3 0 x5 0 x6 1 x4 1 x2 1}
set rowy -6.0
set height 2.72    ;# unithd row
set pitch 0.8

# pin centres of a kit cell from its own labels, at the inputs' height
proc pinsof {cell} {
    global library
    set channel [open [file join $library mag $cell.mag]]
    set text [read $channel]
    close $channel
    set pins [dict create]
    foreach {all x1 y1 x2 y2 name} [regexp -all -inline -line \
            {^flabel locali \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $text] {
        if {$y1 == 221} {
            dict set pins $name [expr {($x1 + $x2) / 400.0}]
        }
    }
    if {![regexp {FIXED_BBOX 0 0 (\d+) (\d+)} $text -> width]} { error "$cell: no FIXED_BBOX" }
    dict set pins "" [expr {$width / 200.0}]
    return $pins
}

proc stdcell {cell name x flip} {
    set pins [pinsof $cell]
    set width [dict get $pins ""]
    box values [u [expr {$flip ? $x + $width : $x}]] [u $::rowy] [u [expr {$flip ? $x + $width : $x}]] [u $::rowy]
    if {$flip} {
        getcell $cell h child 0 0
    } else {
        getcell $cell child 0 0
    }
    identify $name
    set at [dict create]
    dict for {pin offset} $pins {
        if {$pin ne ""} {
            dict set at $pin [expr {$flip ? $x + $width - $offset : $x + $offset}]
        }
    }
    return [list [expr {$x + $width}] $at]
}

set tap sky130_fd_sc_hd__tapvpwrvgnd_1
set x 0.0
lassign [stdcell $tap xtap1 $x 0] x
set stdpins {}    ;# net x
foreach {instance flip} $order {
    set name [string range $instance 1 end]
    if {![dict exists $others(cmp) $name]} { error "cmp: no cell $instance" }
    lassign [dict get $others(cmp) $name] cell nets
    lassign [stdcell $cell $instance $x $flip] x at
    foreach pin $kitports($cell) net $nets {
        if {[dict exists $at $pin]} { lappend stdpins [list $net [dict get $at $pin]] }
    }
}
lassign [stdcell $tap xtap2 $x 0] stdright

# Each pin: a contact from the cell's local interconnect, then a via1 whose pads run
# north-south, because pins of one cell are only 0.46 um apart.
set piny [expr {$rowy + 1.19}]
proc drop {x y bottom} {
    square viali $x $y 0.085
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# inner nets on levels, packed where their spans leave room
set inner [dict create]
foreach pin $stdpins {
    lassign $pin net px
    if {$net in {OP OM VDD VSS}} { continue }
    dict lappend inner $net $px
}
set used {}
set level [dict create]
foreach net [dict keys $inner] {
    set low [tcl::mathfunc::min {*}[dict get $inner $net]]
    set high [tcl::mathfunc::max {*}[dict get $inner $net]]
    dict set level $net [firstfit used $low $high 0.8]
}
dict for {net xs} $inner {
    set ty [expr {$rowy - 0.8 - $pitch * [dict get $level $net]}]
    foreach px $xs {
        drop $px $piny [expr {$ty - 0.19}]
        via2 $px $ty
    }
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    rect metal3 [expr {$low - 0.19}] [expr {$ty - 0.19}] [expr {$high + 0.19}] [expr {$ty + 0.19}]
    set stdtrack($net) [list $low $high $ty]
}

# OP and OM below the inner levels, two levels apart and both as long as the row, and
# the rails at their own height
set ty [expr {$rowy - 0.8 - $pitch * [llength $used]}]
foreach pin $stdpins {
    lassign $pin net px
    if {$net ni {OP OM}} { continue }
    drop $px $piny $ty
    via1 $px $ty
    lappend tracks [list $net $ty metal1 $stdright]
    set ty [expr {$ty - 2 * $pitch}]
}
lappend tracks [list VSS $rowy metal1 0.5] [list VDD [expr {$rowy + $height}] metal1 0.5]

# TRANSISTOR ROWS
# From the bottom: the P cross pair between its resets, the N cross pair, the input
# pair and the tail. Each pair is ABBA, and the tail has a row to itself at the top,
# so that the clock's track lies beyond the input tracks.
# The two tracks of a pair on one layer of one row are drawn to the same length, and
# the pair that lies nearer the row alternates between the two cross-pair rows, so that
# both nodes of a pair carry the same wiring. A quiet track parts OP from OM and XP from
# XN, because coupling between OP and OM gives the latch a memory of its last decision.
set rowtop 0.0
set pairs {OP OM XP XN INP INN}

proc balanced {args} {
    global tracks pairs
    set start [llength $tracks]
    row {*}$args
    set extent [dict create]
    foreach track [lrange $tracks $start end] {
        lassign $track net y layer east
        farthest extent [list $layer $net] $east
    }
    foreach {one other} $pairs {
        foreach layer {metal1 metal2} {
            if {[dict exists $extent [list $layer $one]] != [dict exists $extent [list $layer $other]]} {
                error "cmp: $one and $other are not both on $layer in a row"
            }
        }
    }
    for {set index $start} {$index < [llength $tracks]} {incr index} {
        lassign [lindex $tracks $index] net y layer east
        set at [lsearch -exact $pairs $net]
        if {$at < 0} { continue }
        set mate [lindex $pairs [expr {$at ^ 1}]]
        set east [expr {max($east, [dict get $extent [list $layer $mate]])}]
        lset tracks $index [list $net $y $layer $east]
    }
}

balanced [list [part MRXP] [part MROP] [part MLPN 1] [part MLPP 1] [part MLPP 2] [part MLPN 2] \
               [part MROM] [part MRXN]] {XP OP VDD OM XN} {OP CLKC OM}
balanced [list [part MLNP 1] [part MLNN 1] [part MLNN 2] [part MLNP 2]] {XN OM VSS OP XP} {OM - OP}
balanced [list [part MINN 1] [part MINP 1] [part MINP 2] [part MINN 2]] {XP VSS XN TAIL}
balanced [list [part MTAIL]] {TAIL VSS}

# LANES
# The latch's nodes nearest the rows, with XP and XN between the OP and OM lanes, the
# supplies and the tail between them and the inputs, and the clock farthest.
lanes cmp {{OP XP XN OM} {TAIL VDD VSS} {INP INN} {CLKC}}

# Each track of a pair reaches west as far as its mate's lane, so that the nearer net's
# tracks are as long as the farther one's.
foreach track $tracks {
    lassign $track net y layer
    set at [lsearch -exact $pairs $net]
    if {$at < 0} { continue }
    set mate [lindex $pairs [expr {$at ^ 1}]]
    if {$lane($mate) >= $lane($net)} { continue }
    set half [expr {$layer eq "metal1" ? 0.2 : 0.25}]
    rect $layer [expr {$lane($mate) - 0.3}] [expr {$y - $half}] [expr {$lane($net) - 0.3}] [expr {$y + $half}]
}

# LABELS
# D and DB are labelled on their tracks under the standard cells.
labels cmp [lsearch -all -inline -not -regexp $ports(cmp) {^(D|DB)$}]
foreach net {D DB} {
    if {![info exists stdtrack($net)]} { error "cmp: port $net is not drawn" }
    lassign $stdtrack($net) low high ty
    box values [u [expr {$low - 0.19}]] [u [expr {$ty - 0.19}]] [u [expr {$low + 0.19}]] [u [expr {$ty + 0.19}]]
    label $net c metal3
    port make [expr {[lsearch $ports(cmp) $net] + 1}]
}

finish cmp
