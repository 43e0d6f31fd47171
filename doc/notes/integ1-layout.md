# First integrator layout: faults met

- **Common mode pulled down by a clock trunk.** The first draft ran the CMFB's BOT trunk beside the P1 trunk, with about 16 fF between them. Each P1 edge kicked the refresh charge, and ota1_gain on the extracted core gave 49.3 dB at ff_hot with the output common mode at 0.787 V. The trunks and rows were reordered and the CMFB buses spread apart, which gives 57.3 dB and 0.863 V at ff_hot.
- **Settling step read inside the edge's feedthrough.** On the extracted core at tt, integ1_settle read its held level 2 ns before phase 2 rose. Phase 1's fall already couples into the output there, so the step came out at 0.4946 V, outside the bench's 1% band around 0.5 V. The held level is now read 5 ns before the edge, ahead of phase 1's fall (the gap between the phases is 1.7 to 3.1 ns). The step is then 0.501 V and the settling time 62.3 ns at tt.
- **Command benches lost the switch cells.** Once integ1 was extracted flat, its netlist no longer brought the sw_tg and sw_n subcircuits that the benches' next-stage loads use, and trim, integ1_settle and power stopped with an unknown subcircuit. Those cells are now listed in each command bench's cells.
