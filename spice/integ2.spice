.subckt integ2 VDD VSS INP INN VREFP VREFN OUTP OUTN P1 P1B P1D P1DB P2 P2B P2DP P2DPB P2DN P2DNB RSTI RSTIB
+ IBP VBPC VBNC VCMI VCMB

* AMPLIFIER
xota VDD VDD VSS sumn sump OUTP OUTN cmc IBP VBPC VBNC VCMB ota_fc_q
xcmfb VDD VSS OUTP OUTN cmc VREFP VREFN VCMB P1 P1B P2 P2B cmfb_sc

* POSITIVE BRANCH
* Cs2p samples INP while integ1 holds, and integrates on P2 as integ1 does.
xinp INP botp P1D P1DB VDD VSS sw_tg
xrpp VREFP botp P2DP P2DPB VDD VSS sw_tg
xrnp VREFN botp P2DN P2DNB VDD VSS sw_tg
xcsp topp botp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xtsp topp VCMI P1 VSS sw_n
xtip topp sump P2 VSS sw_n
xcip1 sump OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcip2 sump OUTP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1

* NEGATIVE BRANCH
xinn INN botn P1D P1DB VDD VSS sw_tg
xrpn VREFN botn P2DP P2DPB VDD VSS sw_tg
xrnn VREFP botn P2DN P2DNB VDD VSS sw_tg
xcsn topn botn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xtsn topn VCMI P1 VSS sw_n
xtin topn sumn P2 VSS sw_n
xcin1 sumn OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcin2 sumn OUTN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1

* RESET
* Summing nodes go to VCMI, not across Ci, so the input pair keeps its headroom.
xrsp sump VCMI RSTI VSS sw_n
xrsn sumn VCMI RSTI VSS sw_n
xrso OUTP OUTN RSTI RSTIB VDD VSS sw_tg

.ends integ2
