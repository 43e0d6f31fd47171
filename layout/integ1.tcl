set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
cd $out

# GRID AND PAINT
# Coordinates are in um and land on the 5 nm grid of the kit.
proc u {x} { expr {int(round($x * 200.0))} }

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
array set model {
    nfet sky130_fd_pr__nfet_01v8      pfet sky130_fd_pr__pfet_01v8
    nlvt sky130_fd_pr__nfet_01v8_lvt  plvt sky130_fd_pr__pfet_01v8_lvt
    mim  sky130_fd_pr__cap_mim_m3_1
}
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

proc farthest {name net x} {
    upvar 1 $name extent
    if {![dict exists $extent $net] || [dict get $extent $net] < $x} {
        dict set extent $net $x
    }
}

proc place {cell name x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0
    identify $name
}

# ROWS OF TRANSISTORS
# Gates are contacted on top only, so that every source and drain stripe can run down
# on metal1 to its own metal2 track under the row. Gate tracks are metal1 above the row.
set pins {}       ;# net x y layer, where a trunk must land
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

    # gate bar with one via a finger
    set bar [expr {$cy + $half - $top + $pad}]
    set reach [expr {max($l / 2.0 - 0.02, 0.18)}]
    set first [expr {$cx - $nf * $p / 2.0 + $p / 2.0}]
    set last [expr {$first + ($nf - 1) * $p}]
    rect metal1 [expr {$first - $reach}] $bar [expr {$last + $reach}] [expr {$bar + 0.43}]
    for {set k 0} {$k < $nf} {incr k} {
        via1 [expr {$first + $k * $p}] [expr {$bar + 0.215}]
    }
    rect metal2 [expr {$first - 0.18}] [expr {$bar + 0.035}] [expr {$last + 0.18}] [expr {$bar + 0.395}]
    lappend gatepins [list $gate $cx [expr {$bar + 0.215}]]
    return [list [expr {$x0 + 2 * $halfx}] [expr {$cy + $half}]]
}

proc row {units} {
    global rowtop sdpins gatepins pins trunk
    set sdpins {}
    set gatepins {}

    # nets of the row and their levels
    set sdnets {}
    set gatenets {}
    foreach unit $units {
        lassign $unit name kind w l nf gate source drain body
        foreach net [list $source $drain $body] {
            if {$net ni $sdnets} { lappend sdnets $net }
        }
        if {$gate ni $gatenets} { lappend gatenets $gate }
    }
    set y0 [expr {$rowtop + 1.3 + 0.8 * [llength $sdnets]}]

    # devices
    set x 0.0
    set top $y0
    foreach unit $units {
        lassign [mos {*}$unit $x $y0] right height
        set x [expr {$right + 2.0}]
        set top [expr {max($top, $height)}]
    }

    # source, drain and body tracks under the row
    set extent [dict create]
    foreach pin $sdpins {
        lassign $pin net px py
        set level [lsearch $sdnets $net]
        set ty [expr {$y0 - 0.9 - 0.8 * $level}]
        rect metal1 [expr {$px - 0.115}] [expr {$py + 0.2}] [expr {$px + 0.115}] $ty
        via1 $px $ty
        farthest extent $net $px
    }
    foreach net $sdnets {
        set ty [expr {$y0 - 0.9 - 0.8 * [lsearch $sdnets $net]}]
        set tx $trunk($net)
        rect metal2 [expr {$tx - 0.3}] [expr {$ty - 0.25}] [expr {[dict get $extent $net] + 0.25}] [expr {$ty + 0.25}]
        lappend pins [list $net $tx $ty metal2]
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
        set ty [expr {$top + 0.9 + 0.8 * [lsearch $gatenets $net]}]
        set tx $trunk($net)
        rect metal1 [expr {$tx - 0.3}] [expr {$ty - 0.2}] [expr {[dict get $extent $net] + 0.2}] [expr {$ty + 0.2}]
        lappend pins [list $net $tx $ty metal1]
    }
    set rowtop [expr {$top + 0.9 + 0.8 * [llength $gatenets]}]
}

# TRUNKS
# One metal3 trunk a net, west of the rows. The summing nodes take the trunks nearest
# the rows and the clock lines the farthest. cmc runs between OUTP and OUTN, and the
# CMFB's switched plates keep DC trunks between them and the clock lines, because any
# coupling that is not the same on both sides moves the output common mode.
set order {
    sump sumn VSS topp topn botp botn OUTP cmc OUTN FP FN TAIL SP SN VDDT IBP VBPC VBNC
    VCMB VCMI INP INN TPA TPB TNA TNB BOT VREFP VREFN VDD
    P1 P1B P1D P1DB P2 P2B P2DP P2DPB P2DN P2DNB RSTI RSTIB
}
set index 0
foreach net $order {
    set trunk($net) [expr {-2.0 - 1.2 * $index}]
    incr index
}

