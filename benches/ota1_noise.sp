first integrator OTA noise in its integrating phase, .noise estimate

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vtail vdd vddt 0
vrefp refp_src 0 {vrefp}
rrefp refp_src refp 50
vrefn refn_src 0 {vrefn}
rrefn refn_src refn 50

* BIAS AT CODE 8
xbias vdd 0 refn trim0 trim1 trim2 trim3 ibp ibp_other vbpc vbnc vcmi vcmb bias
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 vdd trim3 1k
* diode of the other OTA
xother ibp_other ibp_other vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PHASES HELD IN THE INTEGRATING STATE
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}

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
vinp inp_src 0 {vrefp}
vinn inn_src 0 {vrefn}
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
* Sparse solver, because KLU breaks .noise
option sparse

* INPUT-REFERRED NOISE, 20 HZ TO 20 KHZ
* Referred to the series source at one OTA gate, which equals the differential input noise.
noise v(outp,outn) vtp dec 20 20 20k 1
setplot noise2

* DEVICE GROUPS
let pair = sqrt(inoise_total.m.xota.xm16.msky130_fd_pr__pfet_01v8_lvt^2 + inoise_total.m.xota.xm17.msky130_fd_pr__pfet_01v8_lvt^2) * 1e6
let tail = sqrt(inoise_total.m.xota.xm2.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xota.xm3.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xota.xm4.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xota.xm5.msky130_fd_pr__pfet_01v8^2) * 1e6
let sinks = sqrt(inoise_total.m.xota.xm18.msky130_fd_pr__nfet_01v8^2 + inoise_total.m.xota.xm19.msky130_fd_pr__nfet_01v8^2 + inoise_total.m.xota.xm20.msky130_fd_pr__nfet_01v8^2 + inoise_total.m.xota.xm21.msky130_fd_pr__nfet_01v8^2) * 1e6
let ncasc = sqrt(inoise_total.m.xota.xm14.msky130_fd_pr__nfet_01v8^2 + inoise_total.m.xota.xm15.msky130_fd_pr__nfet_01v8^2) * 1e6
let psrc = sqrt(inoise_total.m.xota.xm6.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xota.xm7.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xota.xm8.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xota.xm9.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xota.xm10.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xota.xm11.msky130_fd_pr__pfet_01v8^2) * 1e6
let pcasc = sqrt(inoise_total.m.xota.xm12.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xota.xm13.msky130_fd_pr__pfet_01v8^2) * 1e6
* flicker of the OTA devices alone
let flicker = sqrt(inoise_total.m.xota.xm16.msky130_fd_pr__pfet_01v8_lvt.1overf^2 + inoise_total.m.xota.xm17.msky130_fd_pr__pfet_01v8_lvt.1overf^2 + inoise_total.m.xota.xm2.msky130_fd_pr__pfet_01v8.1overf^2 + inoise_total.m.xota.xm3.msky130_fd_pr__pfet_01v8.1overf^2 + inoise_total.m.xota.xm4.msky130_fd_pr__pfet_01v8.1overf^2 + inoise_total.m.xota.xm5.msky130_fd_pr__pfet_01v8.1overf^2 + inoise_total.m.xota.xm18.msky130_fd_pr__nfet_01v8.1overf^2 + inoise_total.m.xota.xm19.msky130_fd_pr__nfet_01v8.1overf^2 + inoise_total.m.xota.xm20.msky130_fd_pr__nfet_01v8.1overf^2 + inoise_total.m.xota.xm21.msky130_fd_pr__nfet_01v8.1overf^2 + inoise_total.m.xota.xm14.msky130_fd_pr__nfet_01v8.1overf^2 + inoise_total.m.xota.xm15.msky130_fd_pr__nfet_01v8.1overf^2 + inoise_total.m.xota.xm6.msky130_fd_pr__pfet_01v8.1overf^2 + inoise_total.m.xota.xm7.msky130_fd_pr__pfet_01v8.1overf^2 + inoise_total.m.xota.xm8.msky130_fd_pr__pfet_01v8.1overf^2 + inoise_total.m.xota.xm9.msky130_fd_pr__pfet_01v8.1overf^2 + inoise_total.m.xota.xm10.msky130_fd_pr__pfet_01v8.1overf^2 + inoise_total.m.xota.xm11.msky130_fd_pr__pfet_01v8.1overf^2 + inoise_total.m.xota.xm12.msky130_fd_pr__pfet_01v8.1overf^2 + inoise_total.m.xota.xm13.msky130_fd_pr__pfet_01v8.1overf^2 + inoise_total.m.xota.xm1.msky130_fd_pr__pfet_01v8.1overf^2) * 1e6
let total = inoise_total * 1e6
* bias: the IBP diode, the bias cell, the CMFB and the switches, as what the OTA groups leave
let bias = sqrt(total^2 - pair^2 - tail^2 - sinks^2 - ncasc^2 - psrc^2 - pcasc^2)

echo "noise_uv = $&total"
echo "noise_flicker_uv = $&flicker"
echo "noise_pair_uv = $&pair"
echo "noise_tail_uv = $&tail"
echo "noise_sinks_uv = $&sinks"
echo "noise_ncasc_uv = $&ncasc"
echo "noise_psrc_uv = $&psrc"
echo "noise_pcasc_uv = $&pcasc"
echo "noise_bias_uv = $&bias"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
