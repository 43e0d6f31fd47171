v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SENSE} -100 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -450 0 0 {name=C1 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -480 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} 0 -420 0 0 {name=l2 lab=CMC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 -450 0 0 {name=C2 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 -480 0 0 {name=l3 lab=OUTN}
C {lab_pin.sym} 150 -420 0 0 {name=l4 lab=CMC}
T {about 100 fF a side} -100 -380 0 0 0.3 0.3 {}
T {REFRESH HALVES} 350 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -450 0 0 {name=C3 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -480 0 0 {name=l5 lab=TPA}
C {lab_pin.sym} 400 -420 0 0 {name=l6 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 -450 0 0 {name=C4 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 550 -480 0 0 {name=l7 lab=TPB}
C {lab_pin.sym} 550 -420 0 0 {name=l8 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -450 0 0 {name=C5 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -480 0 0 {name=l9 lab=TNA}
C {lab_pin.sym} 700 -420 0 0 {name=l10 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -450 0 0 {name=C6 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 850 -480 0 0 {name=l11 lab=TNB}
C {lab_pin.sym} 850 -420 0 0 {name=l12 lab=BOT}
T {about 100 fF each, one VREFP and one VREFN half a side} 350 -380 0 0 0.3 0.3 {}
T {SWITCHES, lvt transmission gates, no dead band at ss_cold} -100 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=M1 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l13 lab=TPA}
C {lab_pin.sym} 20 -70 0 0 {name=l14 lab=OUTP}
C {lab_pin.sym} -20 -100 0 0 {name=l15 lab=P1}
C {lab_pin.sym} 20 -100 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 50 0 0 {name=M2 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 80 0 0 {name=l17 lab=TPA}
C {lab_pin.sym} 20 20 0 0 {name=l18 lab=OUTP}
C {lab_pin.sym} -20 50 0 0 {name=l19 lab=P1B}
C {lab_pin.sym} 20 50 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 -100 0 0 {name=M3 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 -130 0 0 {name=l21 lab=TPB}
C {lab_pin.sym} 170 -70 0 0 {name=l22 lab=OUTP}
C {lab_pin.sym} 130 -100 0 0 {name=l23 lab=P1}
C {lab_pin.sym} 170 -100 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 50 0 0 {name=M4 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 80 0 0 {name=l25 lab=TPB}
C {lab_pin.sym} 170 20 0 0 {name=l26 lab=OUTP}
C {lab_pin.sym} 130 50 0 0 {name=l27 lab=P1B}
C {lab_pin.sym} 170 50 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -100 0 0 {name=M5 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l29 lab=TNA}
C {lab_pin.sym} 320 -70 0 0 {name=l30 lab=OUTN}
C {lab_pin.sym} 280 -100 0 0 {name=l31 lab=P1}
C {lab_pin.sym} 320 -100 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 50 0 0 {name=M6 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 80 0 0 {name=l33 lab=TNA}
C {lab_pin.sym} 320 20 0 0 {name=l34 lab=OUTN}
C {lab_pin.sym} 280 50 0 0 {name=l35 lab=P1B}
C {lab_pin.sym} 320 50 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 -100 0 0 {name=M7 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 -130 0 0 {name=l37 lab=TNB}
C {lab_pin.sym} 470 -70 0 0 {name=l38 lab=OUTN}
C {lab_pin.sym} 430 -100 0 0 {name=l39 lab=P1}
C {lab_pin.sym} 470 -100 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 50 0 0 {name=M8 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 80 0 0 {name=l41 lab=TNB}
C {lab_pin.sym} 470 20 0 0 {name=l42 lab=OUTN}
C {lab_pin.sym} 430 50 0 0 {name=l43 lab=P1B}
C {lab_pin.sym} 470 50 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -100 0 0 {name=M9 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l45 lab=TPA}
C {lab_pin.sym} 620 -70 0 0 {name=l46 lab=VREFP}
C {lab_pin.sym} 580 -100 0 0 {name=l47 lab=P2}
C {lab_pin.sym} 620 -100 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 50 0 0 {name=M10 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 80 0 0 {name=l49 lab=TPA}
C {lab_pin.sym} 620 20 0 0 {name=l50 lab=VREFP}
C {lab_pin.sym} 580 50 0 0 {name=l51 lab=P2B}
C {lab_pin.sym} 620 50 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 -100 0 0 {name=M11 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 -130 0 0 {name=l53 lab=TPB}
C {lab_pin.sym} 770 -70 0 0 {name=l54 lab=VREFN}
C {lab_pin.sym} 730 -100 0 0 {name=l55 lab=P2}
C {lab_pin.sym} 770 -100 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 50 0 0 {name=M12 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 80 0 0 {name=l57 lab=TPB}
C {lab_pin.sym} 770 20 0 0 {name=l58 lab=VREFN}
C {lab_pin.sym} 730 50 0 0 {name=l59 lab=P2B}
C {lab_pin.sym} 770 50 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -100 0 0 {name=M13 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l61 lab=TNA}
C {lab_pin.sym} 920 -70 0 0 {name=l62 lab=VREFP}
C {lab_pin.sym} 880 -100 0 0 {name=l63 lab=P2}
C {lab_pin.sym} 920 -100 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 50 0 0 {name=M14 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 80 0 0 {name=l65 lab=TNA}
C {lab_pin.sym} 920 20 0 0 {name=l66 lab=VREFP}
C {lab_pin.sym} 880 50 0 0 {name=l67 lab=P2B}
C {lab_pin.sym} 920 50 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1050 -100 0 0 {name=M15 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1070 -130 0 0 {name=l69 lab=TNB}
C {lab_pin.sym} 1070 -70 0 0 {name=l70 lab=VREFN}
C {lab_pin.sym} 1030 -100 0 0 {name=l71 lab=P2}
C {lab_pin.sym} 1070 -100 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 50 0 0 {name=M16 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1070 80 0 0 {name=l73 lab=TNB}
C {lab_pin.sym} 1070 20 0 0 {name=l74 lab=VREFN}
C {lab_pin.sym} 1030 50 0 0 {name=l75 lab=P2B}
C {lab_pin.sym} 1070 50 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -100 0 0 {name=M17 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l77 lab=BOT}
C {lab_pin.sym} 1220 -70 0 0 {name=l78 lab=CMC}
C {lab_pin.sym} 1180 -100 0 0 {name=l79 lab=P1}
C {lab_pin.sym} 1220 -100 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 50 0 0 {name=M18 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 80 0 0 {name=l81 lab=BOT}
C {lab_pin.sym} 1220 20 0 0 {name=l82 lab=CMC}
C {lab_pin.sym} 1180 50 0 0 {name=l83 lab=P1B}
C {lab_pin.sym} 1220 50 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 -100 0 0 {name=M19 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 -130 0 0 {name=l85 lab=BOT}
C {lab_pin.sym} 1370 -70 0 0 {name=l86 lab=VCMB}
C {lab_pin.sym} 1330 -100 0 0 {name=l87 lab=P2}
C {lab_pin.sym} 1370 -100 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 50 0 0 {name=M20 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 80 0 0 {name=l89 lab=BOT}
C {lab_pin.sym} 1370 20 0 0 {name=l90 lab=VCMB}
C {lab_pin.sym} 1330 50 0 0 {name=l91 lab=P2B}
C {lab_pin.sym} 1370 50 0 0 {name=l92 lab=VDD}
C {iopin.sym} -400 -450 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -390 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 -360 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -400 -330 0 0 {name=p5 lab=CMC}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=VREFP}
C {ipin.sym} -400 -270 0 0 {name=p7 lab=VREFN}
C {ipin.sym} -400 -240 0 0 {name=p8 lab=VCMB}
C {ipin.sym} -400 -210 0 0 {name=p9 lab=P1}
C {ipin.sym} -400 -180 0 0 {name=p10 lab=P1B}
C {ipin.sym} -400 -150 0 0 {name=p11 lab=P2}
C {ipin.sym} -400 -120 0 0 {name=p12 lab=P2B}