cellname create integ1
load integ1
box values 0 0 0 0

# OTA1 SIZES
# W is the schematic width of one device, drawn as units of equal fingers.
#   device  kind  W    L    fingers  units  gate  source  drain  body
set ota {
    M1   pfet  40   2    4  1  IBP   VDD   IBP   VDD
    M2   pfet  40   2    4  1  IBP   VDDT  TAIL  VDDT
    M3   pfet  40   2    4  1  IBP   VDDT  TAIL  VDDT
    M4   pfet  40   2    4  1  IBP   VDDT  TAIL  VDDT
    M5   pfet  40   2    4  1  IBP   VDDT  TAIL  VDDT
    M6   pfet  146  6    4  1  IBP   VDD   SP    VDD
    M7   pfet  146  6    4  1  IBP   VDD   SP    VDD
    M8   pfet  146  6    4  1  IBP   VDD   SP    VDD
    M9   pfet  146  6    4  1  IBP   VDD   SN    VDD
    M10  pfet  146  6    4  1  IBP   VDD   SN    VDD
    M11  pfet  146  6    4  1  IBP   VDD   SN    VDD
    M12  pfet  120  0.5  6  2  VBPC  SP    OUTP  VDD
    M13  pfet  120  0.5  6  2  VBPC  SN    OUTN  VDD
    M14  nfet  60   0.5  4  2  VBNC  FP    OUTP  VSS
    M15  nfet  60   0.5  4  2  VBNC  FN    OUTN  VSS
    M16  plvt  160  0.5  8  2  sumn  TAIL  FN    TAIL
    M17  plvt  160  0.5  8  2  sump  TAIL  FP    TAIL
    M18  nfet  128  12   2  2  VCMB  VSS   FP    VSS
    M19  nfet  128  12   2  2  VCMB  VSS   FN    VSS
    M20  nfet  70   8    2  2  cmc   VSS   FP    VSS
    M21  nfet  70   8    2  2  cmc   VSS   FN    VSS
}

proc unit {name index} {
    global ota
    set at [lsearch -exact $ota $name]
    lassign [lrange $ota $at [expr {$at + 9}]] device kind width length fingers units gate source drain body
    set w [expr {$width / double($fingers * $units)}]
    return [list xota_${name}_$index $kind $w $length $fingers $gate $source $drain $body]
}

# CMFB SWITCHES
#   switch  side A  side B  phase
set cmfb {
    M1  TPA OUTP  P1    M3  TPB OUTP  P1    M5  TNA OUTN  P1    M7  TNB OUTN  P1
    M9  TPA VREFP P2    M11 TPB VREFN P2    M13 TNA VREFP P2    M15 TNB VREFN P2
    M17 BOT cmc   P1    M19 BOT VCMB  P2
}
set cmfbn {}
set cmfbp {}
foreach {device a b phase} $cmfb {
    set pdevice M[expr {[string range $device 1 end] + 1}]
    lappend cmfbn [list xcmfb_$device nlvt 1 0.35 1 $phase $b $a VSS]
    lappend cmfbp [list xcmfb_$pdevice plvt 2 0.35 1 ${phase}B $b $a VDD]
}

# BOTTOM-PLATE GATES
#   gate  side A  side B  enable  enable bar
set gates {
    xinp  INP   botp  P1D   P1DB
    xrpp  VREFP botp  P2DP  P2DPB
    xrnp  VREFN botp  P2DN  P2DNB
    xrnn  VREFP botn  P2DN  P2DNB
    xrpn  VREFN botn  P2DP  P2DPB
    xinn  INN   botn  P1D   P1DB
    xrso  OUTP  OUTN  RSTI  RSTIB
}
set gaten {}
set gatep {}
foreach {name a b enable disable} $gates {
    lappend gaten [list ${name}_M1 nlvt 8 0.35 2 $enable $a $b VSS]
    lappend gatep [list ${name}_M2 plvt 8 0.35 4 $disable $a $b VDD]
}

# TOP-PLATE AND RESET SWITCHES
set switches {
    xtsp  topp VCMI  P1
    xtip  topp sump  P2
    xrsp  sump VCMI  RSTI
    xrsn  sumn VCMI  RSTI
    xtin  topn sumn  P2
    xtsn  topn VCMI  P1
}
set topplate {}
foreach {name a b enable} $switches {
    lappend topplate [list ${name}_M1 nfet 4 0.15 1 $enable $a $b VSS]
}

