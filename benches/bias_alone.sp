Bias generator alone, start-up from zero on a supply ramp

.param ramp=1u
.param tstop={ramp + 60u}
.csparam tstop={tstop}
.csparam vsupply={vdd}

* SUPPLY AND REFERENCE RAMPS
vsup vdd_src 0 pwl(0 0 {ramp} {vdd})
rsup vdd_src vdd 2
vrefn refn_src 0 pwl(0 0 {ramp} {vrefn})
rrefn refn_src vrefn 1k
crefn vrefn 0 1p

* TRIM AT CODE 8
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 vdd 10k

* RESET HELD
* RSTI follows the supply, as the clock generator's output does while RST_N is low.
rrsti vdd rsti 1k
rrstib rstib 0 1k

* BIAS
xbias vdd 0 vrefn trim0 trim1 trim2 trim3 ibp1 ibp2 vbpc vbnc vcmi vcmb bias
vibp1 ibp1_ota ibp1 0
vibp2 ibp2_ota ibp2 0

* LOADS
* Every device of ota_fc (OTA1) and ota_fc_q (OTA2) and the reset switches of both integrators, with the
* sizes of their netlists. xota1_m12 stands for M12 of ota_fc, xinteg2_rso_m2 for M2 of integ2's xrso.
* The connections are those of reset: the summing nodes on VCMI, the outputs shorted and CMC on VCMB, so
* that the sinks mirror the replica. The top-plate switches are left out, because they put the sampling
* capacitors on VCMI only during phase 1 and draw no DC. tests/bias_loads.test compares every load with
* its device.
xota1_m1 ibp1_ota ibp1_ota vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0
xota1_m2 tail1 ibp1_ota vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=60 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0.00483 nrs=0.00483 sa=0 sb=0 sd=0
xota1_m3 tail1 ibp1_ota vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=60 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0.00483 nrs=0.00483 sa=0 sb=0 sd=0
xota1_m4 tail1 ibp1_ota vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=60 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0.00483 nrs=0.00483 sa=0 sb=0 sd=0
xota1_m5 tail1 ibp1_ota vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=60 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0.00483 nrs=0.00483 sa=0 sb=0 sd=0
xota1_m6 sp1 ibp1_ota vdd vdd sky130_fd_pr__pfet_01v8 L=6 W=160.6 nf=1 ad=46.574 as=46.574 pd=321.78 ps=321.78 nrd=0.00181 nrs=0.00181 sa=0 sb=0 sd=0
xota1_m7 sp1 ibp1_ota vdd vdd sky130_fd_pr__pfet_01v8 L=6 W=160.6 nf=1 ad=46.574 as=46.574 pd=321.78 ps=321.78 nrd=0.00181 nrs=0.00181 sa=0 sb=0 sd=0
xota1_m8 sp1 ibp1_ota vdd vdd sky130_fd_pr__pfet_01v8 L=6 W=160.6 nf=1 ad=46.574 as=46.574 pd=321.78 ps=321.78 nrd=0.00181 nrs=0.00181 sa=0 sb=0 sd=0
xota1_m9 sn1 ibp1_ota vdd vdd sky130_fd_pr__pfet_01v8 L=6 W=160.6 nf=1 ad=46.574 as=46.574 pd=321.78 ps=321.78 nrd=0.00181 nrs=0.00181 sa=0 sb=0 sd=0
xota1_m10 sn1 ibp1_ota vdd vdd sky130_fd_pr__pfet_01v8 L=6 W=160.6 nf=1 ad=46.574 as=46.574 pd=321.78 ps=321.78 nrd=0.00181 nrs=0.00181 sa=0 sb=0 sd=0
xota1_m11 sn1 ibp1_ota vdd vdd sky130_fd_pr__pfet_01v8 L=6 W=160.6 nf=1 ad=46.574 as=46.574 pd=321.78 ps=321.78 nrd=0.00181 nrs=0.00181 sa=0 sb=0 sd=0
xota1_m12 outp1 vbpc sp1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=132 nf=1 ad=38.28 as=38.28 pd=264.58 ps=264.58 nrd=0.0022 nrs=0.0022 sa=0 sb=0 sd=0
xota1_m13 outn1 vbpc sn1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=132 nf=1 ad=38.28 as=38.28 pd=264.58 ps=264.58 nrd=0.0022 nrs=0.0022 sa=0 sb=0 sd=0
xota1_m14 outp1 vbnc fp1 0 sky130_fd_pr__nfet_01v8 L=0.5 W=66 nf=1 ad=19.14 as=19.14 pd=132.58 ps=132.58 nrd=0.00439 nrs=0.00439 sa=0 sb=0 sd=0
xota1_m15 outn1 vbnc fn1 0 sky130_fd_pr__nfet_01v8 L=0.5 W=66 nf=1 ad=19.14 as=19.14 pd=132.58 ps=132.58 nrd=0.00439 nrs=0.00439 sa=0 sb=0 sd=0
xota1_m16 fn1 sumn1 tail1 tail1 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=240 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 nrd=0.00121 nrs=0.00121 sa=0 sb=0 sd=0
xota1_m17 fp1 sump1 tail1 tail1 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=240 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 nrd=0.00121 nrs=0.00121 sa=0 sb=0 sd=0
xota1_m18 fp1 vcmb 0 0 sky130_fd_pr__nfet_01v8 L=12 W=160.6 nf=1 ad=46.574 as=46.574 pd=321.78 ps=321.78 nrd=0.00181 nrs=0.00181 sa=0 sb=0 sd=0
xota1_m19 fn1 vcmb 0 0 sky130_fd_pr__nfet_01v8 L=12 W=160.6 nf=1 ad=46.574 as=46.574 pd=321.78 ps=321.78 nrd=0.00181 nrs=0.00181 sa=0 sb=0 sd=0
xota1_m20 fp1 vcmb 0 0 sky130_fd_pr__nfet_01v8 L=8 W=88.2 nf=1 ad=25.578 as=25.578 pd=176.98 ps=176.98 nrd=0.00329 nrs=0.00329 sa=0 sb=0 sd=0
xota1_m21 fn1 vcmb 0 0 sky130_fd_pr__nfet_01v8 L=8 W=88.2 nf=1 ad=25.578 as=25.578 pd=176.98 ps=176.98 nrd=0.00329 nrs=0.00329 sa=0 sb=0 sd=0

