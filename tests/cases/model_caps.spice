* integ1 as extracted: four sampling and eight integrating units a side, CMFB units and dummies
.subckt integ1 VDD VDDT VSS INP INN OUTP OUTN sump sumn
X1 topp botp sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X2 topp botp sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X3 topp botp sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X4 topp botp sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X5 topn botn sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X6 topn botn sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X7 topn botn sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X8 topn botn sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X9 sump OUTP sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X10 sump OUTP sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X11 sump OUTP sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X12 sump OUTP sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X13 sump OUTP sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X14 sump OUTP sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X15 OUTP sump sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X16 sump OUTP sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X17 sumn OUTN sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X18 sumn OUTN sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X19 sumn OUTN sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X20 sumn OUTN sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X21 sumn OUTN sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X22 sumn OUTN sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X23 sumn OUTN sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X24 sumn
+ OUTN sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X25 cmc OUTP sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X26 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=11 w=11
.ends integ1

.subckt integ2 VDD VSS OUTP OUTN sump sumn
X1 topp botp sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X2 topn botn sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X3 sump OUTP sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X4 sump OUTP sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X5 sumn OUTN sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X6 sumn OUTN sky130_fd_pr__cap_mim_m3_1 l=7 w=7
.ends integ2

.subckt integ3 VDD VSS OUTP OUTN sump sumn
X1 topp botp sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X2 topn botn sky130_fd_pr__cap_mim_m3_1 l=11 w=11
.ends integ3

* integ1 with its units merged into m= copies, as scripts/merge_fingers.tcl writes it
.subckt integ4 VDD VSS OUTP OUTN sump sumn
X1 topp botp sky130_fd_pr__cap_mim_m3_1 l=11 w=11 m=4
X2 topn botn sky130_fd_pr__cap_mim_m3_1 l=11 w=11 m=4
X3 sump OUTP sky130_fd_pr__cap_mim_m3_1 l=11 w=11 m=7
X4 OUTP sump sky130_fd_pr__cap_mim_m3_1 l=11 w=11 m=1
X5 sumn OUTN sky130_fd_pr__cap_mim_m3_1 l=11 w=11 m=8
X6 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=11 w=11 m=20
.ends integ4

.subckt integ5 VDD VSS OUTP OUTN sump sumn
X1 topp botp sky130_fd_pr__cap_mim_m3_1 l=11 w=11 m=4
X2 topn botn sky130_fd_pr__cap_mim_m3_1 l=11 w=11 m=four
X3 sump OUTP sky130_fd_pr__cap_mim_m3_1 l=11 w=11 m=8
X5 sumn OUTN sky130_fd_pr__cap_mim_m3_1 l=11 w=11 m=8
.ends integ5
