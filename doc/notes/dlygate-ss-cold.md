# Hold buffer that stops ngspice at ss_cold

The first routed control logic held two dlygate4sd3_1 cells, which the flow's hold repair had inserted. At ss, 1.7 V and -20 C the kit's SPICE model of that cell stops ngspice with a fatal BSIM parameter check (Pclm negative on one of its PMOS bins), so no whole-modulator run could hold the gates at ss_cold. Every other cell of the netlist, and every buffer, clock buffer and inverter of the library, was tried alone at ss_cold and simulated.

Fix: the flow's configuration puts dlygate4sd3_1 on its don't-use list. Hold repair now uses clkdlybuf4s25_1 and clkdlybuf4s50_1, and the hold slack is unchanged (0.18 ns at the fast corner).
