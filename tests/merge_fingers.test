package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts merge_fingers.tcl]
set cases [file join $root tests cases]

proc merged {name} {
    global cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return [fingers::merge $text]
}

proc device {text name} {
    foreach line [split [lindex $text 0] "\n"] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    error "no $name"
}

test fingers-count {eleven instances become seven: the row of four, the other gate, the dummy, two capacitors and two resistors} -body {
    lrange [merged fingers_row.spice] 1 2
} -result {11 7}

test fingers-row {four fingers either way round are one device with four copies, each net's area the mean} -body {
    device [merged fingers_row.spice] X0
} -result {X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1.5 ps=6 w=2 l=0.5 m=4}

test fingers-gate {a finger on another gate stays apart} -body {
    device [merged fingers_row.spice] X4
} -result {X4 D T S B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5 m=1}

test fingers-dummy {a dummy shorted to its bulk keeps its diffusion} -body {
    device [merged fingers_row.spice] X5
} -result {X5 B B B B sky130_fd_pr__nfet_01v8 ad=2 pd=8 as=2 ps=8 w=2 l=0.5 m=1}

test fingers-plates {capacitor units merge only with their plates the same way round} -body {
    list [device [merged fingers_row.spice] X6] [device [merged fingers_row.spice] X8]
} -result {{X6 T S sky130_fd_pr__cap_mim_m3_1 l=11 w=11 m=2} {X8 S T sky130_fd_pr__cap_mim_m3_1 l=11 w=11 m=1}}

test fingers-wires {wiring capacitors and the subcircuit's lines pass unchanged, in their places} -body {
    set lines [split [string trimright [lindex [merged fingers_row.spice] 0]] "\n"]
    list [lsearch -inline $lines .subckt*] [lindex $lines end-1] [lindex $lines end]
} -result {{.subckt pair D G S B T} {C0 D S 2.5e-15} {.ends pair}}

test fingers-resistors {resistor segments pass unchanged} -body {
    list [device [merged fingers_row.spice] X9] [device [merged fingers_row.spice] X10]
} -result {{X9 D T B sky130_fd_pr__res_high_po_0p69 l=10} {X10 D T B sky130_fd_pr__res_high_po_0p69 l=10}}

test fingers-subcircuits {fingers merge within a subcircuit, never across two} -body {
    set text [merged fingers_two.spice]
    list [lrange $text 1 2] [regexp -all -line {^X0 .* m=2$} [lindex $text 0]] [regexp -all -line {^X0 .* m=1$} [lindex $text 0]]
} -result {{3 2} 1 1}

test fingers-garbled {a size that is not a number fails} -body {
    merged fingers_garbled.spice
} -returnCodes error -match glob -result {*cannot read 'w=2u5'*}

test fingers-continued {a continued line fails rather than being read in part} -body {
    merged fingers_continued.spice
} -returnCodes error -match glob -result {*continued line*}

test fingers-unknown {an instance that is no kit device fails} -body {
    merged fingers_unknown.spice
} -returnCodes error -match glob -result {*cannot read the device 'X1 D S mystery'*}

test fingers-empty {a file with no subcircuit fails} -body {
    fingers::merge "* nothing\n"
} -returnCodes error -match glob -result {*no .subckt*}

cleanupTests
