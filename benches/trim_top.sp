.param tseg=1u
.param tfirst=4u

* SUPPLIES AND REFERENCES
* The tester reads OTA1's tail on the VDDT pin, here through vddt.
vdd vddsrc 0 {vdd}
rdd vddsrc vdd 1
vddt vdd vddt 0
vrp vrpsrc 0 {vrefp}
rrp vrpsrc vrefp 10
vrn vrnsrc 0 {vrefn}
rrn vrnsrc vrefn 10

* CODE SWEEP
* The code counts up once a segment after a longer first one, each bit a square wave through 1 kohm.
vb0 b0 0 pulse(0 {vdd} {tfirst} 1n 1n {tseg-1n} {2*tseg})
vb1 b1 0 pulse(0 {vdd} {tfirst+tseg} 1n 1n {2*tseg-1n} {4*tseg})
vb2 b2 0 pulse(0 {vdd} {tfirst+3*tseg} 1n 1n {4*tseg-1n} {8*tseg})
vb3 b3 0 pulse(0 {vdd} {tfirst+7*tseg} 1n 1n {8*tseg-1n} {16*tseg})
rb0 b0 trim0 1k
rb1 b1 trim1 1k
rb2 b2 trim2 1k
rb3 b3 trim3 1k

* CLOCK HELD, RESET HELD, INPUT AT MID-SCALE
* The tail does not depend on the CMFB's refresh, so the part is trimmed with CLK low and RST_N low.
vclk clksrc 0 0
rclk clksrc clk 100
vrst rstsrc 0 0
rrst rstsrc rst_n 100
vinp vinpsrc 0 {vcm}
vinn vinnsrc 0 {vcm}
rinp vinpsrc vinp 100
rinn vinnsrc vinn 100

xdut vdd vddt 0 clk rst_n vinp vinn vrefp vrefn trim0 trim1 trim2 trim3 dout ovl sucdelta
.include $ROOT/spice/sucdelta.spice
.include $ROOT/build/ctrl/ctrl.spice
cout dout 0 100f
covl ovl 0 100f

.option klu

.control
save i(vddt)
tran 5n 19u
let code = 0
while code lt 16
  let stop = 4u + code * 1u
  let start = stop - 0.3u
  meas tran tail avg i(vddt) from=$&start to=$&stop
  let tail_ua = tail * 1e6
  echo sweep $&code $&tail_ua
  let code = code + 1
end
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
