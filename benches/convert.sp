whole modulator on transistors, DC input of a quarter of full scale

.param tcycle=195.3125n
.param tstart=1n
.param tramp=1u
* released in phase 1 of cycle 73, after the ramp, 10 us for the bias and 16 cycles for the CMFB
.param trelease={tstart+73*tcycle+20n}
.param dc_input=0.25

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
vrst rstsrc 0 pwl(0 0 {tramp} {vdd} {trelease} {vdd} {trelease+0.5n} 0)
rrst rstsrc rst 100
vinp vinpsrc 0 {vcm+dc_input*(vrefp-vrefn)/2}
vinn vinnsrc 0 {vcm-dc_input*(vrefp-vrefn)/2}
rinp vinpsrc vinp 100
rinn vinnsrc vinn 100

xdut vdd 0 clk rst vinp vinn vrefp vrefn trim0 trim1 trim2 trim3 dout sucdelta
.include ../spice/sucdelta.spice
.include ../spice/integ2.spice
cout dout 0 100f

* KLU runs these transients about a fifth faster, with the same results.
.option klu

.control
let tcycle = 195.3125n
let tstart = 1n
let first = 73
let cycles = 256
save v(dout) @m.xdut.xint1.xota.xm2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xint1.xota.xm3.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xint1.xota.xm4.msky130_fd_pr__pfet_01v8[id] @m.xdut.xint1.xota.xm5.msky130_fd_pr__pfet_01v8[id]
tran 5n 66.5u

* TAIL CURRENT AT RELEASE AGAINST ITS FINAL VALUE
let tail12 = @m.xdut.xint1.xota.xm2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xint1.xota.xm3.msky130_fd_pr__pfet_01v8[id]
let tail34 = @m.xdut.xint1.xota.xm4.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xint1.xota.xm5.msky130_fd_pr__pfet_01v8[id]
let tail = tail12 + tail34
let release = tstart + first * tcycle + 20n
meas tran tail_release find tail at=$&release
meas tran tail_final avg tail from=60u to=66u
let tail_release_ua = abs(tail_release) * 1e6
let tail_final_ua = abs(tail_final) * 1e6
let bias_ok = abs(tail_release / tail_final - 1) lt 0.05
print tail_release_ua tail_final_ua bias_ok
set settled = "$&bias_ok"

* BITSTREAM MEAN
* Each bit is read mid-cycle, at the clock's falling edge, when the comparator's latch holds it.
* linearize makes a new plot, so the tail figures above are printed first.
linearize v(dout)
let grid = time[1] - time[0]
let sum = 0
let index = 0
while index lt cycles
  let sample = floor((tstart + (first + index) * tcycle + tcycle / 2) / grid + 0.5)
  if v(dout)[sample] gt 0.9
    let sum = sum + 1
  else
    let sum = sum - 1
  end
  let index = index + 1
end
let mean = sum / cycles
if $settled
  print mean
else
  echo the tail current had not settled at release
end
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
