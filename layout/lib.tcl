# NETLISTS
# Continuation lines are joined, and the subcircuit header that xschem writes as a
# comment is kept.
proc cards {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    set cards {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "+*" $line]} {
            if {![llength $cards]} { error "$file: continuation before any card" }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } elseif {[string match -nocase "\\*\\*.subckt *" $line]} {
            lappend cards [string range $line 2 end]
        } elseif {$line ne "" && ![string match "\\**" $line]} {
            lappend cards $line
        }
    }
    return $cards
}

proc parameter {card key} {
    foreach word $card {
        if {[regexp -nocase "^${key}=(\[0-9.eE+-\]+)$" $word -> value]} {
            return $value
        }
    }
    error "no $key in: $card"
}

array set model {
    nfet sky130_fd_pr__nfet_01v8      pfet sky130_fd_pr__pfet_01v8
    nlvt sky130_fd_pr__nfet_01v8_lvt  plvt sky130_fd_pr__pfet_01v8_lvt
    mim  sky130_fd_pr__cap_mim_m3_1   rhigh sky130_fd_pr__res_high_po
}
foreach {kind name} [array get model] { set kindof($name) $kind }

# A leaf cell's ports into ports(CELL), and its kit devices into leaf(CELL) as
# name -> {kind W L pins}, in the netlist's order. Other instances go to
# others(CELL) as name -> {subcircuit pins}.
proc readleaf {cell file} {
    global leaf ports others kindof
    set leaf($cell) {}
    set others($cell) {}
    foreach card [cards $file] {
        set first [string tolower [lindex $card 0]]
        if {$first eq ".subckt"} {
            set ports($cell) [lrange $card 2 end]
            continue
        }
        if {![string match x* $first]} { continue }
        set at [lsearch -glob $card sky130_fd_pr__*]
        if {$at < 0} {
            set end [lsearch -regexp $card {=}]
            if {$end < 0} { set end [llength $card] }
            dict set others($cell) [string range [lindex $card 0] 1 end] \
                [list [lindex $card [expr {$end - 1}]] [lrange $card 1 [expr {$end - 2}]]]
            continue
        }
        if {![info exists kindof([lindex $card $at])]} { error "$file: unknown device in: $card" }
        set kind $kindof([lindex $card $at])
        set pins [lrange $card 1 [expr {$at - 1}]]
        set count [expr {$kind in {mim} ? 2 : ($kind eq "rhigh" ? 3 : 4)}]
        if {[llength $pins] != $count} { error "$file: pins of: $card" }
        foreach key {m mult MF} {
            if {![catch {parameter $card $key} value] && $value != 1} { error "$file: multiplied device: $card" }
        }
        dict set leaf($cell) [string range [lindex $card 0] 1 end] \
            [list $kind [parameter $card W] [parameter $card L] $pins]
    }
    if {![info exists ports($cell)] || ![dict size $leaf($cell)]} {
        error "$file: no subcircuit or no devices"
    }
}

# A SPICE level of leaf instances and capacitor units (an integrator): its ports into
# blockports, the instances into instances as name -> {cell nets}, and the units into
# units as {upper lower} -> names, with their W and L in unitw and unitl.
proc readlevel {name file} {
    global model leaf ports instances units blockports unitw unitl
    set instances [dict create]
    set units [dict create]
    foreach card [cards $file] {
        set first [string tolower [lindex $card 0]]
        if {$first eq ".subckt"} {
            set blockports [lrange $card 2 end]
            continue
        }
        if {![string match x* $first]} { continue }
        if {[lsearch -exact $card $model(mim)] == 3} {
            dict lappend units [lrange $card 1 2] [lindex $card 0]
            set unitw [parameter $card W]
            set unitl [parameter $card L]
            continue
        }
        set cell [lindex $card end]
        if {![info exists leaf($cell)]} { error "$name: unknown cell in: $card" }
        set nets [lrange $card 1 end-1]
        if {[llength $nets] != [llength $ports($cell)]} { error "$name: pins of: $card" }
        dict set instances [lindex $card 0] [list $cell $nets]
    }
}

# the net that a pin of an instance reaches; inner nets take the instance name
proc net {instance pin} {
    global instances ports
    lassign [dict get $instances $instance] cell nets
    set at [lsearch -exact $ports($cell) $pin]
    if {$at < 0} { return ${instance}_$pin }
    return [lindex $nets $at]
}

