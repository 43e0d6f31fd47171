namespace eval spice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cpu_seconds 0.0                ;# of every ngspice run so far
}

# Writes a deck from the corner's header, the cells' netlist and a body file, and runs ngspice on it.
# The body may name the project's folder as $ROOT and set parameters from values, a dict. It must
# print its CPU time (scripts/cpu_time.tcl), which is added to cpu_seconds.
proc spice::run {folder name body_file values} {
    return [spice::finish [spice::start $folder $name $body_file $values]]
}

# Starts ngspice on a deck as spice::run writes it and returns at once, with a handle for spice::finish.
# Runs started together proceed side by side, one thread each.
proc spice::start {folder name body_file values} {
    variable root
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($variable)] || ![file readable $::env($variable)]} {
            error "spice: $variable names no readable file; run this through signoff"
        }
    }
    set channel [open $body_file]
    set body [string map [list {$ROOT} $root] [read $channel]]
    close $channel

    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "$name"
    puts $channel ".include \"$::env(SIGNOFF_HEADER)\""
    puts $channel ".include \"$::env(SIGNOFF_NETLIST)\""
    dict for {key value} $values {
        puts $channel ".param $key=$value"
    }
    puts $channel $body
    close $channel

    # ngspice writes its data files into the folder it runs in. Its output is line-buffered, because a
    # block-buffered log can split a line that a shell command of the deck prints into the middle of another.
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set status [catch {open |[list sh -c {exec stdbuf -oL -eL ngspice -b "$0" > "$1" 2>&1} $deck $log] r} pipe]
    cd $here
    if {$status} {
        error "spice: ngspice did not start on $name: $pipe"
    }
    return [list $pipe $name $log]
}

# Waits for a run that spice::start began, checks its log and returns the log's text.
proc spice::finish {run} {
    lassign $run pipe name log
    set status [catch {close $pipe} message options]
    set code [expr {$status ? [dict get $options -errorcode] : {}}]
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach pattern {{(?m)^\s*(Error|ERROR)\M} {Timestep too small} {simulation\(s\) aborted} {(?m)^\s*error:}} {
        if {[regexp -- $pattern $text line]} {
            error "spice: $name failed ($line); see $log"
        }
    }
    if {$status && [lindex $code 0] eq "CHILDSTATUS"} {
        error "spice: ngspice exited with status [lindex $code 2] on $name; see $log"
    }
    spice::count_cpu $text
    return $text
}

# Ends a started run that is no longer wanted, because another step failed.
# A run that spice::finish has already closed is left alone.
proc spice::abandon {run} {
    set pipe [lindex $run 0]
    if {[catch {pid $pipe} pids]} {
        return
    }
    foreach pid $pids {
        catch {exec kill $pid}
    }
    catch {close $pipe}
}

# A deck of benches/ written into the folder without its title line, as a body for spice::run. Returns
# the body's path.
proc spice::body {folder name {suffix body}} {
    variable root
    set channel [open [file join $root benches $name.sp]]
    set lines [split [read $channel] "\n"]
    close $channel
    set body [file join $folder $name.$suffix]
    set channel [open $body w]
    puts $channel [join [lrange $lines 1 end] "\n"]
    close $channel
    return $body
}

# The values that a log prints as "name = number".
proc spice::value {text name} {
    if {![regexp -line -- "^\\s*$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "spice: the log prints no $name"
    }
    return $value
}

proc spice::count_cpu {text} {
    variable cpu_seconds
    set cpu_seconds [expr {$cpu_seconds + [spice::value $text cpu_s]}]
}
