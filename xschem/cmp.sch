v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=CLKC}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=D}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=DB}
T {STRONGARM LATCH} -100 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MTAIL
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 270 0 1 {name=l1 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 320 330 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 300 0 0 {name=l3 sig_type=std_logic lab=CLKC}
C {devices/lab_pin.sym} 320 300 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MINP
L=0.5
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 170 0 1 {name=l5 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 120 230 0 1 {name=l6 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 80 200 0 0 {name=l7 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 120 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {4 um2 each for offset} 40 245 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MINN
L=0.5
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 170 0 1 {name=l9 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 520 230 0 1 {name=l10 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 480 200 0 0 {name=l11 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 520 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 50 0 0 {name=MLNP
L=0.3
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 20 0 1 {name=l13 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 120 80 0 1 {name=l14 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 80 50 0 0 {name=l15 sig_type=std_logic lab=OM}
C {devices/lab_pin.sym} 120 50 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {long, for offset} 40 95 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 50 0 0 {name=MLNN
L=0.3
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 20 0 1 {name=l17 sig_type=std_logic lab=OM}
C {devices/lab_pin.sym} 520 80 0 1 {name=l18 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 480 50 0 0 {name=l19 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 520 50 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -150 0 0 {name=MLPP
L=0.3
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l21 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 120 -180 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l23 sig_type=std_logic lab=OM}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -150 0 0 {name=MLPN
L=0.3
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l25 sig_type=std_logic lab=OM}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l27 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {RESET OF ALL FOUR NODES} 700 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MROP
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l29 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l31 sig_type=std_logic lab=CLKC}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MROM
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l33 sig_type=std_logic lab=OM}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l35 sig_type=std_logic lab=CLKC}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=MRXP
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l37 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l39 sig_type=std_logic lab=CLKC}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -250 0 0 {name=MRXN
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l41 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l43 sig_type=std_logic lab=CLKC}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {SR LATCH} 700 -20 0 0 0.4 0.4 {}
T {buffers give OP and OM the same load every cycle} 700 20 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 800 100 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 100 0 0 {name=l45 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 840 100 0 1 {name=l46 sig_type=std_logic lab=BP}
C {sky130_stdcells/inv_1.sym} 800 250 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 250 0 0 {name=l47 sig_type=std_logic lab=OM}
C {devices/lab_pin.sym} 840 250 0 1 {name=l48 sig_type=std_logic lab=BM}
C {sky130_stdcells/inv_1.sym} 1000 100 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 960 100 0 0 {name=l49 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 1040 100 0 1 {name=l50 sig_type=std_logic lab=SB}
C {sky130_stdcells/inv_1.sym} 1000 250 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 960 250 0 0 {name=l51 sig_type=std_logic lab=BM}
C {devices/lab_pin.sym} 1040 250 0 1 {name=l52 sig_type=std_logic lab=RB}
C {sky130_stdcells/nand2_1.sym} 1250 100 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1190 80 0 0 {name=l53 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1190 120 0 0 {name=l54 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1310 100 0 1 {name=l55 sig_type=std_logic lab=D}
C {sky130_stdcells/nand2_1.sym} 1250 250 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1190 230 0 0 {name=l56 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1190 270 0 0 {name=l57 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 1310 250 0 1 {name=l58 sig_type=std_logic lab=DB}