# GRID AND PAINT
# Coordinates are in um and land on the 5 nm grid of the kit.
proc u {x} { expr {int(round($x * 200.0))} }
proc ongrid {x} { expr {round($x * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { square metal1 $x $y 0.18; square metal2 $x $y 0.18; square via1 $x $y 0.13 }
proc via2 {x y} { square metal2 $x $y 0.19; square metal3 $x $y 0.19; square via2 $x $y 0.14 }
proc via3 {x y} { square metal3 $x $y 0.21; square metal4 $x $y 0.21; square via3 $x $y 0.16 }
proc via4 {x y} { square metal4 $x $y 0.64; square metal5 $x $y 0.8; square via4 $x $y 0.59 }

# KIT DEVICES
# The cell being drawn is the one named by topcell, which gencell leaves.
array set made {}

proc kitcell {kind args} {
    global model made topcell
    set key [concat $kind $args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::$model($kind) {*}$args]
        load $topcell
    }
    return $made($key)
}

proc place {cell name x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0
    identify $name
}

proc startcell {name} {
    global topcell
    set topcell $name
    cellname create $name
    load $name
    box values 0 0 0 0
}

# One unit of a device of an instance: name, kind, finger width, L, fingers and its
# nets. The list drawn holds {cell device fingers units} for each split device.
proc unit {instance device {index 1}} {
    global instances leaf drawn
    set cell [lindex [dict get $instances $instance] 0]
    lassign [dict get $leaf($cell) $device] kind width length pins
    set fingers 1
    set count 1
    foreach {c d f n} $drawn {
        if {$c eq $cell && $d eq $device} { set fingers $f; set count $n }
    }
    set w [ongrid [expr {$width / double($fingers * $count)}]]
    if {abs($w * $fingers * $count - $width) > 0.005 * $width} {
        error "$instance $device: W $width does not split into $count units of $fingers fingers"
    }
    lassign $pins drain gate source body
    set nets {}
    foreach pin [list $gate $source $drain $body] { lappend nets [net $instance $pin] }
    return [list ${instance}_${device}_$index $kind $w $length $fingers {*}$nets]
}

# CAPACITOR UNITS
# The top-plate contact is a strip at the west edge of the capm (ccov), because Magic
# extracts metal4 over the capm as metal4 to metal3 overlap, which a full contact turns
# into about 11 fF between the plates of an 11 um unit. The strip is at least 0.75 um
# wide, because narrower ones lose their via3 cuts to the cut grid wherever it falls.
# The bottom plate is reached on the kit's via3 strip east of the capm.
proc coverage {w} { expr {int(ceil(75.0 / ($w - 0.4)))} }
proc mimcap {name w l x y} {
    place [kitcell mim w $w l $l ccov +[coverage $w]] $name [expr {$x + 0.73}] $y
}
proc topstrip {w x} {
    set west [expr {$x - $w / 2.0 + 0.195}]
    return [list $west [ongrid [expr {$west + ($w - 0.4) * [coverage $w] / 100.0 + 0.01}]]]
}
proc bottomstrip {w x} {
    return [list [expr {$x + $w / 2.0 + 1.16}] [expr {$x + $w / 2.0 + 1.64}]]
}

# AN INTEGRATOR'S ARRAY
# The units sit on a grid of spots above one metal4 bus a net, the buses from the bottom up
# above the rows. Spots -1 and ncolumns, and rows -1 and depth, are the dummy ring's.
# Sets busy (net -> bus y), arrayx and arrayy; the script sets pitchx and pitchy.
proc buses {nets} {
    global rowtop busy arrayx arrayy unitw unitl
    set busy [dict create]
    set y [expr {$rowtop + 2.5}]
    foreach net $nets {
        dict set busy $net $y
        set y [expr {$y + 2.4}]
    }
    set arrayx [expr {$unitw / 2.0 + 0.2}]
    set arrayy [expr {$y + 1.0 + $unitl / 2.0}]
}
proc spot {c r} {
    global arrayx arrayy pitchx pitchy
    list [expr {$arrayx + ($c + 1) * $pitchx}] [expr {$arrayy + ($r + 1) * $pitchy}]
}

# The dummy ring around ncolumns by depth units, each unit's plates joined on metal4 and
# the ring on metal3, tied to the VSS bus at its south-west corner.
proc dummyring {ncolumns depth} {
    global unitw unitl busy tracks
    set ring {}
    for {set c -1} {$c <= $ncolumns} {incr c} { lappend ring [list $c -1] }
    for {set r 0} {$r <= $depth} {incr r} { lappend ring [list $ncolumns $r] }
    for {set c [expr {$ncolumns - 1}]} {$c >= -1} {incr c -1} { lappend ring [list $c $depth] }
    for {set r [expr {$depth - 1}]} {$r >= 0} {incr r -1} { lappend ring [list -1 $r] }
    set index 0
    foreach place $ring {
        lassign [spot {*}$place] cx cy
        mimcap xdummy[incr index] $unitw $unitl $cx $cy
        lassign [topstrip $unitw $cx] t1 t2
        lassign [bottomstrip $unitw $cx] b1 b2
        rect metal4 $t1 [expr {$cy - 0.5}] $b2 [expr {$cy + 0.5}]
        lassign [spot {*}[lindex $ring [expr {$index % [llength $ring]}]]] nx ny
        rect metal3 [expr {min($cx, $nx) - 2.0}] [expr {min($cy, $ny) - 2.0}] \
            [expr {max($cx, $nx) + 2.0}] [expr {max($cy, $ny) + 2.0}]
    }
    lassign [spot -1 -1] cx cy
    set vy [dict get $busy VSS]
    rect metal3 [expr {$cx - 2.0}] [expr {$vy - 0.21}] [expr {$cx + 2.0}] $cy
    lappend tracks [list VSS $vy metal4 [expr {$cx + 0.5}]]
    via3 $cx $vy
}

# Each drop {net x y} runs on metal5 from a unit's plate contact down to its net's bus,
# and each bus becomes a track as far east as its last drop.
proc busdrops {drops} {
    global busy tracks
    set extent [dict create]
    foreach drop $drops {
        lassign $drop net x y
        set by [dict get $busy $net]
        rect metal5 [expr {$x - 0.8}] $by [expr {$x + 0.8}] $y
        via4 $x $by
        farthest extent $net [expr {$x + 0.64}]
    }
    dict for {net x} $extent {
        lappend tracks [list $net [dict get $busy $net] metal4 $x]
    }
}

# ROWS
# Gates are contacted on top only, so that every source and drain stripe runs down on
# metal1 to its own metal2 track under the row. Gate tracks are metal1 above the row.
# A capacitor in a row drops each plate to its track: the bottom plate on its own
# metal3, the top plate on metal4 to a via3 clear of the capm and then on metal3.
# Tracks reach west to the lane of their net, which is chosen once every pin is known.
set tracks {}     ;# net y layer x_east
set rowtop 0.0

proc mos {name kind w l nf gate source drain body x0 y0} {
    global sdpins gatepins
    set p [expr {$l + 0.29}]
    set halfx [expr {$nf * $p / 2.0 + 0.57}]
    if {[string index $kind 0] eq "p"} {
        set half [expr {($w + 1.31) / 2.0}]; set top 0.835; set pad 0.205
    } else {
        set half [expr {($w + 1.26) / 2.0}]; set top 0.785; set pad 0.16
    }
    set cx [expr {$x0 + $halfx}]
    set cy [expr {$y0 + $half}]
    place [kitcell $kind w $w l $l nf $nf guard 1 topc 1 botc 0 viagl 100 viagr 100] $name $cx $cy

    # stripes and ring sides
    set bottom [expr {$cy - $half + 0.475}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $drain : $source}]
        lappend sdpins [list $net [expr {$cx - $nf * $p / 2.0 + $k * $p}] $bottom]
    }
    foreach side {-1 1} {
        lappend sdpins [list $body [expr {$cx + $side * $halfx}] [expr {$cy - $half}]]
    }

    # gate bar on metal1 only, with one via at the centre, to keep the gate's coupling
    # to its own stripes small
    set bar [expr {$cy + $half - $top + $pad}]
    set reach [expr {max($l / 2.0 - 0.02, 0.18)}]
    set first [expr {$cx - $nf * $p / 2.0 + $p / 2.0}]
    set last [expr {$first + ($nf - 1) * $p}]
    rect metal1 [expr {$first - $reach}] $bar [expr {$last + $reach}] [expr {$bar + 0.43}]
    via1 $cx [expr {$bar + 0.215}]
    lappend gatepins [list $gate $cx [expr {$bar + 0.215}]]
    return [list [expr {$x0 + 2 * $halfx}] [expr {$cy + $half}]]
}

