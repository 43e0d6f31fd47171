first integrator OTA in its integrating phase: loop gain, phase margins and DC gain

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vtail vdd vddt 0
vrefp refp_src 0 {vrefp}
rrefp refp_src refp 50
vrefn refn_src 0 {vrefn}
rrefn refn_src refn 50

* BIAS AT THE TRIMMED CODE
xbias vdd 0 refn trim0 trim1 trim2 trim3 ibp ibp_other vbpc vbnc vcmi vcmb bias
vb0 b0 0 {vdd*bit0}
vb1 b1 0 {vdd*bit1}
vb2 b2 0 {vdd*bit2}
vb3 b3 0 {vdd*bit3}
rb0 b0 trim0 1k
rb1 b1 trim1 1k
rb2 b2 trim2 1k
rb3 b3 trim3 1k
* diode of the other OTA (ota_fc_q M1, 10/2)
xother ibp_other ibp_other vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CLOCKS
* Sixty periods, then P2 stays high for the gain steps. At time zero P2 is high, so .ac sees the integrating phase.
* From zero at ss_cold the bias takes about 4 us and the CMFB another 3 us to bring the output common mode in.
.param per=195.312n
vp1 p1_src 0 pulse(0 {vdd} 2.5n 0.2n 0.2n 93n {per} 60)
vp1b p1b_src 0 pulse({vdd} 0 2.5n 0.2n 0.2n 93n {per} 60)
vp2 p2_src 0 pulse({vdd} 0 0.5n 0.2n 0.2n 97.5n {per} 60)
vp2b p2b_src 0 pulse(0 {vdd} 0.5n 0.2n 0.2n 97.5n {per} 60)
vrst rst_src 0 pwl(0 0 1n 0 1.2n {vdd} 11778.75n {vdd} 11778.95n 0)
vrstb rstb_src 0 pwl(0 {vdd} 1n {vdd} 1.2n 0 11778.75n 0 11778.95n {vdd})
rp1 p1_src p1 300
rp1b p1b_src p1b 300
rp2 p2_src p2 300
rp2b p2b_src p2b 300
rrst rst_src rst 300
rrstb rstb_src rstb 300

* OTA AND CMFB
xota vdd vddt 0 gp gn outp outn cmcg ibp vbpc vbnc vcmb ota_fc
xcmfb1 vdd 0 outp outn cmcs refp refn vcmb p1 p1b p2 p2b cmfb_sc
xcmfb2 vdd 0 outp outn cmcs refp refn vcmb p1 p1b p2 p2b cmfb_sc

* LOOP BREAKS
* Middlebrook double injection at the OTA gates and at CMC, so both sides keep their real loading.
vtp gp xp dc 0 ac 0
vtn gn xn dc 0 ac 0 180
itp 0 xp dc 0 ac 0
itn 0 xn dc 0 ac 0 180
vtc cmcg cmcs dc 0 ac 0
itc 0 cmcs dc 0 ac 0

* INTEGRATING-PHASE NETWORK
xcdo1 outp outn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcsp1 xp botp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcsp2 xp botp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcsp3 xp botp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcsp4 xp botp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcsp5 xp botp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcsp6 xp botp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcsn1 xn botn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcsn2 xn botn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcsn3 xn botn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcsn4 xn botn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcsn5 xn botn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcsn6 xn botn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcip1 xp outn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcip2 xp outn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcip3 xp outn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcip4 xp outn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcip5 xp outn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcip6 xp outn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcip7 xp outn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcip8 xp outn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcip9 xp outn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcip10 xp outn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcip11 xp outn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcip12 xp outn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcin1 xn outp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcin2 xn outp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcin3 xn outp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcin4 xn outp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcin5 xn outp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcin6 xn outp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcin7 xn outp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcin8 xn outp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcin9 xn outp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcin10 xn outp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcin11 xn outp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcin12 xn outp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xbotp botp inp vdd 0 vdd 0 sw_tg
xbotn botn inn vdd 0 vdd 0 sw_tg
xtopp xp vcmi p1 0 sw_n
xtopn xn vcmi p1 0 sw_n
cwxp xp 0 20f
cwxn xn 0 20f

* INPUT STEPS ON THE BOTTOM PLATES
vinp inp_src 0 pwl(0 {vrefp} 11978.75n {vrefp} 11979.75n {vrefp+0.2} 13178.75n {vrefp+0.2} 13179.75n {vrefp-0.2})
vinn inn_src 0 pwl(0 {vrefn} 11978.75n {vrefn} 11979.75n {vrefn-0.2} 13178.75n {vrefn-0.2} 13179.75n {vrefn+0.2})
rinp inp_src inp 100
rinn inn_src inn 100

* RESET
xrstp xp vcmi rst 0 sw_n
xrstn xn vcmi rst 0 sw_n
xrsto outp outn rst rstb vdd 0 sw_tg

* NEXT-STAGE LOAD
xldp outp c2tp vdd 0 vdd 0 sw_tg
xldn outn c2tn vdd 0 vdd 0 sw_tg
xc2p c2bp c2tp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xc2n c2bn c2tn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xc2sp c2bp vcmi vdd 0 sw_n
xc2sn c2bn vcmi vdd 0 sw_n
* wiring estimate
cwop outp 0 50f
cwon outn 0 50f

