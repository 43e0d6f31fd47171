.param tcycle=195.3125n
.param thigh=97.45n
.param tstart=1n
.param trise={tstart+0.1n}
.param tfall={tstart+thigh+0.3n}
.param rphase=200
.param cycles=30
.param trelease={tstart+20*tcycle+50n}
.param tstep={tstart+(cycles-1)*tcycle+400n}
.param dstep=10m

* SUPPLIES
vdd vddsrc 0 {vdd}
rdd vddsrc vdd 1

* REFERENCES
* A differential step of 2 dstep on the references, while phase 2 holds them on Cs2.
vrp vrpsrc 0 pwl(0 {vrefp} {tstep} {vrefp} {tstep+0.5n} {vrefp+dstep})
rrp vrpsrc vrefp 10
vrn vrnsrc 0 pwl(0 {vrefn} {tstep} {vrefn} {tstep+0.5n} {vrefn-dstep})
rrn vrnsrc vrefn 10

* BIAS
* The values that the bias cell gives at this corner's trimmed code, with its source resistances and the
* decoupling of VCMI, from the table that scripts/integ2_loop.tcl reads.
iibp ibp 0 {ibp2_ua*1u}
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
* Each phase has the clock generator's delay and 10% to 90% edge after the clock's rise (r) and fall (f),
* through about the on-resistance of its output inverters. The clock runs for the given cycles and then
* stays low, so phase 2 holds from the last fall on. The decision is +1 throughout.
.subckt clocked out vss idle=0 active=1.8 delay_r=1n edge_r=1n delay_f=1n edge_f=1n
vphase src vss pulse({idle} {active} {trise+delay_r-edge_r/1.6} {edge_r/0.8} {edge_f/0.8}
+ {tfall-trise+delay_f-delay_r-edge_f/1.6-edge_r/1.6} {tcycle} {cycles})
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
xp2dp p2dp 0 clocked idle={phase_high_v} active={phase_low_v} delay_r={p2dp_delay_r_ns*1n} edge_r={p2dp_edge_r_ns*1n}
+ delay_f={p2dp_delay_f_ns*1n} edge_f={p2dp_edge_f_ns*1n}
xp2dpb p2dpb 0 clocked idle={phase_low_v} active={phase_high_v} delay_r={p2dpb_delay_r_ns*1n} edge_r={p2dpb_edge_r_ns*1n}
+ delay_f={p2dpb_delay_f_ns*1n} edge_f={p2dpb_edge_f_ns*1n}
vp2dn p2dnsrc 0 {phase_low_v}
rp2dn p2dnsrc p2dn {rphase}
vp2dnb p2dnbsrc 0 {phase_high_v}
rp2dnb p2dnbsrc p2dnb {rphase}

* RESET
* Released in phase 1 of cycle 20, so that the CMFB has settled the outputs' common mode first.
vrsti rstisrc 0 pwl(0 {phase_high_v} {trelease} {phase_high_v} {trelease+0.5n} {phase_low_v})
rrsti rstisrc rsti {rphase}
vrstib rstibsrc 0 pwl(0 {phase_low_v} {trelease} {phase_low_v} {trelease+0.5n} {phase_high_v})
rrstib rstibsrc rstib {rphase}

* INPUT
* integ1's outputs held at the references, so each cycle's charge on Cs2 cancels and the output stays
* near zero until the step.
vinp vinpsrc 0 {vrefp}
vinn vinnsrc 0 {vrefn}
rinp vinpsrc vinp 100
rinn vinnsrc vinn 100

* CIRCUIT
xdut vdd 0 vinp vinn vrefp vrefn outp outn p1 p1b p1d p1db p2 p2b p2dp p2dpb p2dn p2dnb rsti rstib
+ ibp vbpc vbnc vcmi vcmb integ2

* NEXT STAGE
* The comparator's input pair and its tail switch, off while phase 1 is low, with the drains reset to VDD.
xcinp vdd outp ctail 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 mult=1 m=1
xcinn vdd outn ctail 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 mult=1 m=1
xctail ctail p1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

.control
save v(outp) v(outn) v(xdut.sump) v(xdut.sumn)
let tstep = 1n + 29 * 195.3125n + 400n
let tfrom = tstep - 50n
let tend = tstep + 350n
tran 0.25n $&tend $&tfrom 0.5n
linearize v(outp) v(outn) v(xdut.sump) v(xdut.sumn)
let vod = v(outp) - v(outn)
let vsum = v(xdut.sump) - v(xdut.sumn)
let ocm = (v(outp) + v(outn)) / 2

* OPERATING POINT AND SIZE OF THE STEP
let before = tstep - 5n
meas tran vod_before find vod at=$&before
let after = tend - 1n
meas tran vod_after find vod at=$&after
meas tran ocm_v find ocm at=$&before
meas tran sum_peak max vsum from=$&tstep to=$&after
meas tran sum_trough min vsum from=$&tstep to=$&after
let step_mv = (vod_after - vod_before) * 1e3
let sum_swing_mv = (sum_peak - sum_trough) * 1e3
echo "tstep = $&tstep"
echo "step_mv = $&step_mv"
echo "sum_swing_mv = $&sum_swing_mv"
echo "ocm_v = $&ocm_v"
set wr_singlescale
set wr_vecnames
wrdata step.txt vod
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