# ROWS
# The input pair and the top-plate switches are the last rows under the array, so that
# the summing nodes stay short, and the CMFB switches come just before them, near their
# capacitors. Sink halves and the input pair are ABBA, the cascodes and source pairs
# alternate.
set rowtop 0.0
row $gaten
row $gatep
row [list [unit M6 1] [unit M9 1] [unit M7 1] [unit M10 1] [unit M8 1] [unit M11 1] [unit M1 1]]
row [list [unit M12 1] [unit M13 1] [unit M12 2] [unit M13 2] \
          [unit M2 1] [unit M3 1] [unit M4 1] [unit M5 1]]
row [list [unit M14 1] [unit M15 1] [unit M14 2] [unit M15 2]]
row [list [unit M18 1] [unit M19 1] [unit M19 2] [unit M18 2] \
          [unit M20 1] [unit M21 1] [unit M21 2] [unit M20 2]]
row $cmfbn
row $cmfbp
row [list [unit M16 1] [unit M17 1] [unit M17 2] [unit M16 2]]
row $topplate

# CAPACITOR ARRAY
# Columns of Ci1p, Ci1n, a cross-coupled pair of Cs columns, Ci1n, Ci1p, inside a ring of
# dummies with both plates on VSS. Plates leave each column on metal5 and meet on metal4
# buses under the array. Bottom plates reach metal4 through the unit's own via3 strip.
set pitchx 15.0
set pitchy 14.0
set channel [expr {$rowtop + 3.0}]
# Buses from the bottom up with their pitch in um. The CMFB buses are spread to keep
# their coupling small.
set buses {OUTP 2 sump 2 sumn 2 OUTN 2 VSS 2 botp 2 topp 2 topn 2 botn 4 cmc 4 BOT 4 TPA 4 TPB 4 TNA 4 TNB 2}
set busy {}
set y [expr {$channel + 1.0}]
foreach {net pitch} $buses {
    dict set busy $net $y
    set y [expr {$y + $pitch}]
}
set arrayx 8.0
set arrayy [expr {$y + 2.0 + 2 * $pitchy}]
set drops {}      ;# net x y, a metal5 drop from a plate to its bus

proc mimcap {name w x y} {
    place [kitcell mim w $w l $w] $name $x $y
}

# Plate contacts, from the unit origin. The bottom plate is reached on the kit's via3
# strip at the east edge, widened on metal4 for a via4.
proc topplate {x y} {
    via4 [expr {$x - 0.73}] $y
    return [expr {$x - 0.73}]
}

proc bottomplate {w x y} {
    set contact [expr {$x + $w / 2.0 + 1.02}]
    rect metal4 [expr {$x + $w / 2.0 + 0.38}] [expr {$y - 0.64}] [expr {$contact + 0.64}] [expr {$y + 0.64}]
    via4 $contact $y
    return $contact
}

# units of each column from the bottom up
set columns {
    {Cip Cip Cip Cip}
    {Cin Cin Cin Cin}
    {Csp Csp Csn Csn}
    {Csn Csn Csp Csp}
    {Cin Cin Cin Cin}
    {Cip Cip Cip Cip}
}
array set plates {
    Cip {sump OUTP} Cin {sumn OUTN} Csp {topp botp} Csn {topn botn}
}
array set count {Cip 0 Cin 0 Csp 0 Csn 0}
array set instance {Cip xcip Cin xcin Csp xcsp Csn xcsn}

set column 0
foreach kinds $columns {
    set cx [expr {$arrayx + ($column + 1) * $pitchx}]
    set row 0
    set group 0
    set previous ""
    foreach kind $kinds {
        set cy [expr {$arrayy + $row * $pitchy}]
        mimcap $instance($kind)[incr count($kind)] 11 $cx $cy
        if {$kind eq $previous} {
            # bridges to the unit below: top plates on metal4, bottom plates on metal3
            rect metal4 [expr {$cx - 5.0}] [expr {$cy - $pitchy + 5.0}] [expr {$cx - 3.0}] [expr {$cy - 5.0}]
            rect metal3 [expr {$cx + 1.0}] [expr {$cy - $pitchy + 5.5}] [expr {$cx + 3.0}] [expr {$cy - 5.5}]
        } else {
            # drop lanes: one pair in a column of one kind, two pairs where the upper
            # group drops past the lower one
            lassign $plates($kind) top bottom
            set strip [bottomplate 11 $cx $cy]
            if {[llength [lsort -unique $kinds]] == 1} {
                set tx [expr {$cx - 2.0}]; set bx $strip
            } elseif {$group == 0} {
                set tx [expr {$cx - 4.2}]; set bx $strip
            } else {
                set tx [expr {$cx - 1.0}]; set bx [expr {$cx + 2.2}]
                rect metal5 [expr {$bx - 0.8}] [expr {$cy - 0.8}] [expr {$strip + 0.8}] [expr {$cy + 0.8}]
            }
            via4 $tx $cy
            lappend drops [list $top $tx $cy]
            lappend drops [list $bottom $bx $cy]
            incr group
        }
        set previous $kind
        incr row
    }
    incr column
}

