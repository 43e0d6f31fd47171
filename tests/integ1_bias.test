package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bias_table.tcl]
set cases [file join $root tests cases]

# A corner's values with some of them moved by a factor.
proc moved {values changes} {
    dict for {name factor} $changes {
        dict set values $name [expr {[dict get $values $name] * $factor}]
    }
    return $values
}

set one [bias_table::corner [bias_table::read [file join $cases bias_table_one.txt]] tt]

# READING THE TABLE
test bias-table-read {the case table gives tt at code 8 with 10.242 uA into IBP} -body {
    list [dict size $one] [dict get $one code] [dict get $one ibp_ua]
} -result {53 8 10.242}

test bias-table-garbled {a value that is no number fails} -body {
    bias_table::read [file join $cases bias_table_garbled.txt]
} -returnCodes error -match glob -result {*holds '0.56x', not a number*}

test bias-table-missing {a corner without every quantity fails} -body {
    bias_table::read [file join $cases bias_table_missing.txt]
} -returnCodes error -match glob -result {*gives no vcmb_kohm for tt*}

test bias-table-twice {a quantity given twice fails} -body {
    bias_table::read [file join $cases bias_table_twice.txt]
} -returnCodes error -match glob -result {*gives ibp_ua twice for tt*}

test bias-table-unknown {a row of an unknown quantity fails} -body {
    bias_table::read [file join $cases bias_table_unknown.txt]
} -returnCodes error -match glob -result {*names no known quantity: ibp_na*}

test bias-table-no-file {a table that is not there fails} -body {
    bias_table::read [file join $cases bias_table_absent.txt]
} -returnCodes error -match glob -result {*no table*}

test bias-table-no-corner {a corner that the table lacks fails} -body {
    bias_table::corner [bias_table::read [file join $cases bias_table_one.txt]] ss_hot
} -returnCodes error -match glob -result {*no corner ss_hot*}

# COMPARISON
test bias-table-worst {of 1% on IBP and 3% on VBPC, VBPC is the worst} -body {
    lassign [bias_table::worst [moved $one {ibp_ua 1.01 vbpc_v 0.97}] $one] name percent
    list $name [format %.2f $percent]
} -result {vbpc_v 3.00}

test bias-table-worst-reversed {of 3% on IBP and 1% on VBPC, IBP is the worst} -body {
    lassign [bias_table::worst [moved $one {ibp_ua 1.03 vbpc_v 0.99}] $one] name percent
    list $name [format %.2f $percent]
} -result {ibp_ua 3.00}

test bias-table-worst-phase {a phase edge 2.5% late is found among the bias values} -body {
    lassign [bias_table::worst [moved $one {p2dp_delay_f_ns 1.025 vcmi_v 1.01}] $one] name percent
    list $name [format %.2f $percent]
} -result {p2dp_delay_f_ns 2.50}

test bias-table-low-level {the phases' low level is taken against their high level, 18 mV is 1%} -body {
    set typed $one
    dict set typed phase_low_v [expr {[dict get $one phase_low_v] + 0.01 * [dict get $one phase_high_v]}]
    lassign [bias_table::worst $typed $one] name percent
    list $name [format %.2f $percent]
} -result {phase_low_v 1.00}

test bias-table-code {a code that differs by one is wholly off} -body {
    set typed $one
    dict set typed code 9
    bias_table::worst $typed $one
} -result {code 100.0}

test bias-table-worst-missing {printed values without a quantity fail} -body {
    bias_table::worst $one [dict remove $one vbnc_v]
} -returnCodes error -match glob -result {*printed values have no vbnc_v*}

# READING A LOG
test bias-table-printed {a log's values are read by name} -body {
    dict get [bias_table::printed "vbpc_v = 0.569\nvcmb_v = 0.65 from=1 to=2\nvcmb_v = 0.6527\n" {vbpc_v vcmb_v}] vcmb_v
} -result 0.6527

test bias-table-printed-twice {a log that prints a value twice fails} -body {
    bias_table::printed "vbpc_v = 0.569\nvbpc_v = 0.570\n" {vbpc_v}
} -returnCodes error -match glob -result {*prints vbpc_v 2 times*}

test bias-table-printed-missing {a log without a value fails} -body {
    bias_table::printed "vbpc_v = 0.569\n" {vbpc_v vbnc_v}
} -returnCodes error -match glob -result {*prints vbnc_v 0 times*}

test bias-table-printed-garbled {a value that is no number fails} -body {
    bias_table::printed "vbpc_v = nan\n" {vbpc_v}
} -returnCodes error -match glob -result {*not a number*}

# TYPED VALUES AGAINST THE CELLS
# integ1's gain bench types in what the bias cell and the clock generator give at each corner's trimmed
# code. This runs the bench that prints them, one trim search and one run a corner, and fails when a typed
# value is more than 2% off.
test bias-table-current {every typed value lies within 2% of what the cells give at every corner} -body {
    cd $root
    set out [file join $root build tests integ1_bias]
    set corners {tt ss_cold ss_hot ff_hot}
    file delete -force $out
    exec signoff sim signoff/integ1_bias/integ1_bias.toml integ1_bias --corner [join $corners ,] -j 2 --out $out 2>@1
    set table [bias_table::read [file join $root benches integ1_bias.txt]]
    set result {}
    foreach corner $corners {
        set channel [open [file join $out spec integ1_bias $corner command.log]]
        set printed [bias_table::printed [read $channel]]
        close $channel
        lassign [bias_table::worst [bias_table::corner $table $corner] $printed] name percent
        lappend result $corner [expr {$percent <= $bias_table::tolerance_pct ? "within" : "$name off by [format %.2f $percent]%"}]
    }
    set result
} -result {tt within ss_cold within ss_hot within ff_hot within}

cleanupTests
