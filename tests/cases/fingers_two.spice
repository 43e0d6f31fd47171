* The same finger in two subcircuits, which stay apart
.subckt one D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X1 S G D B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
.ends one
.subckt two D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
.ends two
