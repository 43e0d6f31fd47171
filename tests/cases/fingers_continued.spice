* A transistor continued on a second line, which the merge does not read
.subckt pair D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=4
+ as=2 ps=8 w=2 l=0.5
.ends pair
