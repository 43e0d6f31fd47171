.subckt sucdelta VDD VDDT VSS CLK RST_N VINP VINN VREFP VREFN TRIM0 TRIM1 TRIM2 TRIM3 DOUT OVL

* BIAS AND CLOCKS
xbias VDD VSS VREFN TRIM0 TRIM1 TRIM2 TRIM3 ibp1 ibp2 vbpc vbnc vcmi vcmb bias
xclk VDD VSS CLK rst d db p1 p1b p1d p1db p2 p2b p2d p2db p2dp p2dpb p2dn p2dnb rsti rstib clkgen

* LOOP
* OTA1's tail supply VDDT is a pin of its own, joined to VDD in use and read by the tester during trim.
xint1 VDD VDDT VSS VINP VINN VREFP VREFN out1p out1n p1 p1b p1d p1db p2 p2b p2dp p2dpb p2dn p2dnb rsti rstib
+ ibp1 vbpc vbnc vcmi vcmb integ1
xint2 VDD VSS out1p out1n VREFP VREFN out2p out2n p1 p1b p1d p1db p2 p2b p2dp p2dpb p2dn p2dnb rsti rstib
+ ibp2 vbpc vbnc vcmi vcmb integ2
xcmp VDD VSS out2p out2n p1 d db cmp

* CONTROL
* Synchronised reset, DOUT registered on the falling edge of CLK, and the overload flag
xctrl VDD VSS CLK RST_N d DOUT OVL rst ctrl
.ends sucdelta
