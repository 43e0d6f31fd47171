whole modulator on transistors, DC input of a quarter of full scale

.param tcycle=195.3125n
.param tstart=1n
.param tramp=1u
* RST_N rises in phase 2 of cycle 71, so the synchronised reset falls just after the rising edge of cycle 73,
* after the ramp, 10 us for the bias and 16 cycles for the CMFB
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

* CLOCK, RESET AND INPUT
vclk clksrc 0 pulse(0 {vdd} {tstart} 0.2n 0.2n {tcycle/2-0.2n} {tcycle})
rclk clksrc clk 100
vrst rstsrc 0 pwl(0 0 {trelease} 0 {trelease+0.5n} {vdd})
rrst rstsrc rst_n 100
vinp vinpsrc 0 {vcm+dc_input*(vrefp-vrefn)/2}
vinn vinnsrc 0 {vcm-dc_input*(vrefp-vrefn)/2}
rinp vinpsrc vinp 100
rinn vinnsrc vinn 100

xdut vdd vddt 0 clk rst_n vinp vinn vrefp vrefn trim0 trim1 trim2 trim3 dout ovl sucdelta
.include $ROOT/spice/sucdelta.spice
.include $ROOT/build/ctrl/ctrl.spice
* OTA1's tail is read on the VDDT pin, joined to VDD here as in use
vddt vdd vddt 0
cout dout 0 100f
covl ovl 0 100f
.csparam vsupply={vdd}

* KLU runs these transients about a fifth faster, with the same results. Bypass skips a device whose
* terminals moved less than the tolerances since its last evaluation, which cut this run's CPU by a third,
* mostly in the idle gates of the control logic. It moved the first integrator's samples by under 0.5 mV,
* but a decision right at the comparator's threshold can then go the other way (at tt the mean moved by one
* bit of 256).
* A step of up to 20 ns between the clock's edges, where truncation error allows it, cut the time points of a
* 24 us run at tt by 14% against the default of 5 ns; the edges and the settling still set their own steps.
.option klu
.option bypass=1

.control
let tcycle = 195.3125n
let tstart = 1n
let first = 73
let cycles = 256
save v(dout) v(clk) v(xdut.out1p) v(xdut.out1n) v(xdut.rst) i(vddt)
tran 5n 66.5u 0 20n

* TAIL CURRENT AT RELEASE AGAINST ITS FINAL VALUE
* The tail current is averaged over whole clock cycles, which cancel the supply's switching ripple.
let release = tstart + first * tcycle
let before = release - 2 * tcycle
meas tran tail_release avg i(vddt) from=$&before to=$&release
meas tran tail_final avg i(vddt) from=60u to=66u
let tail_release_ua = abs(tail_release) * 1e6
let tail_final_ua = abs(tail_final) * 1e6
let bias_ok = abs(tail_release / tail_final - 1) lt 0.05
print tail_release_ua tail_final_ua bias_ok
if bias_ok eq 0
  echo the tail current had not settled at release
end

* SYNCHRONISED RELEASE
* The integrators' reset must still be high half a cycle before the rising edge of cycle 73 and low half a
* cycle after it, or the bits below are counted from the wrong cycle.
let before = tstart + (first - 0.5) * tcycle
let after = tstart + (first + 0.5) * tcycle
meas tran reset_before find v(xdut.rst) at=$&before
meas tran reset_after find v(xdut.rst) at=$&after
let release_ok = (reset_before gt vsupply / 2) and (reset_after lt vsupply / 2)
print release_ok
if release_ok eq 0
  echo the synchronised reset did not fall at the rising edge of cycle 73
end

* DOUT AFTER THE FALLING EDGE OF CLK
* The first edge of DOUT after release, against the fall of CLK at the pin that registered it
let half = vsupply / 2
let after = release + tcycle
meas tran dout_edge when v(dout)=$&half cross=1 from=$&after
let window = dout_edge - tcycle / 2
meas tran clk_edge when v(clk)=$&half fall=1 from=$&window
let dout_delay_ns = (dout_edge - clk_edge) * 1e9
print dout_delay_ns

* BITSTREAM MEAN
* DOUT is registered on the falling edge of CLK, so each bit is read at 0.9 of its cycle, well clear of both
* edges. The first is the bit of the synchronised release's rising edge, registered half a cycle later.
* The first integrator's output is printed too, 1 ns before each rising edge, where phase 2 ends, for the
* comparison with the model over the same cycles.
let out1 = v(xdut.out1p) - v(xdut.out1n)
let sum = 0
let index = 0
while index lt cycles
  let t = tstart + (first + index + 1) * tcycle - 1n
  meas tran held find out1 at=$&t
  echo integ1 $&index $&held
  let t = tstart + (first + index + 0.9) * tcycle
  meas tran bit find v(dout) at=$&t
  if bit gt vsupply / 2
    let sum = sum + 1
  else
    let sum = sum - 1
  end
  let index = index + 1
end
let mean = sum / cycles
print mean
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