proc farthest {name net x} {
    upvar 1 $name extent
    if {![dict exists $extent $net] || [dict get $extent $net] < $x} {
        dict set extent $net $x
    }
}

# Nets named in first take the levels nearest the row, in that order, and a dash in
# first leaves a level empty.
proc levels {nets first} {
    set list {}
    foreach net $first { if {$net in $nets || $net eq "-"} { lappend list $net } }
    foreach net $nets { if {$net ni $list} { lappend list $net } }
    return $list
}

# Units of the same polarity and body sit closer, and P units of one body share their
# n-well across the gap.
proc row {units {sdfirst {}} {gatefirst {}}} {
    global rowtop sdpins gatepins tracks
    set sdpins {}
    set gatepins {}

    # nets of the row and their levels
    set sdnets {}
    set gatenets {}
    foreach unit $units {
        if {[lindex $unit 1] eq "mim"} {
            lassign $unit name kind w l upper lower
            set plates [list $upper $lower]
        } else {
            lassign $unit name kind w l nf gate source drain body
            set plates [list $source $drain $body]
            if {$gate ni $gatenets} { lappend gatenets $gate }
        }
        foreach net $plates {
            if {$net ni $sdnets} { lappend sdnets $net }
        }
    }
    set sdnets [levels $sdnets $sdfirst]
    set gatenets [levels $gatenets $gatefirst]
    set y0 [expr {$rowtop + 1.3 + 0.8 * [llength $sdnets]}]

    # devices
    set x 0.0
    set top $y0
    set previous ""
    set cappins {}
    foreach unit $units {
        lassign $unit name kind w l nf gate source drain body
        set well [list [string index $kind 0] $body]
        set left $x
        if {$previous ne ""} {
            set x [expr {$x + ($well eq $previous ? 1.0 : 2.2)}]
        }
        if {$kind eq "mim"} {
            lassign $unit name kind w l upper lower
            set cx [expr {$x + $w / 2.0 + 0.2}]
            set cy [expr {$y0 + $l / 2.0 + 2.0}]
            mimcap $name $w $l $cx $cy
            lappend cappins [list $upper $lower $w $l $cx $cy]
            set right [expr {$cx + $w / 2.0 + 1.66}]
            set height [expr {$cy + $l / 2.0 + 0.2}]
            set well mim
        } else {
            lassign [mos {*}$unit $x $y0] right height
        }
        if {$well eq $previous && [string index $kind 0] eq "p"} {
            rect nwell $left [expr {$y0 - 0.275}] $x [expr {min($height, $lastheight) + 0.275}]
        }
        set x $right
        set top [expr {max($top, $height)}]
        set previous $well
        set lastheight $height
    }

    # source, drain and body tracks under the row
    set extent [dict create]
    foreach pin $sdpins {
        lassign $pin net px py
        set ty [expr {$y0 - 0.9 - 0.8 * [lsearch $sdnets $net]}]
        rect metal1 [expr {$px - 0.115}] [expr {$py + 0.2}] [expr {$px + 0.115}] $ty
        via1 $px $ty
        farthest extent $net $px
    }
    foreach pin $cappins {
        lassign $pin upper lower w l cx cy
        lassign [topstrip $w $cx] s1 s2
        set tx [expr {($s1 + $s2) / 2.0}]
        set vy [expr {$cy - $l / 2.0 - 1.6}]
        set ty [expr {$y0 - 0.9 - 0.8 * [lsearch $sdnets $upper]}]
        rect metal4 $s1 [expr {$vy - 0.21}] $s2 [expr {$cy - $l / 2.0 + 0.5}]
        via3 $tx $vy
        rect metal3 [expr {$tx - 0.2}] $ty [expr {$tx + 0.2}] $vy
        via2 $tx $ty
        farthest extent $upper $tx
        set bx [expr {$cx + $w / 2.0 + 1.31}]
        set ty [expr {$y0 - 0.9 - 0.8 * [lsearch $sdnets $lower]}]
        rect metal3 [expr {$bx - 0.35}] [expr {$ty - 0.19}] [expr {$bx + 0.35}] [expr {$cy - $l / 2.0}]
        via2 $bx $ty
        farthest extent $lower $bx
    }
    foreach net $sdnets {
        if {$net eq "-"} { continue }
        set ty [expr {$y0 - 0.9 - 0.8 * [lsearch $sdnets $net]}]
        lappend tracks [list $net $ty metal2 [expr {[dict get $extent $net] + 0.25}]]
    }

    # gate tracks over the row
    set extent [dict create]
    foreach pin $gatepins {
        lassign $pin net px py
        set ty [expr {$top + 0.9 + 0.8 * [lsearch $gatenets $net]}]
        rect metal2 [expr {$px - 0.18}] $py [expr {$px + 0.18}] $ty
        via1 $px $ty
        farthest extent $net $px
    }
    foreach net $gatenets {
        if {$net eq "-"} { continue }
        set ty [expr {$top + 0.9 + 0.8 * [lsearch $gatenets $net]}]
        lappend tracks [list $net $ty metal1 [expr {[dict get $extent $net] + 0.2}]]
    }
    set rowtop [expr {$top + 0.9 + 0.8 * [llength $gatenets]}]
}