* BENCH-ONLY DC PATHS
* The summing nodes and CMC have no DC path. Each gets an integrating current source that holds it at DC
* to the charge that reset and refresh leave (summing nodes at VCMI, outputs at the reference mid-point).
* Its 1 kF state cannot move within a run, so it is open in .ac, .noise and transient.
vsweep sweep 0 0
bexp 0 sxp i = v(vcmi) + (v(outn) - v(outp) + v(sweep)) / 2 - v(xp)
bexn 0 sxn i = v(vcmi) - (v(outn) - v(outp) + v(sweep)) / 2 - v(xn)
becm 0 scm i = (v(outp) + v(outn) - v(refp) - v(refn)) / 2 + v(vcmb) - v(cmcs)
csxp sxp 0 1k
rsxp sxp 0 1e15 noisy=0
csxn sxn 0 1k
rsxn sxn 0 1e15 noisy=0
cscm scm 0 1k
rscm scm 0 1e15 noisy=0
bixp 0 xp i = 1n * v(sxp)
bixn 0 xn i = 1n * v(sxn)
bicm 0 cmcs i = 1n * v(scm)

.control
save v(xp) v(xn) v(gp) v(gn) v(outp) v(outn) v(cmcs) v(cmcg) vtp#branch vtn#branch vtc#branch

* DIFFERENTIAL LOOP
alter vtp acmag=1
alter vtn acmag=1
ac dec 20 100 10g
alter vtp acmag=0
alter vtn acmag=0
alter itp acmag=1
alter itn acmag=1
ac dec 20 100 10g
alter itp acmag=0
alter itn acmag=0
let gain = db((ac1.v(outp) - ac1.v(outn)) / (ac1.v(gp) - ac1.v(gn)))
let gain_ac_db = gain[0]
let tv = -(ac1.v(xp) - ac1.v(xn)) / (ac1.v(gp) - ac1.v(gn))
let idiff = -(ac2.vtp#branch - ac2.vtn#branch) / 2
let ti = (1 - idiff) / idiff
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
set wr_singlescale
set wr_vecnames
wrdata dloop.txt loop_re loop_im
set gain_ac_db = "$&gain_ac_db"

* COMMON-MODE LOOP
alter vtc acmag=1
ac dec 20 100 10g
alter vtc acmag=0
alter itc acmag=1
ac dec 20 100 10g
alter itc acmag=0
let tvc = -ac3.v(cmcs) / ac3.v(cmcg)
let icm = -ac4.vtc#branch
let tic = (1 - icm) / icm
let cmloop = (tvc * tic - 1) / (tvc + tic + 2)
let loop_re = real(cmloop)
let loop_im = imag(cmloop)
wrdata cmloop.txt loop_re loop_im

* DC GAIN IN TRANSIENT, CMFB CLOCKED
* Starts from zero (uic) and comes up through reset, which also shows start-up. The DC paths then carry no current.
save v(outp) v(outn) v(xp) v(xn) vtail#branch
tran 0.5n 14378.75n 0 2n uic
let vodt = v(outp) - v(outn)
let vxdt = v(xp) - v(xn)
let vcmt = (v(outp) + v(outn)) / 2
meas tran vod1 find vodt at=13158.75n
meas tran vod2 find vodt at=14358.75n
meas tran vx1 find vxdt at=13158.75n
meas tran vx2 find vxdt at=14358.75n
meas tran vcm2 find vcmt at=14358.75n
meas tran itail find vtail#branch at=14358.75n
let gain_tran = (vod2 - vod1) / (vx2 - vx1)
let itail_ua = itail * 1e6
set vod1 = "$&vod1"
set vod2 = "$&vod2"
set gain_tran = "$&gain_tran"
set ocm_v = "$&vcm2"
set itail_ua = "$&itail_ua"

* DC GAIN OVER THE OUTPUT RANGE
save v(outp) v(outn) v(gp) v(gn)
* The gain is a ratio of microvolt steps at the gates, which default tolerances turn into noise.
option reltol=1e-6 vntol=1e-9
dc vsweep -0.85 0.85 0.025
let vodc = v(outp) - v(outn)
let gdc = db(deriv(vodc) / deriv(v(gp) - v(gn)))
let gain_min = vecmin(gdc)
let swing_lo = vecmin(vodc)
let swing_hi = vecmax(vodc)
set gain_min = "$&gain_min"
set swing_lo = "$&swing_lo"
set swing_hi = "$&swing_hi"

* FIGURES
if ($vod1 lt 0.15) | ($vod1 gt 0.25) | ($vod2 lt -0.25) | ($vod2 gt -0.15) | ($gain_tran le 0)
  echo "transient steps did not move the output from +0.2 V to -0.2 V"
else
  let gain_tran_db = db($gain_tran)
  echo "gain_ac_db = $gain_ac_db"
  echo "gain_tran_db = $&gain_tran_db"
  echo "gain_min_db = $gain_min"
  echo "swing_lo_v = $swing_lo"
  echo "swing_hi_v = $swing_hi"
  echo "ocm_v = $ocm_v"
  echo "itail_ua = $itail_ua"
end
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
