.param tcycle=195.3125n
.param tstep={1n+40*tcycle}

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
* 40 cycles at zero input with alternating decisions, then +FS is sampled and the next phase 2,
* with the decision low (feedback -Vref), is stretched to 3 us.
vck ckpulse 0 pulse(0 {vdd} 1n 0.2n 0.2n 97.45n {tcycle})
bclk clksrc 0 v = time < tstep + 150n ? v(ckpulse) : 0
rclk clksrc clk 100
vdalt dalt 0 pulse(0 {vdd} 20n 0.5n 0.5n {tcycle} {2*tcycle})
bd dsrc 0 v = time < tstep ? v(dalt) : 0
bdb dbsrc 0 v = vdd - v(dsrc)
rd dsrc d 1k
rdb dbsrc db 1k
vrst rst 0 0
vinp vinpsrc 0 pwl(0 {vcm} {tstep-50n} {vcm} {tstep-49n} {vcm+(vrefp-vrefn)/2})
vinn vinnsrc 0 pwl(0 {vcm} {tstep-50n} {vcm} {tstep-49n} {vcm-(vrefp-vrefn)/2})
rinp vinpsrc vinp 100
rinn vinnsrc vinn 100

* CIRCUIT
xbias vdd 0 vrefn trim0 trim1 trim2 trim3 ibp1 ibp2 vbpc vbnc vcmi vcmb bias
xclk vdd 0 clk rst d db p1 p1b p1d p1db p2 p2b p2d p2db p2dp p2dpb p2dn p2dnb rsti rstib clkgen
xint1 vdd vddt 0 vinp vinn vrefp vrefn outp outn p1 p1b p1d p1db p2 p2b p2dp p2dpb p2dn p2dnb rsti rstib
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


.control
save v(outp) v(outn) v(p2)
tran 2n 11.2u
let vout = v(outp) - v(outn)
let phase2 = v(p2)
linearize vout phase2
set wr_singlescale
set wr_vecnames
wrdata step.txt vout phase2
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