# The first of the used levels (a list of {low high} spans each) where the span from low
# to high keeps gap clear of every other span; a new level where none does.
proc firstfit {usedname low high gap} {
    upvar 1 $usedname used
    set index 0
    foreach ranges $used {
        set free 1
        foreach range $ranges {
            lassign $range a b
            if {$low < $b + $gap && $high > $a - $gap} { set free 0 }
        }
        if {$free} { break }
        incr index
    }
    if {$index == [llength $used]} { lappend used {} }
    lset used $index [concat [lindex $used $index] [list [list $low $high]]]
    return $index
}

# LANES
# One metal3 lane a net, west of the rows; nets whose spans do not overlap share a lane.
# Each pool of nets takes its lanes together, the first pool nearest the rows. Every
# track then runs west to its lane. Sets span(NET) and lane(NET).
proc lanes {name pools} {
    global tracks span lane
    array unset span
    array unset lane
    foreach track $tracks {
        lassign $track net y
        if {[info exists span($net)]} {
            lassign $span($net) low high
            set span($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
        } else {
            set span($net) [list $y $y]
        }
    }
    foreach net [array names span] {
        set found 0
        foreach pool $pools { if {$net in $pool} { set found 1 } }
        if {!$found} { error "$name: net $net has no lane pool" }
    }
    set x -1.5
    foreach pool $pools {
        set used {}
        foreach net $pool {
            if {![info exists span($net)]} { continue }
            lassign $span($net) low high
            set index [firstfit used $low $high 2.0]
            set lane($net) [expr {$x - 0.8 * $index}]
        }
        set x [expr {$x - 0.8 * [llength $used] - 0.8}]
    }

    # tracks, vias and lanes
    foreach track $tracks {
        lassign $track net y layer east
        set lx $lane($net)
        switch $layer {
            metal1 { rect metal1 [expr {$lx - 0.3}] [expr {$y - 0.2}] $east [expr {$y + 0.2}]; via1 $lx $y; via2 $lx $y }
            metal2 { rect metal2 [expr {$lx - 0.3}] [expr {$y - 0.25}] $east [expr {$y + 0.25}]; via2 $lx $y }
            metal4 { rect metal4 [expr {$lx - 0.3}] [expr {$y - 0.25}] $east [expr {$y + 0.25}]; via3 $lx $y }
        }
    }
    foreach net [array names span] {
        lassign $span($net) low high
        set lx $lane($net)
        rect metal3 [expr {$lx - 0.2}] [expr {$low - 0.3}] [expr {$lx + 0.2}] [expr {$high + 0.3}]
    }
}

# LABELS
# Each net is labelled at the top of its lane, and the ports, in their order, are made
# ports of the cell.
proc labels {name ports {inner {}}} {
    global span lane
    set index 0
    foreach net [concat $ports $inner] {
        if {![info exists span($net)]} { error "$name: port $net is not drawn" }
        lassign $span($net) low high
        set lx $lane($net)
        box values [u [expr {$lx - 0.2}]] [u [expr {$high - 0.2}]] [u [expr {$lx + 0.2}]] [u [expr {$high + 0.2}]]
        label $net c metal3
        if {$net in $ports} {
            port make [incr index]
        }
    }
}

# OUTPUT
proc finish {name} {
    select top cell
    writeall force
    gds write $name.gds
    quit -noprompt
}
