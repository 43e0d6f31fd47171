set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
cd $out
source [file join $root layout lib.tcl]

# NETLISTS
foreach cell {ota_fc cmfb_sc sw_tg sw_n} {
    readleaf $cell [file join $root build xschem $cell.spice]
}
readlevel integ1 [file join $root spice integ1.spice]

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

startcell integ1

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

buses {sump sumn topp topn VSS botp botn OUTP OUTN}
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

# the dummy ring, and the drops from the units to their buses
dummyring [llength $columns] $depth
busdrops $drops

# LANES
# The summing nodes and signals take the lanes nearest the rows, the DC nets the next,
# and the clock lines the farthest, so that DC lanes lie between clocks and signals.
set pools {
    {sump sumn topp topn botp botn OUTP OUTN cmc xota_FP xota_FN xota_TAIL xota_SP xota_SN
     xcmfb1_BOT xcmfb1_TPA xcmfb1_TPB xcmfb1_TNA xcmfb1_TNB
     xcmfb2_BOT xcmfb2_TPA xcmfb2_TPB xcmfb2_TNA xcmfb2_TNB}
    {VSS VDD VDDT IBP VBPC VBNC VCMB VCMI VREFP VREFN INP INN}
    {P1 P1B P1D P1DB P2 P2B P2DP P2DPB P2DN P2DNB RSTI RSTIB}
}
lanes integ1 $pools

# LABELS
labels integ1 $blockports {sump sumn}

finish integ1
