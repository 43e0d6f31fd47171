# Parallel fingers of Magic's flat extraction, merged into one instance with m= copies.
#
# Magic writes each finger of a drawn device, and each unit of a capacitor array, as an instance of its
# own, so OTA1's input pair is 32 transistors where the schematic has two. ngspice evaluates every instance
# at every time point, and a 24 us run of the whole modulator took 387 s of CPU on Magic's netlists against
# 233 s with their fingers merged. Fingers of one subcircuit that share all their nets, model, W and L are
# one device with m copies. Their drain and source areas and perimeters are kept per net: a finger at a
# row's end has a larger outer diffusion, and the merged copy carries the mean that each net sees, so the
# total junction capacitance on each net is Magic's. Resistors, wiring capacitors and every other line pass
# unchanged.
#
# m= copies share one mismatch draw, so a block whose mismatch is sampled keeps Magic's netlist finger by
# finger.

namespace eval fingers {}

# A dict's value, or a default where the key is missing.
proc fingers::get {values key default} {
    if {[dict exists $values $key]} {
        return [dict get $values $key]
    }
    return $default
}

# Splits a device line's name=value parameters into a dict; the line must give W and L.
proc fingers::parameters {words line} {
    set values {}
    foreach word $words {
        if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> key value] || ![string is double -strict $value]} {
            error "fingers: cannot read '$word' in '$line'"
        }
        dict set values [string tolower $key] $value
    }
    foreach key {w l} {
        if {![dict exists $values $key]} {
            error "fingers: no $key in '$line'"
        }
    }
    if {[dict exists $values m] || [dict exists $values mult]} {
        error "fingers: '$line' is already a multiple"
    }
    return $values
}

# The merged netlist of a flat extraction's text. Returns {text instances_in instances_out}.
proc fingers::merge {text} {
    set lines [split [string trimright $text "\n"] "\n"]
    if {[lsearch -regexp $lines {^\.subckt\s}] < 0} {
        error "fingers: no .subckt in the netlist"
    }
    foreach line [lsearch -all -inline -regexp $lines {^\+}] {
        error "fingers: a continued line is not read: '$line'"
    }
    set groups [dict create]
    set order {}
    set out {}
    set count 0
    set kept 0
    set subckt ""
    foreach line $lines {
        if {![regexp {^[Xx]} $line]} {
            regexp -nocase {^\.subckt\s+(\S+)} $line -> subckt
            lappend out $line
            continue
        }
        incr count
        set words [regexp -all -inline {\S+} $line]
        set model [lsearch -inline -regexp $words {^sky130_fd_pr__}]
        set at [lsearch -exact $words $model]
        if {[regexp {^sky130_fd_pr__[np]fet_} $model] && $at == 5} {
            # A transistor: drain and source may be either way round in a finger.
            lassign [lrange $words 1 4] drain gate source bulk
            set values [fingers::parameters [lrange $words 6 end] $line]
            set nets [lsort [list $drain $source]]
            set key [list mos $subckt {*}$nets $gate $bulk $model [dict get $values w] [dict get $values l]]
            set area [dict create]
            foreach {net a p} [list $drain ad pd $source as ps] {
                dict set area $net [list [fingers::get $values $a 0.0] [fingers::get $values $p 0.0]]
            }
            if {$drain eq $source} {
                dict set area $drain [list [expr {[fingers::get $values ad 0.0] + [fingers::get $values as 0.0]}] \
                    [expr {[fingers::get $values pd 0.0] + [fingers::get $values ps 0.0]}]]
            }
        } elseif {[regexp {^sky130_fd_pr__cap_mim_} $model] && $at == 3} {
            # A MIM capacitor: its top plate comes first, so the order stays.
            set values [fingers::parameters [lrange $words 4 end] $line]
            set key [list cap $subckt {*}[lrange $words 1 2] $model [dict get $values w] [dict get $values l]]
            set area {}
        } elseif {[regexp {^sky130_fd_pr__res_} $model] && $at == 4} {
            # A resistor segment stays as it is: segments in series are not copies.
            lappend out $line
            incr kept
            continue
        } else {
            error "fingers: cannot read the device '$line'"
        }
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create name [lindex $words 0] copies 0 sums {} at [llength $out]]
            lappend out ""
        }
        set group [dict get $groups $key]
        dict incr group copies
        set sums [dict get $group sums]
        dict for {net pair} $area {
            lassign [fingers::get $sums $net {0.0 0.0}] a p
            dict set sums $net [list [expr {$a + [lindex $pair 0]}] [expr {$p + [lindex $pair 1]}]]
        }
        dict set group sums $sums
        dict set groups $key $group
    }
    foreach key $order {
        set group [dict get $groups $key]
        set copies [dict get $group copies]
        if {[lindex $key 0] eq "mos"} {
            lassign $key - - one two gate bulk model w l
            set sums [dict get $group sums]
            lassign [dict get $sums $one] ad pd
            if {$one eq $two} {
                # A finger shorted across itself keeps its whole diffusion on the one net.
                set as [expr {$ad / 2.0}]
                set ps [expr {$pd / 2.0}]
                set ad $as
                set pd $ps
            } else {
                lassign [dict get $sums $two] as ps
            }
            set line [format "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%s l=%s m=%d" \
                [dict get $group name] $one $gate $two $bulk $model [expr {$ad / $copies}] [expr {$pd / $copies}] \
                [expr {$as / $copies}] [expr {$ps / $copies}] $w $l $copies]
        } else {
            lassign $key - - top bottom model w l
            set line [format "%s %s %s %s l=%s w=%s m=%d" [dict get $group name] $top $bottom $model $l $w $copies]
        }
        lset out [dict get $group at] $line
    }
    return [list [join $out "\n"]\n $count [expr {[llength $order] + $kept}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv source target
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/merge_fingers.tcl EXTRACTED.spice MERGED.spice"
        exit 2
    }
    if {[catch {
        set channel [open $source]
        set text [read $channel]
        close $channel
        lassign [fingers::merge $text] merged before after
        set channel [open $target w]
        puts -nonewline $channel "* Generated by scripts/merge_fingers.tcl from [file tail $source]:\
            $before instances merged into $after\n$merged"
        close $channel
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "[file tail $target]: $before instances merged into $after"
}
