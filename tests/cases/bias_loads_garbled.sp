Loads copied from the cell

xcell_m1 ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0
xcell_m2 tail ibp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W60 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0.00483 nrs=0.00483 sa=0 sb=0 sd=0
xcell_m3 out vcmi tail tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
.end
