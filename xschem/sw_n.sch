v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {top plate at VCMI, 1.3 V of drive} -80 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {iopin.sym} 200 -100 0 0 {name=p1 lab=A}
C {iopin.sym} 200 -70 0 0 {name=p2 lab=B}
C {ipin.sym} 200 -40 0 0 {name=p3 lab=EN}
C {iopin.sym} 200 -10 0 0 {name=p4 lab=VSS}
