.subckt integ1 VDD VDDT VSS INP INN VREFP VREFN OUTP OUTN P1 P1B P1D P1DB P2 P2B P2DP P2DPB P2DN P2DNB RSTI RSTIB
+ IBP VBPC VBNC VCMI VCMB

* AMPLIFIER
xota VDD VDDT VSS sumn sump OUTP OUTN cmc IBP VBPC VBNC VCMB ota_fc
* Two CMFB cells double the refresh against CMC's gate load, so the common mode settles within start-up.
xcmfb1 VDD VSS OUTP OUTN cmc VREFP VREFN VCMB P1 P1B P2 P2B cmfb_sc
xcmfb2 VDD VSS OUTP OUTN cmc VREFP VREFN VCMB P1 P1B P2 P2B cmfb_sc

* NOISE BANDWIDTH
* One unit across the outputs narrows the closed-loop band that phase 2 holds on Cs1. It spends
* settling margin for about 1 dB less of the OTA's sampled noise.
xcdo1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1

* POSITIVE BRANCH
* Cs1p samples INP and pushes its charge into sump, whose Ci1p feeds OUTP.
xinp INP botp P1D P1DB VDD VSS sw_tg
xrpp VREFP botp P2DP P2DPB VDD VSS sw_tg
xrnp VREFN botp P2DN P2DNB VDD VSS sw_tg
xcsp1 topp botp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcsp2 topp botp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcsp3 topp botp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcsp4 topp botp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcsp5 topp botp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcsp6 topp botp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xtsp topp VCMI P1 VSS sw_n
xtip topp sump P2 VSS sw_n
xcip1 sump OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcip2 sump OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcip3 sump OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcip4 sump OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcip5 sump OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcip6 sump OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcip7 sump OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcip8 sump OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcip9 sump OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcip10 sump OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcip11 sump OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcip12 sump OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1

* NEGATIVE BRANCH
xinn INN botn P1D P1DB VDD VSS sw_tg
xrpn VREFN botn P2DP P2DPB VDD VSS sw_tg
xrnn VREFP botn P2DN P2DNB VDD VSS sw_tg
xcsn1 topn botn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcsn2 topn botn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcsn3 topn botn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcsn4 topn botn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcsn5 topn botn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcsn6 topn botn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xtsn topn VCMI P1 VSS sw_n
xtin topn sumn P2 VSS sw_n
xcin1 sumn OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcin2 sumn OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcin3 sumn OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcin4 sumn OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcin5 sumn OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcin6 sumn OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcin7 sumn OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcin8 sumn OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcin9 sumn OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcin10 sumn OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcin11 sumn OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcin12 sumn OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1

* RESET
* Summing nodes go to VCMI, not across Ci, so the input pair keeps its headroom.
xrsp sump VCMI RSTI VSS sw_n
xrsn sumn VCMI RSTI VSS sw_n
xrso OUTP OUTN RSTI RSTIB VDD VSS sw_tg

.ends integ1
