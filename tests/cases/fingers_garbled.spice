* A transistor whose width is not a number
.subckt pair D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=8 w=2u5 l=0.5
.ends pair