# dummy ring
set ring {}
for {set c -1} {$c <= 6} {incr c} { lappend ring [list $c -1] }
for {set r 0} {$r <= 4} {incr r} { lappend ring [list 6 $r] }
for {set c 5} {$c >= -1} {incr c -1} { lappend ring [list $c 4] }
for {set r 3} {$r >= 0} {incr r -1} { lappend ring [list -1 $r] }
set index 0
foreach spot $ring {
    lassign $spot c r
    set cx [expr {$arrayx + ($c + 1) * $pitchx}]
    set cy [expr {$arrayy + $r * $pitchy}]
    mimcap xdummy[incr index] 11 $cx $cy

    # top plate to the bottom-plate strip, then metal3 to the next dummy
    rect metal4 [expr {$cx + 4.0}] [expr {$cy - 2.0}] [expr {$cx + 6.2}] [expr {$cy + 2.0}]
    lassign [lindex $ring [expr {$index % [llength $ring]}]] nc nr
    set nx [expr {$arrayx + ($nc + 1) * $pitchx}]
    set ny [expr {$arrayy + $nr * $pitchy}]
    rect metal3 [expr {min($cx, $nx) - 2.0}] [expr {min($cy, $ny) - 2.0}] \
        [expr {max($cx, $nx) + 2.0}] [expr {max($cy, $ny) + 2.0}]
}
lappend drops [list VSS [bottomplate 11 $arrayx [expr {$arrayy - $pitchy}]] [expr {$arrayy - $pitchy}]]

# CMFB CAPACITORS
# C1 and C2 sense the outputs, C3 to C6 are the refresh halves on BOT.
set cmfbcaps {C1 OUTP cmc C2 OUTN cmc C3 TPA BOT C4 TPB BOT C5 TNA BOT C6 TNB BOT}
set cx [expr {$arrayx + 8 * $pitchx + 6.0}]
set cy [expr {$arrayy - $pitchy}]
set previous ""
foreach {name top bottom} $cmfbcaps {
    mimcap xcmfb_$name 6.9 $cx $cy
    lappend drops [list $top [topplate $cx $cy] $cy]
    if {$bottom eq $previous} {
        rect metal3 [expr {$cx - 12.0}] [expr {$cy - 1.0}] $cx [expr {$cy + 1.0}]
    } else {
        lappend drops [list $bottom [bottomplate 6.9 $cx $cy] $cy]
    }
    set previous $bottom
    set cx [expr {$cx + 12.0}]
}

# plate drops and buses
set extent [dict create]
foreach drop $drops {
    lassign $drop net x y
    set by [dict get $busy $net]
    rect metal5 [expr {$x - 0.8}] $by [expr {$x + 0.8}] $y
    via4 $x $by
    farthest extent $net $x
}
foreach {net pitch} $buses {
    set by [dict get $busy $net]
    set tx $trunk($net)
    rect metal4 [expr {$tx - 0.3}] [expr {$by - 0.8}] [expr {[dict get $extent $net] + 0.8}] [expr {$by + 0.8}]
    lappend pins [list $net $tx $by metal4]
}

# TRUNKS AND LABELS
set ports {
    VDD VDDT VSS INP INN VREFP VREFN OUTP OUTN P1 P1B P1D P1DB P2 P2B P2DP P2DPB P2DN P2DNB
    RSTI RSTIB IBP VBPC VBNC VCMI VCMB
}
set span [dict create]
foreach pin $pins {
    lassign $pin net x y layer
    switch $layer {
        metal1 { via1 $x $y; via2 $x $y }
        metal2 { via2 $x $y }
        metal4 { via3 $x $y }
    }
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] low high
        dict set span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set span $net [list $y $y]
    }
}
dict for {net range} $span {
    lassign $range low high
    set tx $trunk($net)
    rect metal3 [expr {$tx - 0.3}] [expr {$low - 0.4}] [expr {$tx + 0.3}] [expr {$high + 0.4}]
}
set index 0
foreach net [concat $ports sump sumn] {
    lassign [dict get $span $net] low high
    set tx $trunk($net)
    rect metal3 [expr {$tx - 0.3}] [expr {$high - 0.3}] [expr {$tx + 0.3}] [expr {$high + 0.3}]
    label $net c metal3
    if {$net in $ports} {
        port make [incr index]
    }
}

# OUTPUT
select top cell
writeall force
gds write integ1.gds
quit -noprompt
