second integrator noise in its integrating phase, .noise estimate; scripts/noise.tcl adds the analyses

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vtail vdd vddt 0
vrefp refp_src 0 {vrefp}
rrefp refp_src refp 50
vrefn refn_src 0 {vrefn}
rrefn refn_src refn 50

* BIAS AT THE TRIMMED CODE
xbias vdd 0 refn trim0 trim1 trim2 trim3 ibp_other ibp vbpc vbnc vcmi vcmb bias
vb0 b0 0 {vdd*bit0}
vb1 b1 0 {vdd*bit1}
vb2 b2 0 {vdd*bit2}
vb3 b3 0 {vdd*bit3}
rb0 b0 trim0 1k
rb1 b1 trim1 1k
rb2 b2 trim2 1k
rb3 b3 trim3 1k
* diode of the other OTA (ota_fc M1, 40/2)
xother ibp_other ibp_other vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PHASES HELD IN THE INTEGRATING STATE
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}

* OTA AND CMFB
xota vdd vddt 0 gp gn outp outn cmcg ibp vbpc vbnc vcmb ota_fc_q
xcmfb vdd 0 outp outn cmcs refp refn vcmb p1 p1b p2 p2b cmfb_sc

* LOOP BREAKS
* Middlebrook double injection at the OTA gates and at CMC, so both sides keep their real loading.
vtp gp xp dc 0 ac 0
vtn gn xn dc 0 ac 0 180
itp 0 xp dc 0 ac 0
itn 0 xn dc 0 ac 0 180
vtc cmcg cmcs dc 0 ac 0
itc 0 cmcs dc 0 ac 0

* INTEGRATING-PHASE NETWORK
* As integ2 holds it in phase 2: each Cs2 bottom plate on its reference through the closed gate, the input
* and other reference gates open, the top plate on the summing node through the P2 switch.
xcsp1 topp botp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcsn1 topn botn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcip1 xp outn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcip2 xp outn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcin1 xn outp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcin2 xn outp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xrefp botp refp_bot vdd 0 vdd 0 sw_tg
xrefn botn refn_bot vdd 0 vdd 0 sw_tg
xoffp botp refn_bot 0 vdd vdd 0 sw_tg
xoffn botn refp_bot 0 vdd vdd 0 sw_tg
xinp botp vinp 0 vdd vdd 0 sw_tg
xinn botn vinn 0 vdd vdd 0 sw_tg
xtip topp xp p2 0 sw_n
xtin topn xn p2 0 sw_n
xtsp topp vcmi p1 0 sw_n
xtsn topn vcmi p1 0 sw_n
cwxp xp 0 20f
cwxn xn 0 20f

* REFERENCES AND INPUT AT THE PINS
vrbp refp_bsrc 0 {vrefp}
vrbn refn_bsrc 0 {vrefn}
rrbp refp_bsrc refp_bot 100
rrbn refn_bsrc refn_bot 100
vinp vinp_src 0 {vcm}
vinn vinn_src 0 {vcm}
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* RESET, OPEN
xrstp xp vcmi rst 0 sw_n
xrstn xn vcmi rst 0 sw_n
xrsto outp outn rst rstb vdd 0 sw_tg

* NEXT STAGE
* comparator input and wiring estimate, as in ota2_loop
ccmpp outp 0 20f
ccmpn outn 0 20f
cwop outp 0 50f
cwon outn 0 50f

* VOLTAGE ACROSS THE SAMPLING CAPACITORS
* Noiseless, into a noiseless load
eap ap 0 topp botp 1
ean an 0 topn botn 1
eacross across 0 ap an 1
rap ap 0 1g noisy=0
ran an 0 1g noisy=0
racross across 0 1g noisy=0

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