xota2_m1 ibp2_ota ibp2_ota vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xota2_m2 tail2 ibp2_ota vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xota2_m3 tail2 ibp2_ota vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xota2_m4 tail2 ibp2_ota vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xota2_m5 tail2 ibp2_ota vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xota2_m6 sp2 ibp2_ota vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xota2_m7 sp2 ibp2_ota vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xota2_m8 sp2 ibp2_ota vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xota2_m9 sn2 ibp2_ota vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xota2_m10 sn2 ibp2_ota vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xota2_m11 sn2 ibp2_ota vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xota2_m12 outp2 vbpc sp2 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.00967 nrs=0.00967 sa=0 sb=0 sd=0
xota2_m13 outn2 vbpc sn2 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.00967 nrs=0.00967 sa=0 sb=0 sd=0
xota2_m14 outp2 vbnc fp2 0 sky130_fd_pr__nfet_01v8 L=0.5 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0.01933 nrs=0.01933 sa=0 sb=0 sd=0
xota2_m15 outn2 vbnc fn2 0 sky130_fd_pr__nfet_01v8 L=0.5 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0.01933 nrs=0.01933 sa=0 sb=0 sd=0
xota2_m16 fn2 sumn2 tail2 tail2 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xota2_m17 fp2 sump2 tail2 tail2 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xota2_m18 fp2 vcmb 0 0 sky130_fd_pr__nfet_01v8 L=8 W=17.5 nf=1 ad=5.075 as=5.075 pd=35.58 ps=35.58 nrd=0.0166 nrs=0.0166 sa=0 sb=0 sd=0
xota2_m19 fn2 vcmb 0 0 sky130_fd_pr__nfet_01v8 L=8 W=17.5 nf=1 ad=5.075 as=5.075 pd=35.58 ps=35.58 nrd=0.0166 nrs=0.0166 sa=0 sb=0 sd=0
xota2_m20 fp2 vcmb 0 0 sky130_fd_pr__nfet_01v8 L=8 W=17.5 nf=1 ad=5.075 as=5.075 pd=35.58 ps=35.58 nrd=0.0166 nrs=0.0166 sa=0 sb=0 sd=0
xota2_m21 fn2 vcmb 0 0 sky130_fd_pr__nfet_01v8 L=8 W=17.5 nf=1 ad=5.075 as=5.075 pd=35.58 ps=35.58 nrd=0.0166 nrs=0.0166 sa=0 sb=0 sd=0

xinteg1_rsp_m1 sump1 rsti vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xinteg1_rsn_m1 sumn1 rsti vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xinteg1_rso_m1 outp1 rsti outn1 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xinteg1_rso_m2 outp1 rstib outn1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0

xinteg2_rsp_m1 sump2 rsti vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xinteg2_rsn_m1 sumn2 rsti vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xinteg2_rso_m1 outp2 rsti outn2 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xinteg2_rso_m2 outp2 rstib outn2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0

.control
save v(vdd) vibp1#branch
tran 20n $&tstop 0 50n

* FINAL CURRENT
let tlate = tstop - 5u
meas tran ifinal avg vibp1#branch from=$&tlate to=$&tstop
let final = abs(ifinal)
let final_ua = final * 1e6

* SETTLING FROM 90% SUPPLY
* The last entry into the 5% band counts, and a current already inside it at 90% supply gives zero.
let v90 = 0.9 * vsupply
meas tran t90 when v(vdd)=$&v90 rise=1
let outside = abs(abs(vibp1#branch) - final) - 0.05 * final
meas tran tin when outside=0 fall=last
if (final > 5e-6) & (final < 20e-6) & (tin > 0)
  let start = tin - t90
  if start < 0
    let start = 0
  end
  let start_us = start * 1e6
  print final_ua start_us
else
  echo "IBP1 never reached a working current, no start-up time reported"
end
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc

.end
