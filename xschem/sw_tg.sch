v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvt pair, no dead band at ss_cold 1.7 V} -80 -260 0 0 0.3 0.3 {}
T {Ron under 500 ohm from 0.42 to 1.28 V} -80 -230 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.35 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=M2 L=0.35 W=32 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -120 0 0 {name=l5 lab=A}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 20 -180 0 0 {name=l7 lab=B}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=VDD}
C {iopin.sym} 200 -100 0 0 {name=p1 lab=A}
C {iopin.sym} 200 -70 0 0 {name=p2 lab=B}
C {ipin.sym} 200 -40 0 0 {name=p3 lab=EN}
C {ipin.sym} 200 -10 0 0 {name=p4 lab=ENB}
C {iopin.sym} 200 20 0 0 {name=p5 lab=VDD}
C {iopin.sym} 200 50 0 0 {name=p6 lab=VSS}
