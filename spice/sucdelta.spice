.subckt sucdelta VDD VSS CLK RST VINP VINN VREFP VREFN TRIM0 TRIM1 TRIM2 TRIM3 DOUT

* BIAS AND CLOCKS
xbias VDD VSS VREFN TRIM0 TRIM1 TRIM2 TRIM3 ibp1 ibp2 vbpc vbnc vcmi vcmb bias
xclk VDD VSS CLK RST d db p1 p1b p1d p1db p2 p2b p2d p2db p2dp p2dpb p2dn p2dnb rsti rstib clkgen

* LOOP
* OTA1's tail supply VDDT joins VDD here; benches of integ1 alone read it apart.
xint1 VDD VDD VSS VINP VINN VREFP VREFN out1p out1n p1 p1b p1d p1db p2 p2b p2dp p2dpb p2dn p2dnb rsti rstib
+ ibp1 vbpc vbnc vcmi vcmb integ1
xint2 VDD VSS out1p out1n VREFP VREFN out2p out2n p1 p1b p1d p1db p2 p2b p2dp p2dpb p2dn p2dnb rsti rstib
+ ibp2 vbpc vbnc vcmi vcmb integ2
xcmp VDD VSS out2p out2n p1 d db cmp

* OUTPUT
xout d VSS VSS VDD VDD DOUT sky130_fd_sc_hd__buf_2
.ends sucdelta
