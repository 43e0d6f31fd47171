* integ1, extracted by Magic
.subckt integ1 VSS OUTP OUTN
Cw0 OUTP sump 1.2e-14
Cw1 sump VSS two
Cw3 VSS sumn 3.0e-15
.ends
