whole modulator on transistors, overload at 0.9 of full scale and recovery at 0.5

.param tcycle=195.3125n
.param tstart=1n
.param tramp=1u
* RST_N rises in phase 2 of cycle 71, so the synchronised reset falls at the rising edge of cycle 73, as in convert
.param trelease={tstart+71.5*tcycle}
.param high_input=0.9
.param low_input=0.5
.param overload_cycles=64
* The input falls in phase 2 of the last overload cycle, while the input switches are open.
.param tstep={tstart+(73+overload_cycles)*tcycle-tcycle/4}

* SUPPLIES AND REFERENCES
vdd vddsrc 0 pwl(0 0 {tramp} {vdd})
rdd vddsrc vdd 1
vrp vrpsrc 0 pwl(0 0 {tramp} {vrefp})
rrp vrpsrc vrefp 10
vrn vrnsrc 0 pwl(0 0 {tramp} {vrefn})
rrn vrnsrc vrefn 10

* TRIM AT CODE 8
vtrim3 trim3src 0 pwl(0 0 {tramp} {vdd})
rt3 trim3src trim3 1k
rt0 0 trim0 1k
rt1 0 trim1 1k
rt2 0 trim2 1k

* CLOCK, RESET AND INPUT
vclk clksrc 0 pulse(0 {vdd} {tstart} 0.2n 0.2n {tcycle/2-0.2n} {tcycle})
rclk clksrc clk 100
vrst rstsrc 0 pwl(0 0 {trelease} 0 {trelease+0.5n} {vdd})
rrst rstsrc rst_n 100
vinp vinpsrc 0 pwl(0 {vcm+high_input*(vrefp-vrefn)/2} {tstep} {vcm+high_input*(vrefp-vrefn)/2}
+ {tstep+2n} {vcm+low_input*(vrefp-vrefn)/2})
vinn vinnsrc 0 pwl(0 {vcm-high_input*(vrefp-vrefn)/2} {tstep} {vcm-high_input*(vrefp-vrefn)/2}
+ {tstep+2n} {vcm-low_input*(vrefp-vrefn)/2})
rinp vinpsrc vinp 100
rinn vinnsrc vinn 100

xdut vdd vdd 0 clk rst_n vinp vinn vrefp vrefn trim0 trim1 trim2 trim3 dout ovl sucdelta
.include ../spice/sucdelta.spice
.include ../build/ctrl/ctrl.spice
cout dout 0 100f
covl ovl 0 100f

.csparam vsupply={vdd}
.csparam high_input={high_input}
.csparam low_input={low_input}
.csparam overload_cycles={overload_cycles}

.option klu

.control
let tcycle = 195.3125n
let tstart = 1n
let first = 73
let cycles = 320
save v(dout) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
tran 5n 76.8u

* RECORD
* After the count, each line gives the cycle after release, the input it sampled, both integrator outputs at
* the end of its phase 2 (1 ns before the next rising clock edge) and its bit, read at 0.9 of the cycle as in convert.
let out1 = v(xdut.out1p) - v(xdut.out1n)
let out2 = v(xdut.out2p) - v(xdut.out2n)
echo record $&cycles
let index = 0
while index lt cycles
  let held = tstart + (first + index + 1) * tcycle - 1n
  let late = tstart + (first + index + 0.9) * tcycle
  meas tran out1_end find out1 at=$&held
  meas tran out2_end find out2 at=$&held
  meas tran dout_late find v(dout) at=$&late
  if index lt overload_cycles
    let input = high_input
  else
    let input = low_input
  end
  if dout_late gt vsupply / 2
    let bit = 1
  else
    let bit = 0
  end
  echo cycle $&index $&input $&out1_end $&out2_end $&bit
  let index = index + 1
end
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
