set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
cd $out
source [file join $root layout lib.tcl]

# NETLISTS
foreach cell {ota_fc_q cmfb_sc sw_tg sw_n} {
    readleaf $cell [file join $root build xschem $cell.spice]
}
readlevel integ2 [file join $root spice integ2.spice]

# DRAWING CHOICES
# Fingers and units of each leaf device; W and L come from the netlist.
set drawn {
    ota_fc_q M1  2 1   ota_fc_q M2  2 1   ota_fc_q M3  2 1   ota_fc_q M4  2 1   ota_fc_q M5  2 1
    ota_fc_q M6  2 1   ota_fc_q M7  2 1   ota_fc_q M8  2 1   ota_fc_q M9  2 1   ota_fc_q M10 2 1
    ota_fc_q M11 2 1   ota_fc_q M12 3 2   ota_fc_q M13 3 2   ota_fc_q M14 3 2   ota_fc_q M15 3 2
    ota_fc_q M16 2 2   ota_fc_q M17 2 2   ota_fc_q M18 1 2   ota_fc_q M19 1 2   ota_fc_q M20 1 2
    ota_fc_q M21 1 2
    sw_tg    M1  2 1   sw_tg    M2  4 1   sw_n     M1  1 1
}

startcell integ2

# TRANSISTOR ROWS
# From the bottom: the source pairs, the P cascodes with the bias diode, the CMFB sinks
# with the N cascodes, the fixed sinks, the CMFB cell, the bottom-plate switches, the
# input pair with the tail, and the top-plate and reset switches last, under the array,
# so that the summing nodes stay short.
# Sink halves and the input pair are ABBA, the cascodes alternate.
set switches {xinp xrpp xrnp xrnn xrpn xinn xrso}
set topswitches {xtsp xtip xrsp xrsn xtin xtsn}
set cmfbswitches {M1 M3 M5 M7 M9 M11 M13 M15 M17 M19}

row [list [unit xota M6] [unit xota M9] [unit xota M7] [unit xota M10] [unit xota M8] [unit xota M11]]
row [list [unit xota M12 1] [unit xota M13 1] [unit xota M12 2] [unit xota M13 2] [unit xota M1]]
row [list [unit xota M20 1] [unit xota M21 1] [unit xota M21 2] [unit xota M20 2] \
          [unit xota M14 1] [unit xota M15 1] [unit xota M14 2] [unit xota M15 2]]
row [list [unit xota M18 1] [unit xota M19 1] [unit xota M19 2] [unit xota M18 2]]

# the CMFB cell, its capacitors beside its switches and the sense pair first
set list {}
foreach device $cmfbswitches { lappend list [unit xcmfb $device] }
foreach device $cmfbswitches { lappend list [unit xcmfb M[expr {[string range $device 1 end] + 1}]] }
lassign [dict get $instances xcmfb] cell
foreach device {C1 C2 C3 C4 C5 C6} {
    lassign [dict get $leaf($cell) $device] kind w l pins
    lappend list [list xcmfb_$device mim $w $l [net xcmfb [lindex $pins 0]] [net xcmfb [lindex $pins 1]]]
}
row $list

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
# One row of Ci2p, Ci2n, Cs2p, Cs2n, Ci2n, Ci2p inside a ring of dummies with both
# plates on VSS, so that each Ci2 pair shares the array's centre and the two Cs2 units
# sit either side of it. Each unit leaves from the gap under it on two metal5 drops to
# the metal4 buses under the array.
array set plates {Cip {sump OUTP} Cin {sumn OUTN} Csp {topp botp} Csn {topn botn}}
foreach kind {Cip Cin Csp Csn} {
    if {![dict exists $units $plates($kind)]} { error "integ2: no $kind units" }
    set count($kind) [llength [dict get $units $plates($kind)]]
}
if {$count(Csp) != 1 || $count(Csn) != 1 || $count(Cip) != 2 || $count(Cin) != 2} {
    error "integ2: the array holds one Cs2 and two Ci2 units a side"
}
set depth 1
set columns {Cip Cin Csp Csn Cin Cip}

set pitchx 14.4
set pitchy 13.4
set w $unitw
set l $unitl

buses {sump sumn topp topn VSS botp botn OUTP OUTN}
set drops {}      ;# net x y, a metal5 drop from a unit to its bus

array set taken {Cip 0 Cin 0 Csp 0 Csn 0}
set column 0
foreach kind $columns {
    lassign [spot $column 0] cx cy
    set name [lindex [dict get $units $plates($kind)] $taken($kind)]
    incr taken($kind)
    mimcap $name $w $l $cx $cy
    lassign [topstrip $w $cx] t1 t2
    lassign [bottomstrip $w $cx] b1 b2
    lassign $plates($kind) top bottom
    set gy [expr {$cy - $pitchy / 2.0}]
    set tx [expr {$cx - 1.4}]
    set bx [expr {$cx + 2.2}]
    rect metal4 $t1 [expr {$gy - 0.64}] $t2 [expr {$cy - $l / 2.0 + 0.5}]
    rect metal4 $t1 [expr {$gy - 0.64}] [expr {$tx + 0.64}] [expr {$gy + 0.64}]
    rect metal4 $b1 [expr {$gy - 0.64}] $b2 [expr {$cy - $l / 2.0}]
    rect metal4 [expr {$bx - 0.64}] [expr {$gy - 0.64}] $b2 [expr {$gy + 0.64}]
    via4 $tx $gy
    via4 $bx $gy
    lappend drops [list $top $tx $gy] [list $bottom $bx $gy]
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
     xcmfb_BOT xcmfb_TPA xcmfb_TPB xcmfb_TNA xcmfb_TNB}
    {VSS VDD IBP VBPC VBNC VCMB VCMI VREFP VREFN INP INN}
    {P1 P1B P1D P1DB P2 P2B P2DP P2DPB P2DN P2DNB RSTI RSTIB}
}
lanes integ2 $pools

# LABELS
labels integ2 $blockports {sump sumn}

finish integ2
