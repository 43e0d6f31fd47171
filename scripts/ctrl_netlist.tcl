namespace eval ctrl_netlist {
    variable ports {clk rst_n cmp dout ovl int_rst}
    variable supplies {VPWR VDD VPB VDD VGND VSS VNB VSS}
}

proc ctrl_netlist::read_file {path} {
    if {![file readable $path]} {
        error "ctrl_netlist: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# KIT CELLS
# Returns a dict from each subcircuit of a SPICE library to its pins and its device count.
proc ctrl_netlist::read_cells {text} {
    set text [regsub -all {\n\+} $text " "]
    set cells {}
    set name ""
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set name [lindex $words 1]
            set pins {}
            foreach word [lrange $words 2 end] {
                if {[string first "=" $word] >= 0} {
                    break
                }
                lappend pins $word
            }
            dict set cells $name [dict create pins $pins devices 0]
        } elseif {$keyword eq ".ends"} {
            set name ""
        } elseif {$name ne "" && [string index $keyword 0] ne "."} {
            dict with cells $name {
                incr devices
            }
        }
    }
    return $cells
}

# GATE-LEVEL VERILOG
proc ctrl_netlist::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text
    set pattern {\\\S+|[A-Za-z_][A-Za-z0-9_$]*(?:\[\d+\])?|\d+'[bB][01]|[().,;]|\S}
    return [regexp -all -inline -- $pattern $text]
}

# The next token of the caller's list, which must be what is expected.
proc ctrl_netlist::take {} {
    upvar 1 tokens tokens position position
    if {$position >= [llength $tokens]} {
        error "ctrl_netlist: the netlist ends early"
    }
    set token [lindex $tokens $position]
    incr position
    return $token
}

proc ctrl_netlist::expect {what} {
    upvar 1 tokens tokens position position
    set token [take]
    if {$token ne $what} {
        error "ctrl_netlist: expected '$what' but read '$token' (token [expr {$position - 1}])"
    }
}

# A name as written in SPICE, which must not be shared with another Verilog name of its kind.
proc ctrl_netlist::unique {kind token} {
    upvar 1 seen seen
    set spice [name $token]
    if {$spice eq ""} {
        return ""
    }
    if {[dict exists $seen $kind $spice] && [dict get $seen $kind $spice] ne $token} {
        error "ctrl_netlist: $token and [dict get $seen $kind $spice] are both written as $spice"
    }
    dict set seen $kind $spice $token
    return $spice
}

# Reads one module of cell instances. Returns a dict with its name, its ports and a list of
# instances, each {cell name connections}, with connections a dict from pin to net.
proc ctrl_netlist::read_verilog {text} {
    set tokens [tokens $text]
    set position 0
    set seen [dict create net {} instance {}]

    expect module
    set module [take]
    expect (
    set module_ports {}
    while {[set token [take]] ne ")"} {
        if {$token ne ","} {
            lappend module_ports [unique net $token]
        }
    }
    expect ";"

    set instances {}
    while {true} {
        set token [take]
        if {$token eq "endmodule"} {
            break
        }
        if {$token in {input output inout wire}} {
            while {[take] ne ";"} {}
            continue
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $token]} {
            error "ctrl_netlist: cannot read a statement at '$token' (token [expr {$position - 1}])"
        }
        set cell $token
        set instance [take]
        if {[dict exists $seen instance [name $instance]]} {
            error "ctrl_netlist: instance $instance is written twice"
        }
        set instance [unique instance $instance]
        expect (
        set connections {}
        while {true} {
            set token [take]
            if {$token eq ")"} {
                break
            }
            if {$token eq ","} {
                continue
            }
            if {$token ne "."} {
                error "ctrl_netlist: expected a named pin in $instance but read '$token'"
            }
            set pin [take]
            expect (
            set net [take]
            if {$net eq ")"} {
                set net ""
            } else {
                expect )
            }
            if {[dict exists $connections $pin]} {
                error "ctrl_netlist: pin $pin of $instance is connected twice"
            }
            dict set connections $pin [unique net $net]
        }
        expect ";"
        lappend instances [list $cell $instance $connections]
    }
    return [dict create module $module ports $module_ports instances $instances nets [dict keys [dict get $seen net]]]
}

# A Verilog name as written in SPICE: escapes dropped, and every character that ngspice
# could misread replaced by an underscore.
proc ctrl_netlist::name {token} {
    if {[string index $token 0] eq "\\"} {
        set token [string range $token 1 end]
    }
    if {$token eq ""} {
        return ""
    }
    if {[regexp {^\d+'[bB]([01])$} $token -> bit]} {
        return [expr {$bit ? "VDD" : "VSS"}]
    }
    if {[regexp {^\d} $token] || [regexp {^[,;()]$} $token]} {
        error "ctrl_netlist: '$token' is not a net or instance name"
    }
    return [regsub -all {[^A-Za-z0-9_]} $token "_"]
}

# SUBCIRCUIT
proc ctrl_netlist::subckt {design cells source} {
    variable ports
    variable supplies

    if {[lsort [dict get $design ports]] ne [lsort $ports]} {
        error "ctrl_netlist: the module has ports [dict get $design ports], not $ports"
    }
    set lines {}
    set left_out {}
    set open 0
    foreach instance [dict get $design instances] {
        lassign $instance cell name connections
        if {![dict exists $cells $cell]} {
            error "ctrl_netlist: the kit SPICE defines no $cell (instance $name)"
        }
        if {[dict get $cells $cell devices] == 0} {
            dict incr left_out $cell
            continue
        }
        set element X$name
        set pins [dict get $cells $cell pins]
        foreach pin [dict keys $connections] {
            if {$pin ni $pins} {
                error "ctrl_netlist: $cell has no pin $pin (instance $name)"
            }
        }
        set nets {}
        foreach pin $pins {
            if {[dict exists $supplies $pin]} {
                lappend nets [dict get $supplies $pin]
            } elseif {[dict exists $connections $pin] && [dict get $connections $pin] ne ""} {
                lappend nets [dict get $connections $pin]
            } else {
                set spare open_[incr open]
                if {$spare in [dict get $design nets]} {
                    error "ctrl_netlist: the netlist already has a net $spare"
                }
                lappend nets $spare
            }
        }
        lappend lines "$element [join $nets] $cell"
    }

    set text "* Generated by scripts/ctrl_netlist.tcl from [file tail $source]\n"
    if {[dict size $left_out] > 0} {
        set counts {}
        set total 0
        dict for {cell number} $left_out {
            lappend counts "$number $cell"
            incr total $number
        }
        append text "* $total cells without devices left out: [join $counts {, }]\n"
    }
    append text ".subckt ctrl VDD VSS $ports\n"
    append text [join $lines "\n"]\n
    append text ".ends ctrl\n"
    return $text
}

proc ctrl_netlist::generate {verilog_path spice_path kit_path} {
    set cells [read_cells [read_file $kit_path]]
    set design [read_verilog [read_file $verilog_path]]
    set text [subckt $design $cells $verilog_path]
    set channel [open $spice_path w]
    puts -nonewline $channel $text
    close $channel
    return [llength [dict get $design instances]]
}

# COMMAND LINE
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc < 2 || $argc > 3} {
        puts stderr "usage: tclsh scripts/ctrl_netlist.tcl VERILOG SPICE ?KIT_SPICE?"
        exit 1
    }
    lassign $argv verilog_path spice_path kit_path
    if {$kit_path eq ""} {
        set kit_path [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    }
    if {[catch {ctrl_netlist::generate $verilog_path $spice_path $kit_path} message]} {
        file delete $spice_path
        puts stderr $message
        exit 1
    }
}
