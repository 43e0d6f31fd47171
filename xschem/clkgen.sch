v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock in} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 30 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 80 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 120 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 120 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 80 100 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 120 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 120 100 0 0 {name=l16 lab=VSS}
T {non-overlap core} 300 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M5 L=0.15 W=2.6 nf=1 mult=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.1115 nrs=0.1115 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l17 lab=x1}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=ckb}
C {lab_pin.sym} 320 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=M6 L=0.15 W=2.6 nf=1 mult=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.1115 nrs=0.1115 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l21 lab=n1}
C {lab_pin.sym} 280 100 0 0 {name=l22 lab=f2}
C {lab_pin.sym} 320 70 0 0 {name=l23 lab=x1}
C {lab_pin.sym} 320 100 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M7 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l25 lab=n1}
C {lab_pin.sym} 280 200 0 0 {name=l26 lab=ckb}
C {lab_pin.sym} 320 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M8 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=n1}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=f2}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M9 L=0.15 W=2.6 nf=1 mult=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.1115 nrs=0.1115 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=l33 lab=x2}
C {lab_pin.sym} 280 400 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 320 370 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 320 400 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=M10 L=0.15 W=2.6 nf=1 mult=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.1115 nrs=0.1115 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 530 0 0 {name=l37 lab=n2}
C {lab_pin.sym} 280 500 0 0 {name=l38 lab=f1}
C {lab_pin.sym} 320 470 0 0 {name=l39 lab=x2}
C {lab_pin.sym} 320 500 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M11 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l41 lab=n2}
C {lab_pin.sym} 280 600 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 320 630 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M12 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l45 lab=n2}
C {lab_pin.sym} 380 600 0 0 {name=l46 lab=f1}
C {lab_pin.sym} 420 630 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l48 lab=VSS}
T {phase 1} 600 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M13 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l49 lab=P1B}
C {lab_pin.sym} 580 0 0 0 {name=l50 lab=n1}
C {lab_pin.sym} 620 -30 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l53 lab=P1B}
C {lab_pin.sym} 580 100 0 0 {name=l54 lab=n1}
C {lab_pin.sym} 620 130 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M15 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l57 lab=P1}
C {lab_pin.sym} 680 0 0 0 {name=l58 lab=P1B}
C {lab_pin.sym} 720 -30 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 720 0 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l61 lab=P1}
C {lab_pin.sym} 680 100 0 0 {name=l62 lab=P1B}
C {lab_pin.sym} 720 130 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 720 100 0 0 {name=l64 lab=VSS}
T {delay, long channels} 600 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M17 L=1 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l65 lab=d10}
C {lab_pin.sym} 780 300 0 0 {name=l66 lab=n1}
C {lab_pin.sym} 820 270 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 820 300 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M18 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l69 lab=d10}
C {lab_pin.sym} 780 400 0 0 {name=l70 lab=n1}
C {lab_pin.sym} 820 430 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M19 L=1 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l73 lab=d11}
C {lab_pin.sym} 880 300 0 0 {name=l74 lab=d10}
C {lab_pin.sym} 920 270 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 920 300 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M20 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l77 lab=d11}
C {lab_pin.sym} 880 400 0 0 {name=l78 lab=d10}
C {lab_pin.sym} 920 430 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 920 400 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=M21 L=1 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 330 0 0 {name=l81 lab=d12}
C {lab_pin.sym} 980 300 0 0 {name=l82 lab=d11}
C {lab_pin.sym} 1020 270 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1020 300 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M22 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l85 lab=d12}
C {lab_pin.sym} 980 400 0 0 {name=l86 lab=d11}
C {lab_pin.sym} 1020 430 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=M23 L=1 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 330 0 0 {name=l89 lab=d13}
C {lab_pin.sym} 1080 300 0 0 {name=l90 lab=d12}
C {lab_pin.sym} 1120 270 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1120 300 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=M24 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l93 lab=d13}
C {lab_pin.sym} 1080 400 0 0 {name=l94 lab=d12}
C {lab_pin.sym} 1120 430 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1120 400 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 330 0 0 {name=l97 lab=e1}
C {lab_pin.sym} 1280 300 0 0 {name=l98 lab=d13}
C {lab_pin.sym} 1320 270 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 1320 300 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l101 lab=e1}
C {lab_pin.sym} 1280 400 0 0 {name=l102 lab=d13}
C {lab_pin.sym} 1320 430 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1320 400 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=M27 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 330 0 0 {name=l105 lab=P1D}
C {lab_pin.sym} 1380 300 0 0 {name=l106 lab=e1}
C {lab_pin.sym} 1420 270 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 1420 300 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M28 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l109 lab=P1D}
C {lab_pin.sym} 1380 400 0 0 {name=l110 lab=e1}
C {lab_pin.sym} 1420 430 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1420 400 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=M29 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l113 lab=P1DB}
C {lab_pin.sym} 1480 300 0 0 {name=l114 lab=P1D}
C {lab_pin.sym} 1520 270 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 1520 300 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=M30 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l117 lab=P1DB}
C {lab_pin.sym} 1480 400 0 0 {name=l118 lab=P1D}
C {lab_pin.sym} 1520 430 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1520 400 0 0 {name=l120 lab=VSS}
T {feedback after both devices open} 1600 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M31 L=0.15 W=1.3 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l121 lab=f1}
C {lab_pin.sym} 1580 300 0 0 {name=l122 lab=P1DB}
C {lab_pin.sym} 1620 270 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 1620 300 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M32 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l125 lab=f1}
C {lab_pin.sym} 1580 400 0 0 {name=l126 lab=P1DB}
C {lab_pin.sym} 1620 430 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=l128 lab=VSS}
T {phase 2} 1800 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M33 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l129 lab=P2B}
C {lab_pin.sym} 1780 0 0 0 {name=l130 lab=n2}
C {lab_pin.sym} 1820 -30 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 1820 0 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l133 lab=P2B}
C {lab_pin.sym} 1780 100 0 0 {name=l134 lab=n2}
C {lab_pin.sym} 1820 130 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1820 100 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=M35 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 30 0 0 {name=l137 lab=P2}
C {lab_pin.sym} 1880 0 0 0 {name=l138 lab=P2B}
C {lab_pin.sym} 1920 -30 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 1920 0 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=M36 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l141 lab=P2}
C {lab_pin.sym} 1880 100 0 0 {name=l142 lab=P2B}
C {lab_pin.sym} 1920 130 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1920 100 0 0 {name=l144 lab=VSS}
T {delay, long channels} 1800 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M37 L=1 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l145 lab=d20}
C {lab_pin.sym} 1980 300 0 0 {name=l146 lab=n2}
C {lab_pin.sym} 2020 270 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 2020 300 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=M38 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l149 lab=d20}
C {lab_pin.sym} 1980 400 0 0 {name=l150 lab=n2}
C {lab_pin.sym} 2020 430 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 2020 400 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=M39 L=1 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 330 0 0 {name=l153 lab=d21}
C {lab_pin.sym} 2080 300 0 0 {name=l154 lab=d20}
C {lab_pin.sym} 2120 270 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 2120 300 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=M40 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l157 lab=d21}
C {lab_pin.sym} 2080 400 0 0 {name=l158 lab=d20}
C {lab_pin.sym} 2120 430 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 2120 400 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 300 0 0 {name=M41 L=1 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 330 0 0 {name=l161 lab=d22}
C {lab_pin.sym} 2180 300 0 0 {name=l162 lab=d21}
C {lab_pin.sym} 2220 270 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 2220 300 0 0 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=M42 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l165 lab=d22}
C {lab_pin.sym} 2180 400 0 0 {name=l166 lab=d21}
C {lab_pin.sym} 2220 430 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 2220 400 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 300 0 0 {name=M43 L=1 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 330 0 0 {name=l169 lab=d23}
C {lab_pin.sym} 2280 300 0 0 {name=l170 lab=d22}
C {lab_pin.sym} 2320 270 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 2320 300 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 400 0 0 {name=M44 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=l173 lab=d23}
C {lab_pin.sym} 2280 400 0 0 {name=l174 lab=d22}
C {lab_pin.sym} 2320 430 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 2320 400 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 300 0 0 {name=M45 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 330 0 0 {name=l177 lab=e2}
C {lab_pin.sym} 2480 300 0 0 {name=l178 lab=d23}
C {lab_pin.sym} 2520 270 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 2520 300 0 0 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2500 400 0 0 {name=M46 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 370 0 0 {name=l181 lab=e2}
C {lab_pin.sym} 2480 400 0 0 {name=l182 lab=d23}
C {lab_pin.sym} 2520 430 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 2520 400 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 300 0 0 {name=M47 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 330 0 0 {name=l185 lab=P2D}
C {lab_pin.sym} 2580 300 0 0 {name=l186 lab=e2}
C {lab_pin.sym} 2620 270 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} 2620 300 0 0 {name=l188 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=M48 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 370 0 0 {name=l189 lab=P2D}
C {lab_pin.sym} 2580 400 0 0 {name=l190 lab=e2}
C {lab_pin.sym} 2620 430 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 2620 400 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 300 0 0 {name=M49 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 330 0 0 {name=l193 lab=P2DB}
C {lab_pin.sym} 2680 300 0 0 {name=l194 lab=P2D}
C {lab_pin.sym} 2720 270 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 2720 300 0 0 {name=l196 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 400 0 0 {name=M50 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 370 0 0 {name=l197 lab=P2DB}
C {lab_pin.sym} 2680 400 0 0 {name=l198 lab=P2D}
C {lab_pin.sym} 2720 430 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 2720 400 0 0 {name=l200 lab=VSS}
T {feedback after both devices open} 2800 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=M51 L=0.15 W=1.3 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 330 0 0 {name=l201 lab=f2}
C {lab_pin.sym} 2780 300 0 0 {name=l202 lab=P2DB}
C {lab_pin.sym} 2820 270 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 2820 300 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=M52 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l205 lab=f2}
C {lab_pin.sym} 2780 400 0 0 {name=l206 lab=P2DB}
C {lab_pin.sym} 2820 430 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 2820 400 0 0 {name=l208 lab=VSS}
T {feedback select} 3000 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=M53 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l209 lab=P2DPB}
C {lab_pin.sym} 2980 0 0 0 {name=l210 lab=P2D}
C {lab_pin.sym} 3020 -30 0 0 {name=l211 lab=VDD}
C {lab_pin.sym} 3020 0 0 0 {name=l212 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3100 0 0 0 {name=M54 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 30 0 0 {name=l213 lab=P2DPB}
C {lab_pin.sym} 3080 0 0 0 {name=l214 lab=D}
C {lab_pin.sym} 3120 -30 0 0 {name=l215 lab=VDD}
C {lab_pin.sym} 3120 0 0 0 {name=l216 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 100 0 0 {name=M55 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 70 0 0 {name=l217 lab=P2DPB}
C {lab_pin.sym} 2980 100 0 0 {name=l218 lab=P2D}
C {lab_pin.sym} 3020 130 0 0 {name=l219 lab=y1}
C {lab_pin.sym} 3020 100 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=M56 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l221 lab=y1}
C {lab_pin.sym} 2980 200 0 0 {name=l222 lab=D}
C {lab_pin.sym} 3020 230 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 3020 200 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=M57 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 30 0 0 {name=l225 lab=P2DP}
C {lab_pin.sym} 3180 0 0 0 {name=l226 lab=P2DPB}
C {lab_pin.sym} 3220 -30 0 0 {name=l227 lab=VDD}
C {lab_pin.sym} 3220 0 0 0 {name=l228 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 100 0 0 {name=M58 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 70 0 0 {name=l229 lab=P2DP}
C {lab_pin.sym} 3180 100 0 0 {name=l230 lab=P2DPB}
C {lab_pin.sym} 3220 130 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 3220 100 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=M59 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 430 0 0 {name=l233 lab=P2DNB}
C {lab_pin.sym} 2980 400 0 0 {name=l234 lab=P2D}
C {lab_pin.sym} 3020 370 0 0 {name=l235 lab=VDD}
C {lab_pin.sym} 3020 400 0 0 {name=l236 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3100 400 0 0 {name=M60 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 430 0 0 {name=l237 lab=P2DNB}
C {lab_pin.sym} 3080 400 0 0 {name=l238 lab=DB}
C {lab_pin.sym} 3120 370 0 0 {name=l239 lab=VDD}
C {lab_pin.sym} 3120 400 0 0 {name=l240 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 500 0 0 {name=M61 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 470 0 0 {name=l241 lab=P2DNB}
C {lab_pin.sym} 2980 500 0 0 {name=l242 lab=P2D}
C {lab_pin.sym} 3020 530 0 0 {name=l243 lab=y2}
C {lab_pin.sym} 3020 500 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 600 0 0 {name=M62 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 570 0 0 {name=l245 lab=y2}
C {lab_pin.sym} 2980 600 0 0 {name=l246 lab=DB}
C {lab_pin.sym} 3020 630 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 3020 600 0 0 {name=l248 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 400 0 0 {name=M63 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 430 0 0 {name=l249 lab=P2DN}
C {lab_pin.sym} 3180 400 0 0 {name=l250 lab=P2DNB}
C {lab_pin.sym} 3220 370 0 0 {name=l251 lab=VDD}
C {lab_pin.sym} 3220 400 0 0 {name=l252 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 500 0 0 {name=M64 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 470 0 0 {name=l253 lab=P2DN}
C {lab_pin.sym} 3180 500 0 0 {name=l254 lab=P2DNB}
C {lab_pin.sym} 3220 530 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 3220 500 0 0 {name=l256 lab=VSS}
T {reset} 3400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=M65 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 30 0 0 {name=l257 lab=RSTIB}
C {lab_pin.sym} 3380 0 0 0 {name=l258 lab=RST}
C {lab_pin.sym} 3420 -30 0 0 {name=l259 lab=VDD}
C {lab_pin.sym} 3420 0 0 0 {name=l260 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 100 0 0 {name=M66 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 70 0 0 {name=l261 lab=RSTIB}
C {lab_pin.sym} 3380 100 0 0 {name=l262 lab=RST}
C {lab_pin.sym} 3420 130 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 3420 100 0 0 {name=l264 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=M67 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 30 0 0 {name=l265 lab=RSTI}
C {lab_pin.sym} 3480 0 0 0 {name=l266 lab=RSTIB}
C {lab_pin.sym} 3520 -30 0 0 {name=l267 lab=VDD}
C {lab_pin.sym} 3520 0 0 0 {name=l268 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3500 100 0 0 {name=M68 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 70 0 0 {name=l269 lab=RSTI}
C {lab_pin.sym} 3480 100 0 0 {name=l270 lab=RSTIB}
C {lab_pin.sym} 3520 130 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 3520 100 0 0 {name=l272 lab=VSS}
C {iopin.sym} 3800 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 3800 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} 3800 60 0 0 {name=p3 lab=CLK}
C {ipin.sym} 3800 90 0 0 {name=p4 lab=RST}
C {ipin.sym} 3800 120 0 0 {name=p5 lab=D}
C {ipin.sym} 3800 150 0 0 {name=p6 lab=DB}
C {opin.sym} 3800 180 0 0 {name=p7 lab=P1}
C {opin.sym} 3800 210 0 0 {name=p8 lab=P1B}
C {opin.sym} 3800 240 0 0 {name=p9 lab=P1D}
C {opin.sym} 3800 270 0 0 {name=p10 lab=P1DB}
C {opin.sym} 3800 300 0 0 {name=p11 lab=P2}
C {opin.sym} 3800 330 0 0 {name=p12 lab=P2B}
C {opin.sym} 3800 360 0 0 {name=p13 lab=P2D}
C {opin.sym} 3800 390 0 0 {name=p14 lab=P2DB}
C {opin.sym} 3800 420 0 0 {name=p15 lab=P2DP}
C {opin.sym} 3800 450 0 0 {name=p16 lab=P2DPB}
C {opin.sym} 3800 480 0 0 {name=p17 lab=P2DN}
C {opin.sym} 3800 510 0 0 {name=p18 lab=P2DNB}
C {opin.sym} 3800 540 0 0 {name=p19 lab=RSTI}
C {opin.sym} 3800 570 0 0 {name=p20 lab=RSTIB}
