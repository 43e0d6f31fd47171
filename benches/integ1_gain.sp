.param tcycle=500n
.param thigh=97.45n
.param tstart=1n
.param trise={tstart+0.1n}
.param tfall={tstart+thigh+0.3n}
.param rphase=200

* SUPPLIES AND REFERENCES
vdd vddsrc 0 {vdd}
rdd vddsrc vdd 1
vddt vdd vddt 0
vrp vrpsrc 0 {vrefp}
rrp vrpsrc vrefp 10
vrn vrnsrc 0 {vrefn}
rrn vrnsrc vrefn 10

* BIAS
* The values that the bias cell gives at this corner's trimmed code, with its source resistances and the
* decoupling of VCMI, from the table that scripts/integ1_gain.tcl reads.
iibp ibp 0 {ibp_ua*1u}
vbpcs vbpcsrc 0 {vbpc_v}
rbpc vbpcsrc vbpc {vbpc_kohm*1k}
vbncs vbncsrc 0 {vbnc_v}
rbnc vbncsrc vbnc {vbnc_kohm*1k}
vcmbs vcmbsrc 0 {vcmb_v}
rcmb vcmbsrc vcmb {vcmb_kohm*1k}
vcmis vcmisrc 0 {vcmi_v}
rcmi vcmisrc vcmi {vcmi_kohm*1k}
xcmi1 vcmi 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1
xcmi2 vcmi 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1

* PHASES
* The bench's clock rises at tstart and falls thigh later, as in the clock generator's own run. Each phase
* has that run's delay and 10% to 90% edge after the clock's rise (r) and fall (f), through about the
* on-resistance of the generator's output inverters. Phase 2 is stretched to 400 ns so each step settles
* far below the gain error.
.subckt clocked out vss idle=0 active=1.8 delay_r=1n edge_r=1n delay_f=1n edge_f=1n
vphase src vss pulse({idle} {active} {trise+delay_r-edge_r/1.6} {edge_r/0.8} {edge_f/0.8}
+ {tfall-trise+delay_f-delay_r-edge_f/1.6-edge_r/1.6} {tcycle})
rphase src out {rphase}
.ends

xp1 p1 0 clocked idle={phase_low_v} active={phase_high_v} delay_r={p1_delay_r_ns*1n} edge_r={p1_edge_r_ns*1n}
+ delay_f={p1_delay_f_ns*1n} edge_f={p1_edge_f_ns*1n}
xp1b p1b 0 clocked idle={phase_high_v} active={phase_low_v} delay_r={p1b_delay_r_ns*1n} edge_r={p1b_edge_r_ns*1n}
+ delay_f={p1b_delay_f_ns*1n} edge_f={p1b_edge_f_ns*1n}
xp1d p1d 0 clocked idle={phase_low_v} active={phase_high_v} delay_r={p1d_delay_r_ns*1n} edge_r={p1d_edge_r_ns*1n}
+ delay_f={p1d_delay_f_ns*1n} edge_f={p1d_edge_f_ns*1n}
xp1db p1db 0 clocked idle={phase_high_v} active={phase_low_v} delay_r={p1db_delay_r_ns*1n} edge_r={p1db_edge_r_ns*1n}
+ delay_f={p1db_delay_f_ns*1n} edge_f={p1db_edge_f_ns*1n}
xp2 p2 0 clocked idle={phase_high_v} active={phase_low_v} delay_r={p2_delay_r_ns*1n} edge_r={p2_edge_r_ns*1n}
+ delay_f={p2_delay_f_ns*1n} edge_f={p2_edge_f_ns*1n}
xp2b p2b 0 clocked idle={phase_low_v} active={phase_high_v} delay_r={p2b_delay_r_ns*1n} edge_r={p2b_edge_r_ns*1n}
+ delay_f={p2b_delay_f_ns*1n} edge_f={p2b_edge_f_ns*1n}

* DECISIONS
* Phase 2's reference switches close in the cycles of their decision: alternating for 40 cycles, then
* high throughout. A gated pulse is active from the clock's fall in cycle first until its next rise, every
* period, count times, and two in series make up each switch's phase.
.subckt gated out vss idle=0 active=1.8 delay_r=1n edge_r=1n delay_f=1n edge_f=1n first=0 period=1u count=1
vphase out vss pulse({idle} {active} {first*tcycle+tfall+delay_f-edge_f/1.6} {edge_f/0.8} {edge_r/0.8}
+ {tcycle+trise-tfall+delay_r-delay_f-edge_r/1.6-edge_f/1.6} {period} {count})
.ends

