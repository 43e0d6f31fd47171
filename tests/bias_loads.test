package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# READING
# Continuation lines are joined and comments dropped.
proc cards {file} {
    if {![file readable $file]} { error "$file: no such netlist" }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set cards {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "+*" $line]} {
            if {![llength $cards]} { error "$file: continuation before any card" }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } elseif {$line ne "" && ![string match "\\**" $line]} {
            lappend cards $line
        }
    }
    return $cards
}

# Pins, model and sizes of a card; m and mult must be 1 and are left out.
proc device {card} {
    set at [lsearch -glob $card sky130_fd_pr__*]
    if {$at < 0} { error "no kit model in: $card" }
    set sizes {}
    foreach word [lrange $card [expr {$at + 1}] end] {
        if {![regexp {^([^=]+)=(.+)$} $word -> key value]} { error "garbled parameter '$word' in: $card" }
        if {[string tolower $key] in {m mult}} {
            if {$value != 1} { error "multiplied device: $card" }
            continue
        }
        dict set sizes [string tolower $key] $value
    }
    list [lrange $card 1 [expr {$at - 1}]] [lindex $card $at] $sizes
}

# COMPARISON
# instances pairs each load prefix of the deck with the netlist of the cell it stands for. Every device of
# the cell must be in the deck as x<prefix>_<device>, with its model and sizes, and the cell's nets must
# go to one deck net each. Returns the differences, one a line.
proc differences {deck instances} {
    set loads [dict create]
    foreach card [cards $deck] {
        if {[regexp -nocase {^(x\S+)\s} $card -> name]} { dict set loads [string tolower $name] $card }
    }
    set found {}
    dict for {prefix netlist} $instances {
        set nets [dict create]
        foreach card [cards $netlist] {
            if {![string match -nocase xm* [lindex $card 0]]} { continue }
            set name [string tolower "x${prefix}_[string range [lindex $card 0] 1 end]"]
            if {![dict exists $loads $name]} {
                lappend found "$name: missing"
                continue
            }
            lassign [device $card] pins model sizes
            lassign [device [dict get $loads $name]] loadpins loadmodel loadsizes
            if {$loadmodel ne $model} { lappend found "$name: $loadmodel, not $model" }
            dict for {key value} $sizes {
                if {![dict exists $loadsizes $key]} {
                    lappend found "$name: no $key"
                } elseif {[dict get $loadsizes $key] != $value} {
                    lappend found "$name: $key=[dict get $loadsizes $key], not $value"
                }
            }
            dict for {key value} $loadsizes {
                if {![dict exists $sizes $key]} { lappend found "$name: $key that the cell has not" }
            }
            if {[llength $loadpins] != [llength $pins]} {
                lappend found "$name: [llength $loadpins] pins, not [llength $pins]"
                continue
            }
            foreach pin $pins loadpin $loadpins {
                if {[dict exists $nets $pin] && [dict get $nets $pin] ne $loadpin} {
                    lappend found "$name: $pin on $loadpin and on [dict get $nets $pin]"
                }
                dict set nets $pin $loadpin
            }
        }
    }
    join $found \n
}

set netlists [file join $root build xschem]
set deck {}
foreach {prefix cell} {
    ota1 ota_fc ota2 ota_fc_q
    integ1_rsp sw_n integ1_rsn sw_n integ1_rso sw_tg
    integ2_rsp sw_n integ2_rsn sw_n integ2_rso sw_tg
} {
    dict set deck $prefix [file join $netlists $cell.spice]
}
set small [dict create cell [file join $cases bias_loads_cell.spice]]

# DECK
test bias-loads-deck {every load of the start-up bench matches the device it stands for} -body {
    differences [file join $root benches bias_alone.sp] $deck
} -result {}

# CASES
test bias-loads-same {a copy of the cell matches} -body {
    differences [file join $cases bias_loads_same.sp] $small
} -result {}

test bias-loads-width {a load at half its width is found} -body {
    differences [file join $cases bias_loads_width.sp] $small
} -result {xcell_m2: w=30, not 60}

test bias-loads-model {a load of the other threshold is found} -body {
    differences [file join $cases bias_loads_model.sp] $small
} -result {xcell_m3: sky130_fd_pr__pfet_01v8, not sky130_fd_pr__pfet_01v8_lvt}

test bias-loads-missing {a device with no load is found} -body {
    differences [file join $cases bias_loads_missing.sp] $small
} -result {xcell_m3: missing}

test bias-loads-pins {drain and source swapped on one load are found} -body {
    differences [file join $cases bias_loads_pins.sp] $small
} -match glob -result {xcell_m2: * on * and on *}

test bias-loads-garbled {a garbled size fails} -body {
    differences [file join $cases bias_loads_garbled.sp] $small
} -returnCodes error -match glob -result {garbled parameter 'W60'*}

test bias-loads-no-netlist {a netlist that is not there fails} -body {
    differences [file join $cases bias_loads_same.sp] [dict create cell [file join $cases absent.spice]]
} -returnCodes error -match glob -result {*no such netlist}

cleanupTests
