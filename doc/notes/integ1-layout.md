# First integrator layout: faults met

- **Common mode pulled down by a clock trunk.** The first draft ran the CMFB's BOT trunk beside the P1 trunk, with about 16 fF between them. Each P1 edge kicked the refresh charge, and ota1_gain on the extracted core gave 49.3 dB at ff_hot with the output common mode at 0.787 V. The trunks and rows were reordered and the CMFB buses spread apart, which gives 57.3 dB and 0.863 V at ff_hot.
- **Settling step read inside the edge's feedthrough.** On the extracted core at tt, integ1_settle read its held level 2 ns before phase 2 rose. Phase 1's fall already couples into the output there, so the step came out at 0.4946 V, outside the bench's 1% band around 0.5 V. The held level is now read 5 ns before the edge, ahead of phase 1's fall (the gap between the phases is 1.7 to 3.1 ns). The step is then 0.501 V and the settling time 62.3 ns at tt.
- **Command benches lost the switch cells.** Once integ1 was extracted flat, its netlist no longer brought the sw_tg and sw_n subcircuits that the benches' next-stage loads use, and trim, integ1_settle and power stopped with an unknown subcircuit. Those cells are now listed in each command bench's cells.
- **Summing nodes loaded by the MIM top contacts.** The first extraction of the redrawn core for Cs1 of 6 and Ci1 of 12 units put 102 fF on each summing node, and the first cut put 107 of its 179 fF between sump and OUTP. Magic counts the metal4 that covers the kit's full top-plate contact as metal4 to metal3 overlap, which gives about 11.4 fF between the plates of every 11 um unit. The top-plate contact is now a strip at the west edge of the capm (the kit's ccov), which leaves about 2.2 fF a unit.
- **Top plates opened by a narrow contact.** A contact strip of 0.42 to 0.46 um passes DRC, but Magic writes via3 cuts on a fixed grid, and where no cut fits the strip has none. The CMFB capacitors' top plates came out open and LVS lost eight nets. The strips are now at least 0.75 um wide.
- **Empty devices.** A helper named `snap` in the layout script replaced Magic's own command of that name, which the kit's device generator calls, and every transistor and capacitor came out empty. The helper is now `ongrid`.
- **N-well gaps between units of one body.** P units of the same body placed 1 um apart leave n-wells 0.5 um apart, which both decks refuse (nwell.2a, and hvi.5 in Magic). The script paints n-well across the gap between such units.
- **Latch-up distance in the source units.** Units of 6 fingers at L = 6 um hold p-diffusion more than 15 um from the guard ring's n-tap (LU.3 in Magic). Each source device is now drawn as two units of 3 fingers.
- **Metal4 notch at the plate exits.** A via4 pad next to the bottom-plate via strip left a 0.22 um notch of metal4 (m4.2). The exit stubs are now as tall as the via4 pads.
- **N-well bridges 5 nm short.** With OTA1's sources at 160.6 um (three fingers of 26.765 um in two units), the n-well that joins neighbouring P devices ended 5 nm inside each device's own n-well, because the device's half height is off the 5 nm grid. KLayout and Magic both reported nwell.2a notches, and Magic hvi.5 beside them. The bridge now reaches 10 nm past the device edge on both ends, which merges the wells.
- **A unit outside the array.** The unit across the outputs has plates on OUTP and OUTN, which no column of the array takes. Every unit whose plates are not an array pair now sits in the P cascode row, whose drains already have OUTP and OUTN tracks.
