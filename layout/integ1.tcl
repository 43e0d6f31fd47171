set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
cd $out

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
    mim  sky130_fd_pr__cap_mim_m3_1
}
foreach {kind name} [array get model] { set kindof($name) $kind }

# leaf cells: W, L and pins of every device
foreach cell {ota_fc cmfb_sc sw_tg sw_n} {
    set file [file join $root build xschem $cell.spice]
    set leaf($cell) {}
    foreach card [cards $file] {
        set first [string tolower [lindex $card 0]]
        if {$first eq ".subckt"} {
            set ports($cell) [lrange $card 2 end]
            continue
        }
        if {![string match x* $first]} { continue }
        set at [lsearch -glob $card sky130_fd_pr__*]
        if {$at < 0 || ![info exists kindof([lindex $card $at])]} {
            error "$file: unknown device in: $card"
        }
        set kind $kindof([lindex $card $at])
        set pins [lrange $card 1 [expr {$at - 1}]]
        if {[llength $pins] != ($kind eq "mim" ? 2 : 4)} { error "$file: pins of: $card" }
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

# integ1: instances of the leaf cells and the capacitor units
set instances [dict create]
set units [dict create]
foreach card [cards [file join $root spice integ1.spice]] {
    set first [string tolower [lindex $card 0]]
    if {$first eq ".subckt"} {
        set integ1ports [lrange $card 2 end]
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
    if {![info exists leaf($cell)]} { error "integ1: unknown cell in: $card" }
    set nets [lrange $card 1 end-1]
    if {[llength $nets] != [llength $ports($cell)]} { error "integ1: pins of: $card" }
    dict set instances [lindex $card 0] [list $cell $nets]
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
array set made {}

proc kitcell {kind args} {
    global model made
    set key [concat $kind $args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::$model($kind) {*}$args]
        load integ1
    }
    return $made($key)
}

proc place {cell name x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0
    identify $name
}

# DRAWING CHOICES
# Fingers and units of each leaf device; W and L come from the netlist.
set drawn {
    ota_fc  M1  4 1   ota_fc  M2  4 1   ota_fc  M3  4 1   ota_fc  M4  4 1   ota_fc  M5 4 1
    ota_fc  M6  3 2   ota_fc  M7  3 2   ota_fc  M8  3 2   ota_fc  M9  3 2   ota_fc  M10 3 2
    ota_fc  M11 3 2   ota_fc  M12 8 2   ota_fc  M13 8 2   ota_fc  M14 6 2   ota_fc  M15 6 2
    ota_fc  M16 8 2   ota_fc  M17 8 2   ota_fc  M18 2 2   ota_fc  M19 2 2   ota_fc  M20 2 2
    ota_fc  M21 2 2
    sw_tg   M1  2 1   sw_tg   M2  4 1   sw_n    M1  1 1
}

# One unit of a device: name, kind, finger width, L, fingers and its nets.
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

cellname create integ1
load integ1
box values 0 0 0 0

# TRANSISTOR ROWS
# From the bottom: the source pairs, the P cascodes with the bias diode, the CMFB sinks
# with the N cascodes, the fixed sinks, the two CMFB cells, the bottom-plate switches,
# the input pair with the tail, and the top-plate and reset switches last, under the
# array, so that the summing nodes stay short.
# Sink halves and the input pair are ABBA, the cascodes and source pairs alternate.
set switches {xinp xrpp xrnp xrnn xrpn xinn xrso}
set topswitches {xtsp xtip xrsp xrsn xtin xtsn}
set cmfbswitches {M1 M3 M5 M7 M9 M11 M13 M15 M17 M19}

row [list [unit xota M6 1] [unit xota M9 1] [unit xota M7 1] [unit xota M10 1] [unit xota M8 1] [unit xota M11 1]]
row [list [unit xota M9 2] [unit xota M6 2] [unit xota M10 2] [unit xota M7 2] [unit xota M11 2] [unit xota M8 2]]
# Units outside the array (the one across the outputs) sit with the P cascodes, whose drains
# already have OUTP and OUTN tracks.
set list [list [unit xota M12 1] [unit xota M13 1] [unit xota M12 2] [unit xota M13 2] [unit xota M1]]
dict for {pair names} $units {
    if {$pair in {{sump OUTP} {sumn OUTN} {topp botp} {topn botn}}} { continue }
    foreach name $names { lappend list [list $name mim $unitw $unitl {*}$pair] }
}
row $list
row [list [unit xota M20 1] [unit xota M21 1] [unit xota M21 2] [unit xota M20 2] \
          [unit xota M14 1] [unit xota M15 1] [unit xota M14 2] [unit xota M15 2]]
row [list [unit xota M18 1] [unit xota M19 1] [unit xota M19 2] [unit xota M18 2]]

# One row a CMFB cell, its capacitors beside its switches, so that its inner nets need
# no lanes. The sense pair comes first.
foreach instance {xcmfb1 xcmfb2} {
    set list {}
    foreach device $cmfbswitches { lappend list [unit $instance $device] }
    foreach device $cmfbswitches { lappend list [unit $instance M[expr {[string range $device 1 end] + 1}]] }
    lassign [dict get $instances $instance] cell
    foreach device {C1 C2 C3 C4 C5 C6} {
        lassign [dict get $leaf($cell) $device] kind w l pins
        lappend list [list ${instance}_$device mim $w $l [net $instance [lindex $pins 0]] [net $instance [lindex $pins 1]]]
    }
    row $list
}

set list {}
foreach instance $switches { lappend list [unit $instance M1] }
foreach instance $switches { lappend list [unit $instance M2] }
row $list

row [list [unit xota M16 1] [unit xota M17 1] [unit xota M17 2] [unit xota M16 2] \
          [unit xota M2] [unit xota M3] [unit xota M4] [unit xota M5]] \
    {} {IBP sump - sumn}

# The summing-node tracks lie lowest, next to the input pair's gate tracks, and an
# empty level parts the two summing nodes in both rows.
set list {}
foreach instance $topswitches { lappend list [unit $instance M1] }
row $list {VSS VCMI topp topn sump - sumn}

# CAPACITOR ARRAY
# Columns of Ci1p, Ci1n, a cross-coupled pair of Cs columns, Ci1n, Ci1p, inside a ring of
# dummies with both plates on VSS. Within a group of one kind the top plates are joined
# on metal4 and the bottom plates on metal3. Each group leaves from the gap under its
# lowest unit on two metal5 drops to the metal4 buses under the array, the lower group
# of a column nearer its centre than the upper one.
array set plates {Cip {sump OUTP} Cin {sumn OUTN} Csp {topp botp} Csn {topn botn}}
foreach kind {Cip Cin Csp Csn} {
    if {![dict exists $units $plates($kind)]} { error "integ1: no $kind units" }
    set count($kind) [llength [dict get $units $plates($kind)]]
}
set depth [expr {$count(Cip) / 2}]
set half [expr {$count(Csp) / 2}]
if {$count(Cip) != $count(Cin) || $count(Csp) != $count(Csn) || $count(Cip) % 2
        || $count(Csp) % 2 || $count(Csp) != $depth} {
    error "integ1: the array needs Ci1 of twice Cs1 units, in even counts on both sides"
}
set columns [list [lrepeat $depth Cip] [lrepeat $depth Cin] \
    [concat [lrepeat $half Csp] [lrepeat $half Csn]] [concat [lrepeat $half Csn] [lrepeat $half Csp]] \
    [lrepeat $depth Cin] [lrepeat $depth Cip]]

set pitchx 14.4
set pitchy 13.4
set w $unitw
set l $unitl

# buses from the bottom up
set buses {sump sumn topp topn VSS botp botn OUTP OUTN}
set busy [dict create]
set y [expr {$rowtop + 2.5}]
foreach net $buses {
    dict set busy $net $y
    set y [expr {$y + 2.4}]
}
set arrayx [expr {$w / 2.0 + 0.2}]
set arrayy [expr {$y + 1.0 + $l / 2.0}]
proc spot {c r} {
    global arrayx arrayy pitchx pitchy
    list [expr {$arrayx + ($c + 1) * $pitchx}] [expr {$arrayy + ($r + 1) * $pitchy}]
}
set drops {}      ;# net x y, a metal5 drop from a group to its bus

array set taken {Cip 0 Cin 0 Csp 0 Csn 0}
set column 0
foreach kinds $columns {
    set row 0
    set group -1
    set previous ""
    foreach kind $kinds {
        lassign [spot $column $row] cx cy
        set name [lindex [dict get $units $plates($kind)] $taken($kind)]
        incr taken($kind)
        if {$name eq ""} { set name x${kind}_$taken($kind) }
        mimcap $name $w $l $cx $cy
        lassign [topstrip $w $cx] t1 t2
        lassign [bottomstrip $w $cx] b1 b2
        if {$kind eq $previous} {
            rect metal4 $t1 [expr {$cy - $pitchy + $l / 2.0 - 0.5}] $t2 [expr {$cy - $l / 2.0 + 0.5}]
            rect metal3 [expr {$cx - 1.0}] [expr {$cy - $pitchy + $l / 2.0}] [expr {$cx + 1.0}] [expr {$cy - $l / 2.0}]
        } else {
            incr group
            if {$group > 1} { error "integ1: column $column holds more than two groups" }
            lassign $plates($kind) top bottom
            set gy [expr {$cy - $pitchy / 2.0}]
            set tx [expr {$cx + ($group ? -5.0 : -1.4)}]
            set bx [expr {$cx + ($group ? 5.8 : 2.2)}]
            rect metal4 $t1 [expr {$gy - 0.64}] $t2 [expr {$cy - $l / 2.0 + 0.5}]
            rect metal4 $t1 [expr {$gy - 0.64}] [expr {$tx + 0.64}] [expr {$gy + 0.64}]
            rect metal4 $b1 [expr {$gy - 0.64}] $b2 [expr {$cy - $l / 2.0}]
            rect metal4 [expr {$bx - 0.64}] [expr {$gy - 0.64}] $b2 [expr {$gy + 0.64}]
            via4 $tx $gy
            via4 $bx $gy
            lappend drops [list $top $tx $gy] [list $bottom $bx $gy]
        }
        set previous $kind
        incr row
    }
    incr column
}

# dummy ring, each unit's plates joined on metal4 and the ring on metal3
set ncolumns [llength $columns]
set ring {}
for {set c -1} {$c <= $ncolumns} {incr c} { lappend ring [list $c -1] }
for {set r 0} {$r <= $depth} {incr r} { lappend ring [list $ncolumns $r] }
for {set c [expr {$ncolumns - 1}]} {$c >= -1} {incr c -1} { lappend ring [list $c $depth] }
for {set r [expr {$depth - 1}]} {$r >= 0} {incr r -1} { lappend ring [list -1 $r] }
set index 0
foreach place $ring {
    lassign [spot {*}$place] cx cy
    mimcap xdummy[incr index] $w $l $cx $cy
    lassign [topstrip $w $cx] t1 t2
    lassign [bottomstrip $w $cx] b1 b2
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

# drops to the buses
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

# LANES
# One metal3 lane a net, west of the rows; nets whose spans do not overlap share a lane.
# The summing nodes and signals take the lanes nearest the rows, the DC nets the next,
# and the clock lines the farthest, so that DC lanes lie between clocks and signals.
set pools {
    {sump sumn topp topn botp botn OUTP OUTN cmc xota_FP xota_FN xota_TAIL xota_SP xota_SN
     xcmfb1_BOT xcmfb1_TPA xcmfb1_TPB xcmfb1_TNA xcmfb1_TNB
     xcmfb2_BOT xcmfb2_TPA xcmfb2_TPB xcmfb2_TNA xcmfb2_TNB}
    {VSS VDD VDDT IBP VBPC VBNC VCMB VCMI VREFP VREFN INP INN}
    {P1 P1B P1D P1DB P2 P2B P2DP P2DPB P2DN P2DNB RSTI RSTIB}
}
set span [dict create]
foreach track $tracks {
    lassign $track net y
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] low high
        dict set span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set span $net [list $y $y]
    }
}
foreach net [dict keys $span] {
    set found 0
    foreach pool $pools { if {$net in $pool} { set found 1 } }
    if {!$found} { error "integ1: net $net has no lane pool" }
}
set x -1.5
foreach pool $pools {
    set lanes {}
    foreach net $pool {
        if {![dict exists $span $net]} { continue }
        lassign [dict get $span $net] low high
        set index 0
        foreach used $lanes {
            set free 1
            foreach range $used {
                lassign $range a b
                if {$low < $b + 2.0 && $high > $a - 2.0} { set free 0 }
            }
            if {$free} { break }
            incr index
        }
        if {$index == [llength $lanes]} { lappend lanes {} }
        lset lanes $index [concat [lindex $lanes $index] [list [list $low $high]]]
        set lane($net) [expr {$x - 0.8 * $index}]
    }
    set x [expr {$x - 0.8 * [llength $lanes] - 0.8}]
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
dict for {net range} $span {
    lassign $range low high
    set lx $lane($net)
    rect metal3 [expr {$lx - 0.2}] [expr {$low - 0.3}] [expr {$lx + 0.2}] [expr {$high + 0.3}]
}

# LABELS
set index 0
foreach net [concat $integ1ports sump sumn] {
    if {![dict exists $span $net]} { error "integ1: port $net is not drawn" }
    lassign [dict get $span $net] low high
    set lx $lane($net)
    box values [u [expr {$lx - 0.2}]] [u [expr {$high - 0.2}]] [u [expr {$lx + 0.2}]] [u [expr {$high + 0.2}]]
    label $net c metal3
    if {$net in $integ1ports} {
        port make [incr index]
    }
}

# OUTPUT
select top cell
writeall force
gds write integ1.gds
quit -noprompt
