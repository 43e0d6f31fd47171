first-integrator OTA gain over the output swing, transient

.param tcycle=500n
.param thigh=97.45n
.param tstart=1n

* SUPPLIES AND REFERENCES
vdd vddsrc 0 {vdd}
rdd vddsrc vdd 1
vddt vdd vddt 0
vrp vrpsrc 0 {vrefp}
rrp vrpsrc vrefp 10
vrn vrnsrc 0 {vrefn}
rrn vrnsrc vrefn 10

* TRIMMED CODE
vb0 b0 0 {vdd*bit0}
vb1 b1 0 {vdd*bit1}
vb2 b2 0 {vdd*bit2}
vb3 b3 0 {vdd*bit3}
rb0 b0 trim0 1k
rb1 b1 trim1 1k
rb2 b2 trim2 1k
rb3 b3 trim3 1k

* CLOCK AND DECISIONS
* Phase 2 is stretched to 400 ns so each step settles far below the gain error.
vclk clksrc 0 pulse(0 {vdd} {tstart} 0.2n 0.2n {thigh} {tcycle})
rclk clksrc clk 100
vdalt dalt 0 pulse(0 {vdd} {tstart+tcycle/2} 0.5n 0.5n {tcycle} {2*tcycle})
bd dsrc 0 v = time < 40*tcycle ? v(dalt) : vdd
bdb dbsrc 0 v = vdd - v(dsrc)
rd dsrc d 1k
rdb dbsrc db 1k
vrst rst 0 0

* INPUT
* 40 cycles at zero with alternating decisions, then 0.3 V and 0.7 V with the decision held high, so the
* output walks down 7 steps and up 23 steps of 0.1 V across the full swing. Inputs move in phase 2.
.param tdown={40*tcycle+300n}
.param tup={47*tcycle+300n}
vinp vinpsrc 0 pwl(0 {vcm} {tdown} {vcm} {tdown+1n} {vcm+0.15} {tup} {vcm+0.15} {tup+1n} {vcm+0.35})
vinn vinnsrc 0 pwl(0 {vcm} {tdown} {vcm} {tdown+1n} {vcm-0.15} {tup} {vcm-0.15} {tup+1n} {vcm-0.35})
rinp vinpsrc vinp 100
rinn vinnsrc vinn 100

* CIRCUIT
xbias vdd 0 vrefn trim0 trim1 trim2 trim3 ibp1 ibp2 vbpc vbnc vcmi vcmb bias
xclk vdd 0 clk rst d db p1 p1b p1d p1db p2 p2b p2d p2db p2dp p2dpb p2dn p2dnb rsti rstib clkgen
xdut vdd vddt 0 vinp vinn vrefp vrefn outp outn p1 p1b p1d p1db p2 p2b p2dp p2dpb p2dn p2dnb rsti rstib
+ ibp1 vbpc vbnc vcmi vcmb integ1

* NEXT STAGES
* OTA2's IBP diode on the bias, and the second integrator's sampling branch on each output.
xibp2 ibp2 ibp2 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xsp outp bp2 p1d p1db vdd 0 sw_tg
xcp tp2 bp2 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xtp tp2 vcmi p1 0 sw_n
xsn outn bn2 p1d p1db vdd 0 sw_tg
xcn tn2 bn2 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xtn tn2 vcmi p1 0 sw_n


.control
save v(outp) v(outn) v(xdut.sump) v(xdut.sumn) i(vddt)
let tcycle = 500n
let tstart = 1n
tran 5n 35.5u

* end of each stretched phase 2, just before the clock rises
let first = 40
let last = 69
let count = last - first + 1
let vout = vector(count)
let vx = vector(count)
let index = 0
while index lt count
  let t = tstart + (first + index + 1) * tcycle - 3n
  meas tran op find v(outp) at=$&t
  meas tran on find v(outn) at=$&t
  meas tran xp find v(xdut.sumn) at=$&t
  meas tran xn find v(xdut.sump) at=$&t
  let vout[index] = op - on
  let vx[index] = xp - xn
  let index = index + 1
end

* LEVELS FOR THE SWING GAIN
* scripts/swing_gain.tcl takes the gain of each step and interpolates it at the ends of the swing.
let index = 0
while index lt count
  let level_out = vout[index]
  let level_x = vx[index]
  echo level $&index $&level_out $&level_x
  let index = index + 1
end
let span = vecmax(vout) - vecmin(vout)
meas tran tail_avg avg i(vddt) from=15u to=20u
let tail_ua = tail_avg * 1e6
meas tran cm_hi find v(outp) at=19.9u
meas tran cm_lo find v(outn) at=19.9u
let out_cm = (cm_hi + cm_lo) / 2
print span out_cm tail_ua
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
