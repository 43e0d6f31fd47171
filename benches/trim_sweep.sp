.param tseg=1u
.param tfirst=4u

* SUPPLIES AND REFERENCES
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

* CLOCK AND RESET HELD
* As in the production trim on the top, CLK is held low and the integrator in reset, because the tail does
* not depend on the CMFB's refresh. A clocked sweep read the same code and 59.892 uA at tt against 59.894 uA.
vclk clksrc 0 0
rclk clksrc clk 100
vd dsrc 0 0
rd dsrc d 1k
xdb d db vdd 0 dinv
vrst rstsrc 0 {vdd}
rrst rstsrc rst 100
vin vin 0 {vcm}

* CIRCUIT
xbias vdd 0 vrefn trim0 trim1 trim2 trim3 ibp1 ibp2 vbpc vbnc vcmi vcmb bias
xclk vdd 0 clk rst d db p1 p1b p1d p1db p2 p2b p2d p2db p2dp p2dpb p2dn p2dnb rsti rstib clkgen
xint1 vdd vddt 0 vin vin vrefp vrefn outp outn p1 p1b p1d p1db p2 p2b p2dp p2dpb p2dn p2dnb rsti rstib
+ ibp1 vbpc vbnc vcmi vcmb integ1

* NEXT STAGES
* OTA2's IBP diode (ota_fc_q M1, 10/2) on the bias line that feeds it
xibp2 ibp2 ibp2 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xsp outp bp2 p1d p1db vdd 0 sw_tg
xcp tp2 bp2 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xtp tp2 vcmi p1 0 sw_n
xsn outn bn2 p1d p1db vdd 0 sw_tg
xcn tn2 bn2 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xtn tn2 vcmi p1 0 sw_n

.subckt dinv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* KLU runs these transients about a fifth faster, with the same results.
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