xp2dp1 p2dp1 0 gated idle={phase_low_v} active={phase_high_v} delay_r={p2dp_delay_r_ns*1n} edge_r={p2dp_edge_r_ns*1n}
+ delay_f={p2dp_delay_f_ns*1n} edge_f={p2dp_edge_f_ns*1n} first=0 period={2*tcycle} count=20
xp2dp2 p2dpsrc p2dp1 gated idle=0 active={phase_high_v-phase_low_v} delay_r={p2dp_delay_r_ns*1n}
+ edge_r={p2dp_edge_r_ns*1n} delay_f={p2dp_delay_f_ns*1n} edge_f={p2dp_edge_f_ns*1n} first=40 period={tcycle} count=1000
rp2dp p2dpsrc p2dp {rphase}
xp2dpb1 p2dpb1 0 gated idle={phase_high_v} active={phase_low_v} delay_r={p2dpb_delay_r_ns*1n} edge_r={p2dpb_edge_r_ns*1n}
+ delay_f={p2dpb_delay_f_ns*1n} edge_f={p2dpb_edge_f_ns*1n} first=0 period={2*tcycle} count=20
xp2dpb2 p2dpbsrc p2dpb1 gated idle=0 active={phase_low_v-phase_high_v} delay_r={p2dpb_delay_r_ns*1n}
+ edge_r={p2dpb_edge_r_ns*1n} delay_f={p2dpb_delay_f_ns*1n} edge_f={p2dpb_edge_f_ns*1n} first=40 period={tcycle} count=1000
rp2dpb p2dpbsrc p2dpb {rphase}
xp2dn p2dnsrc 0 gated idle={phase_low_v} active={phase_high_v} delay_r={p2dn_delay_r_ns*1n} edge_r={p2dn_edge_r_ns*1n}
+ delay_f={p2dn_delay_f_ns*1n} edge_f={p2dn_edge_f_ns*1n} first=1 period={2*tcycle} count=20
rp2dn p2dnsrc p2dn {rphase}
xp2dnb p2dnbsrc 0 gated idle={phase_high_v} active={phase_low_v} delay_r={p2dnb_delay_r_ns*1n} edge_r={p2dnb_edge_r_ns*1n}
+ delay_f={p2dnb_delay_f_ns*1n} edge_f={p2dnb_edge_f_ns*1n} first=1 period={2*tcycle} count=20
rp2dnb p2dnbsrc p2dnb {rphase}

* RESET OFF
vrsti rstisrc 0 {phase_low_v}
rrsti rstisrc rsti {rphase}
vrstib rstibsrc 0 {phase_high_v}
rrstib rstibsrc rstib {rphase}

* INPUT
* 40 cycles at zero, then 0.3 V and 0.7 V with the decision held high, so the output walks down 8 steps and
* up 21 steps of 0.1 V across the full swing. Inputs move in phase 2.
.param tdown={40*tcycle+300n}
.param tup={48*tcycle+300n}
vinp vinpsrc 0 pwl(0 {vcm} {tdown} {vcm} {tdown+1n} {vcm+0.15} {tup} {vcm+0.15} {tup+1n} {vcm+0.35})
vinn vinnsrc 0 pwl(0 {vcm} {tdown} {vcm} {tdown+1n} {vcm-0.15} {tup} {vcm-0.15} {tup+1n} {vcm-0.35})
rinp vinpsrc vinp 100
rinn vinnsrc vinn 100

* CIRCUIT
xdut vdd vddt 0 vinp vinn vrefp vrefn outp outn p1 p1b p1d p1db p2 p2b p2dp p2dpb p2dn p2dnb rsti rstib
+ ibp vbpc vbnc vcmi vcmb integ1

* NEXT STAGE
* The second integrator's sampling branch on each output: its input transmission gate, one unit, and its
* top-plate switch to VCMI.
xspn outp p1d bp2 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xspp outp p1db bp2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0 mult=1 m=1
xcp tp2 bp2 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xtp tp2 p1 vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xsnn outn p1d bn2 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xsnp outn p1db bn2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0 mult=1 m=1
xcn tn2 bn2 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xtn tn2 p1 vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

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
