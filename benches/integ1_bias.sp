.param tcycle=195.3125n
.param tprobe={36*tcycle}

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
* The decision changes in phase 1 and alternates, so P2DP switches in even cycles and P2DN in odd ones.
vclk clksrc 0 pulse(0 {vdd} 1n 0.2n 0.2n 97.45n {tcycle})
rclk clksrc clk 100
vdalt dsrc 0 pulse(0 {vdd} 50n 0.5n 0.5n {tcycle} {2*tcycle})
rd dsrc d 1k
xdb d db vdd 0 dinv
vrst rst 0 0
vin vin 0 {vcm}

* CIRCUIT
xbias vdd 0 vrefn trim0 trim1 trim2 trim3 ibp1 ibp2 vbpc vbnc vcmi vcmb bias
vibp ibp ibp1 0
xclk vdd 0 clk rst d db p1 p1b p1d p1db p2 p2b p2d p2db p2dp p2dpb p2dn p2dnb rsti rstib clkgen
xint1 vdd vddt 0 vin vin vrefp vrefn outp outn p1 p1b p1d p1db p2 p2b p2dp p2dpb p2dn p2dnb rsti rstib
+ ibp vbpc vbnc vcmi vcmb integ1

* NEXT STAGES
* OTA2's bias diode, as ota_fc_q draws it
vibp2 ibp2d ibp2 0
xibp2 ibp2d ibp2d vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xsp outp bp2 p1d p1db vdd 0 sw_tg
xcp tp2 bp2 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xtp tp2 vcmi p1 0 sw_n
xsn outn bn2 p1d p1db vdd 0 sw_tg
xcn tn2 bn2 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xtn tn2 vcmi p1 0 sw_n

* SOURCE RESISTANCE PROBES
* Small currents drawn from the bias voltages from tprobe on; each node's move gives its source resistance.
ipbpc vbpc 0 pulse(0 0.2u {tprobe} 10n 10n 1 2)
ipbnc vbnc 0 pulse(0 0.2u {tprobe} 10n 10n 1 2)
ipcmi vcmi 0 pulse(0 0.5u {tprobe} 10n 10n 1 2)
ipcmb vcmb 0 pulse(0 1u {tprobe} 10n 10n 1 2)

.subckt dinv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends

.control
save v(clk) v(vdd) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2dp) v(p2dpb) v(p2dn) v(p2dnb)
+ v(vbpc) v(vbnc) v(vcmi) v(vcmb) i(vibp) i(vibp2) i(vddt)
let tcycle = 195.3125n
tran 1n 8.4u

* BIAS AT THE CODE, AVERAGED OVER FOUR CYCLES
let from = 31 * tcycle + 1n
let to = 35 * tcycle + 1n
meas tran ibp avg i(vibp) from=$&from to=$&to
meas tran ibp2 avg i(vibp2) from=$&from to=$&to
meas tran tail avg i(vddt) from=$&from to=$&to
let ibp_ua = ibp * 1e6
let ibp2_ua = ibp2 * 1e6
let tail_ua = tail * 1e6
foreach name vbpc vbnc vcmi vcmb
  meas tran {$name}_v avg v($name) from=$&from to=$&to
end
print ibp_ua ibp2_ua tail_ua vbpc_v vbnc_v vcmi_v vcmb_v

* SOURCE RESISTANCES
let from = 39 * tcycle + 1n
let to = 43 * tcycle + 1n
foreach name vbpc vbnc vcmi vcmb
  meas tran {$name}_probed avg v($name) from=$&from to=$&to
end
let vbpc_kohm = (vbpc_v - vbpc_probed) / 0.2u / 1e3
let vbnc_kohm = (vbnc_v - vbnc_probed) / 0.2u / 1e3
let vcmi_kohm = (vcmi_v - vcmi_probed) / 0.5u / 1e3
let vcmb_kohm = (vcmb_v - vcmb_probed) / 1u / 1e3
print vbpc_kohm vbnc_kohm vcmi_kohm vcmb_kohm

* PHASES AT THE CORE
* Each phase's edge after the clock's fall in cycle 33 and after its rise in cycle 34, as the delay of its
* 50% crossing from the clock's and its 10% to 90% time. P2DP is taken a cycle later, where it switches.
let clock_fall = 33 * tcycle + 40n
let clock_rise = 34 * tcycle - 40n
meas tran fall_at when v(clk)='vdd/2' fall=1 td=$&clock_fall
meas tran rise_at when v(clk)='vdd/2' rise=1 td=$&clock_rise
let high_at = rise_at + 50n
let low_at = fall_at + 50n
meas tran high_level find v(p1) at=$&high_at
meas tran low_level find v(p1) at=$&low_at
let phase_high_v = high_level
let phase_low_v = low_level
print phase_high_v phase_low_v
foreach name p1 p1b p1d p1db p2 p2b p2dn p2dnb
  meas tran half when v($name)='vdd/2' cross=1 td=$&fall_at
  meas tran low when v($name)='0.1*vdd' cross=1 td=$&fall_at
  meas tran high when v($name)='0.9*vdd' cross=1 td=$&fall_at
  let delay = (half - fall_at) * 1e9
  let edge = abs(high - low) * 1e9
  echo "{$name}_delay_f_ns = $&delay"
  echo "{$name}_edge_f_ns = $&edge"
  meas tran half when v($name)='vdd/2' cross=1 td=$&rise_at
  meas tran low when v($name)='0.1*vdd' cross=1 td=$&rise_at
  meas tran high when v($name)='0.9*vdd' cross=1 td=$&rise_at
  let delay = (half - rise_at) * 1e9
  let edge = abs(high - low) * 1e9
  echo "{$name}_delay_r_ns = $&delay"
  echo "{$name}_edge_r_ns = $&edge"
end
let clock_fall = clock_fall + tcycle
let clock_rise = clock_rise + tcycle
meas tran fall_at when v(clk)='vdd/2' fall=1 td=$&clock_fall
meas tran rise_at when v(clk)='vdd/2' rise=1 td=$&clock_rise
foreach name p2dp p2dpb
  meas tran half when v($name)='vdd/2' cross=1 td=$&fall_at
  meas tran low when v($name)='0.1*vdd' cross=1 td=$&fall_at
  meas tran high when v($name)='0.9*vdd' cross=1 td=$&fall_at
  let delay = (half - fall_at) * 1e9
  let edge = abs(high - low) * 1e9
  echo "{$name}_delay_f_ns = $&delay"
  echo "{$name}_edge_f_ns = $&edge"
  meas tran half when v($name)='vdd/2' cross=1 td=$&rise_at
  meas tran low when v($name)='0.1*vdd' cross=1 td=$&rise_at
  meas tran high when v($name)='0.9*vdd' cross=1 td=$&rise_at
  let delay = (half - rise_at) * 1e9
  let edge = abs(high - low) * 1e9
  echo "{$name}_delay_r_ns = $&delay"
  echo "{$name}_edge_r_ns = $&edge"
end
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
