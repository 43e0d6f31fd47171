* integ1, extracted by Magic
.subckt integ1 VSS OUTP OUTN
X0 sump OUTP sky130_fd_pr__cap_mim_m3_1 l=11 w=11
Cw0 OUTP sump 1.2e-14
Cw1 sump VSS 2.5f
Cw2 sumn sump 5e-16
Cw3 VSS sumn 3.0e-15
Cw4 OUTN sumn__1 0.25f
Cw5 sumpx VSS 9e-15
Cw6 OUTP OUTN 7e-15
.ends
