.param tcycle=195.3125n
.param tstart=1n
.param tramp=1u
* RST_N rises in phase 2 of cycle 71, so the synchronised reset falls at the rising edge of cycle 73
.param trelease={tstart+71.5*tcycle}

* SUPPLIES AND REFERENCES
vdd vddsrc 0 pwl(0 0 {tramp} {vdd})
rdd vddsrc vdd 1
vrp vrpsrc 0 pwl(0 0 {tramp} {vrefp})
rrp vrpsrc vrefp 10
vrn vrnsrc 0 pwl(0 0 {tramp} {vrefn})
rrn vrnsrc vrefn 10

* TRIMMED CODE
vb0 b0 0 pwl(0 0 {tramp} {vdd*bit0})
vb1 b1 0 pwl(0 0 {tramp} {vdd*bit1})
vb2 b2 0 pwl(0 0 {tramp} {vdd*bit2})
vb3 b3 0 pwl(0 0 {tramp} {vdd*bit3})
rb0 b0 trim0 1k
rb1 b1 trim1 1k
rb2 b2 trim2 1k
rb3 b3 trim3 1k

* CLOCK, RESET AND A -6 DBFS LEVEL
vclk clksrc 0 pulse(0 {vdd} {tstart} 0.2n 0.2n {tcycle/2-0.2n} {tcycle})
rclk clksrc clk 100
vrst rstsrc 0 pwl(0 0 {trelease} 0 {trelease+0.5n} {vdd})
rrst rstsrc rst_n 100
vinp vinpsrc 0 {vcm+0.125}
vinn vinnsrc 0 {vcm-0.125}
rinp vinpsrc vinp 100
rinn vinnsrc vinn 100

xdut vdd vdd 0 clk rst_n vinp vinn vrefp vrefn trim0 trim1 trim2 trim3 dout ovl sucdelta
.include "$ROOT/spice/sucdelta.spice"
.include "$ROOT/build/ctrl/ctrl.spice"
cout dout 0 100f
covl ovl 0 100f

* KLU runs these transients about a fifth faster, with the same results. Bypass skips a device whose
* terminals moved less than the tolerances since its last evaluation, mostly the idle gates of the
* control logic. Steps of up to 20 ns between the clock's edges, where truncation error allows them, as in convert.
.option klu
.option bypass=1

.control
save i(vdd) i(vrp) i(vrn)
tran 2n 24.1u 0 20n
let first = 1n + 73 * 195.3125n
let last = first + 50 * 195.3125n
meas tran supply avg i(vdd) from=$&first to=$&last
meas tran reference_p avg i(vrp) from=$&first to=$&last
meas tran reference_n avg i(vrn) from=$&first to=$&last
let supply_ua = -supply * 1e6
let vrefp_ua = -reference_p * 1e6
let vrefn_ua = -reference_n * 1e6
print supply_ua vrefp_ua vrefn_ua
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
