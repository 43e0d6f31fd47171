v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS MIRROR, L 2, 4 um/uA} -400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -450 0 0 {name=M1 L=2 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -420 0 0 {name=l1 lab=IBP}
C {lab_pin.sym} -280 -480 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -320 -450 0 0 {name=l3 lab=IBP}
C {lab_pin.sym} -280 -450 0 0 {name=l4 lab=VDD}
T {IBP diode} -380 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -150 -450 0 0 {name=M2 L=2 W=60 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0.00483 nrs=0.00483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -130 -420 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} -130 -480 0 0 {name=l6 lab=VDDT}
C {lab_pin.sym} -170 -450 0 0 {name=l7 lab=IBP}
C {lab_pin.sym} -130 -450 0 0 {name=l8 lab=VDDT}
C {sky130_fd_pr/pfet_01v8.sym} -20 -450 0 0 {name=M3 L=2 W=60 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0.00483 nrs=0.00483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 -420 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 0 -480 0 0 {name=l10 lab=VDDT}
C {lab_pin.sym} -40 -450 0 0 {name=l11 lab=IBP}
C {lab_pin.sym} 0 -450 0 0 {name=l12 lab=VDDT}
C {sky130_fd_pr/pfet_01v8.sym} 110 -450 0 0 {name=M4 L=2 W=60 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0.00483 nrs=0.00483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 130 -420 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 130 -480 0 0 {name=l14 lab=VDDT}
C {lab_pin.sym} 90 -450 0 0 {name=l15 lab=IBP}
C {lab_pin.sym} 130 -450 0 0 {name=l16 lab=VDDT}
C {sky130_fd_pr/pfet_01v8.sym} 240 -450 0 0 {name=M5 L=2 W=60 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0.00483 nrs=0.00483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -420 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} 260 -480 0 0 {name=l18 lab=VDDT}
C {lab_pin.sym} 220 -450 0 0 {name=l19 lab=IBP}
C {lab_pin.sym} 260 -450 0 0 {name=l20 lab=VDDT}
T {tail, 6 x IBP, own supply pin} -170 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -450 0 0 {name=M6 L=6 W=160.6 nf=1 mult=1 ad=46.574 as=46.574 pd=321.78 ps=321.78 nrd=0.00181 nrs=0.00181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -420 0 0 {name=l21 lab=SP}
C {lab_pin.sym} 470 -480 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 430 -450 0 0 {name=l23 lab=IBP}
C {lab_pin.sym} 470 -450 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 450 -300 0 0 {name=M9 L=6 W=160.6 nf=1 mult=1 ad=46.574 as=46.574 pd=321.78 ps=321.78 nrd=0.00181 nrs=0.00181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -270 0 0 {name=l25 lab=SN}
C {lab_pin.sym} 470 -330 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 430 -300 0 0 {name=l27 lab=IBP}
C {lab_pin.sym} 470 -300 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 580 -450 0 0 {name=M7 L=6 W=160.6 nf=1 mult=1 ad=46.574 as=46.574 pd=321.78 ps=321.78 nrd=0.00181 nrs=0.00181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -420 0 0 {name=l29 lab=SP}
C {lab_pin.sym} 600 -480 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 560 -450 0 0 {name=l31 lab=IBP}
C {lab_pin.sym} 600 -450 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 580 -300 0 0 {name=M10 L=6 W=160.6 nf=1 mult=1 ad=46.574 as=46.574 pd=321.78 ps=321.78 nrd=0.00181 nrs=0.00181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -270 0 0 {name=l33 lab=SN}
C {lab_pin.sym} 600 -330 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 560 -300 0 0 {name=l35 lab=IBP}
C {lab_pin.sym} 600 -300 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 710 -450 0 0 {name=M8 L=6 W=160.6 nf=1 mult=1 ad=46.574 as=46.574 pd=321.78 ps=321.78 nrd=0.00181 nrs=0.00181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 730 -420 0 0 {name=l37 lab=SP}
C {lab_pin.sym} 730 -480 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 690 -450 0 0 {name=l39 lab=IBP}
C {lab_pin.sym} 730 -450 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 710 -300 0 0 {name=M11 L=6 W=160.6 nf=1 mult=1 ad=46.574 as=46.574 pd=321.78 ps=321.78 nrd=0.00181 nrs=0.00181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 730 -270 0 0 {name=l41 lab=SN}
C {lab_pin.sym} 730 -330 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 690 -300 0 0 {name=l43 lab=IBP}
C {lab_pin.sym} 730 -300 0 0 {name=l44 lab=VDD}
T {output sources, 3.3 x IBP a side, folding current 0.55 of the tail} 430 -530 0 0 0.3 0.3 {}
T {CASCODES, L 0.5, PMOS 4 um/uA, NMOS 2 um/uA} 900 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 -450 0 0 {name=M12 L=0.5 W=132 nf=1 mult=1 ad=38.28 as=38.28 pd=264.58 ps=264.58 nrd=0.0022 nrs=0.0022 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 -420 0 0 {name=l45 lab=OUTP}
C {lab_pin.sym} 970 -480 0 0 {name=l46 lab=SP}
C {lab_pin.sym} 930 -450 0 0 {name=l47 lab=VBPC}
C {lab_pin.sym} 970 -450 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -450 0 0 {name=M13 L=0.5 W=132 nf=1 mult=1 ad=38.28 as=38.28 pd=264.58 ps=264.58 nrd=0.0022 nrs=0.0022 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -420 0 0 {name=l49 lab=OUTN}
C {lab_pin.sym} 1120 -480 0 0 {name=l50 lab=SN}
C {lab_pin.sym} 1080 -450 0 0 {name=l51 lab=VBPC}
C {lab_pin.sym} 1120 -450 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 950 -200 0 0 {name=M14 L=0.5 W=66 nf=1 mult=1 ad=19.14 as=19.14 pd=132.58 ps=132.58 nrd=0.00439 nrs=0.00439 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 -230 0 0 {name=l53 lab=OUTP}
C {lab_pin.sym} 970 -170 0 0 {name=l54 lab=FP}
C {lab_pin.sym} 930 -200 0 0 {name=l55 lab=VBNC}
C {lab_pin.sym} 970 -200 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=M15 L=0.5 W=66 nf=1 mult=1 ad=19.14 as=19.14 pd=132.58 ps=132.58 nrd=0.00439 nrs=0.00439 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 0 {name=l57 lab=OUTN}
C {lab_pin.sym} 1120 -170 0 0 {name=l58 lab=FN}
C {lab_pin.sym} 1080 -200 0 0 {name=l59 lab=VBNC}
C {lab_pin.sym} 1120 -200 0 0 {name=l60 lab=VSS}
T {INPUT PAIR} -150 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -150 0 0 {name=M16 L=0.5 W=240 nf=1 mult=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 nrd=0.00121 nrs=0.00121 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -120 0 0 {name=l61 lab=FN}
C {lab_pin.sym} -80 -180 0 0 {name=l62 lab=TAIL}
C {lab_pin.sym} -120 -150 0 0 {name=l63 lab=INP}
C {lab_pin.sym} -80 -150 0 0 {name=l64 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -150 0 0 {name=M17 L=0.5 W=240 nf=1 mult=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 nrd=0.00121 nrs=0.00121 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -120 0 0 {name=l65 lab=FP}
C {lab_pin.sym} 120 -180 0 0 {name=l66 lab=TAIL}
C {lab_pin.sym} 80 -150 0 0 {name=l67 lab=INN}
C {lab_pin.sym} 120 -150 0 0 {name=l68 lab=TAIL}
T {lvt, bulk to source for headroom at ss_cold} -150 -90 0 0 0.3 0.3 {}
T {FOLDING SINKS} -150 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 100 0 0 {name=M18 L=12 W=160.6 nf=1 mult=1 ad=46.574 as=46.574 pd=321.78 ps=321.78 nrd=0.00181 nrs=0.00181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 70 0 0 {name=l69 lab=FP}
C {lab_pin.sym} -80 130 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} -120 100 0 0 {name=l71 lab=VCMB}
C {lab_pin.sym} -80 100 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M19 L=12 W=160.6 nf=1 mult=1 ad=46.574 as=46.574 pd=321.78 ps=321.78 nrd=0.00181 nrs=0.00181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l73 lab=FN}
C {lab_pin.sym} 120 130 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 80 100 0 0 {name=l75 lab=VCMB}
C {lab_pin.sym} 120 100 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M20 L=8 W=88.2 nf=1 mult=1 ad=25.578 as=25.578 pd=176.98 ps=176.98 nrd=0.00329 nrs=0.00329 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l77 lab=FP}
C {lab_pin.sym} 320 130 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 280 100 0 0 {name=l79 lab=CMC}
C {lab_pin.sym} 320 100 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M21 L=8 W=88.2 nf=1 mult=1 ad=25.578 as=25.578 pd=176.98 ps=176.98 nrd=0.00329 nrs=0.00329 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l81 lab=FN}
C {lab_pin.sym} 520 130 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 480 100 0 0 {name=l83 lab=CMC}
C {lab_pin.sym} 520 100 0 0 {name=l84 lab=VSS}
T {L 8 for flicker, 2.8 um/uA for 0.16 V of Vdsat at the low output} -150 160 0 0 0.3 0.3 {}
T {CMC steers half of each sink, which halves its gate load and keeps the common-mode error near 10 mV} 280 160 0 0 0.3 0.3 {}
C {iopin.sym} -700 -450 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -420 0 0 {name=p2 lab=VDDT}
C {iopin.sym} -700 -390 0 0 {name=p3 lab=VSS}
C {ipin.sym} -700 -360 0 0 {name=p4 lab=INP}
C {ipin.sym} -700 -330 0 0 {name=p5 lab=INN}
C {opin.sym} -700 -300 0 0 {name=p6 lab=OUTP}
C {opin.sym} -700 -270 0 0 {name=p7 lab=OUTN}
C {ipin.sym} -700 -240 0 0 {name=p8 lab=CMC}
C {iopin.sym} -700 -210 0 0 {name=p9 lab=IBP}
C {ipin.sym} -700 -180 0 0 {name=p10 lab=VBPC}
C {ipin.sym} -700 -150 0 0 {name=p11 lab=VBNC}
C {ipin.sym} -700 -120 0 0 {name=p12 lab=VCMB}
