* A row of four fingers of one transistor, drain and source alternating, the outer fingers with twice the
* source area; a fifth finger on another gate; a shorted dummy; three capacitor units, one turned round;
* and two resistor segments, which stay apart.
.subckt pair D G S B T
X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=8 w=2 l=0.5
X1 S G D B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X2 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X3 S G D B sky130_fd_pr__nfet_01v8 ad=2 pd=8 as=1 ps=4 w=2 l=0.5
X4 D T S B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X5 B B B B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=12 w=2 l=0.5
X6 T S sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X7 T S sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X8 S T sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X9 D T B sky130_fd_pr__res_high_po_0p69 l=10
X10 D T B sky130_fd_pr__res_high_po_0p69 l=10
C0 D S 2.5e-15
.ends pair
