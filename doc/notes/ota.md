# OTA notes

OTA1 (ota_fc) and OTA2 (ota_fc_q) are one folded cascode with a pfet_01v8_lvt input pair, NMOS folding sinks and PMOS cascode loads. OTA2 is the same schematic at a quarter of the widths. Both use cmfb_sc, whose sense capacitors (100 fF) sit on the outputs and whose four 100 fF refresh halves connect to the outputs on P1 and charge between VREFP or VREFN and VCMB on P2, so the integrating phase sees only the sense capacitors.

The OTA and the bias block meet at current densities, so the replicas in bias give the right gate voltages.

| role | device | L (um) | density | OTA1 |
|---|---|---|---|---|
| IBP diode, tail | pfet_01v8 | 2 | 4 um/uA | diode 40, tail 4 x 40 |
| output sources | pfet_01v8 | 6 | 14.6 um/uA | 3 x 146 a side |
| PMOS cascode (VBPC) | pfet_01v8 | 0.5 | 4 um/uA | 120 |
| NMOS cascode (VBNC) | nfet_01v8 | 0.5 | 2 um/uA | 60 |
| folding sink, VCMB half | nfet_01v8 | 12 | 5.1 um/uA | 128 |
| folding sink, CMC half | nfet_01v8 | 8 | 2.8 um/uA | 70 |
| input pair | pfet_01v8_lvt | 0.5 | 8 um/uA | 160 |

## Gain at the ends of the swing

The first cut ran the sinks at 1 um/uA and the PMOS mirror at 2 um/uA. Its gain was 60 to 65 dB at the centre, but at +-0.85 V differential it fell to 43 dB at tt and 35 dB at ss_hot. At the low output (0.425 V) the sink needed 0.25 to 0.27 V of saturation voltage, and the bias block's VBNC, about 0.1 V too high, put the NMOS cascode in triode. At the high output the PMOS cascode went into triode at ss_hot.

Fix: the sinks run at 2.8 um/uA, the PMOS mirror at 4 um/uA and the PMOS cascodes at 2 um/uA, and the replicas in bias were moved to the same densities, with the two triode devices that set the cascode headroom widened to 1.6 um. ota1_gain now gives 56.0 dB at ff_hot and up to 59.9 dB at ss_cold over the whole swing.

## Gate load on CMC

With the wider sinks all on CMC, the node carried about 13 pF of gate capacitance against 200 fF of sense capacitance, so the refresh needed many tens of cycles. A first attempt steered only a tenth of each sink from CMC. That failed: a switched-capacitor CMFB moves CMC only as far as the output common mode moves, so with a tenth of the gm the common mode ran up to 1.5 V at ss_hot to make up a few percent of current.

Fix: half of each sink is on VCMB and half on CMC, and the refresh halves are 100 fF. The output common mode is 0.84 to 0.85 V in ota1_gain at every corner.

## Noise

ota1_noise is a .noise estimate, referred to the input, 20 Hz to 20 kHz. The first cut gave 13.4 to 14.0 uV, nearly all flicker, and the second 11.2 uV at ss_hot against the budget of 10 uV. Its largest group was the folding sinks (7.4 uV with both halves), ahead of the input pair (6.6 uV) and the PMOS sources (4.8 uV). The bench had left the CMC halves of the sinks out of the sinks group, so they showed up as 5.2 uV of "bias". All four sink devices are now in that group, and the bias figure is what truly remains (0.2 uV).

The third cut moves gate area to where it costs least:

- The PMOS sources went from 40/2 to 146/6. Their flicker power falls with gate area, and their gates hang on the IBP diode, which drives them easily.
- The VCMB half of each sink went from 70/8 to 128/12. Its gate is driven by the VCMB replica in bias, so it can grow without loading CMC. The replica's current was doubled (5 uA), because with four times the gate area VCMB slewed from zero at 0.07 V/us and had not reached its level 8 us after start-up. ota1_loop's transient then saw the output common mode fall to 0.25 V with phase 2 held.
- The input pair went from 80/0.5 to 160/0.5. Its gate capacitance lowers the feedback factor, but its gm rises too, and integ1_settle stayed near 54 to 59 ns on the schematic.
- The CMC half stays at 70/8, because more area there loads the CMFB.

The estimate is now 8.4 uV at ss_hot and 8.1 uV at ff_hot, with the sinks at 6.2 uV, the input pair at 4.9 uV and the sources at 2.3 uV. Flicker is 7.2 uV, above the 4 uV share of the plan, which the input pair's flicker alone would exceed at any area we can afford in the settling budget.

## Long devices against short replicas

At the same W/L, a long device in this kit does not carry the current of a short one. The sources at 120/6 carried 8.4 uA against 10.2 uA in the 40/2 IBP diode at tt, and the VCMB half at 105/12 carried 18% less than the CMC half at 70/8 at the same gate voltage, so CMC had to move to make up the difference. The sources were widened to 146 um and the VCMB half to 128 um from operating-point runs, which brought the branch currents to within 1 to 4% of the design at tt, ss_hot and ff_hot.

## Gain at the ends of the swing, second pass

ota1_gain took the lowest gain over interval centres inside +-0.85 V. Those centres land where the walk happens to step, typically at -0.82 V and +0.78 V, so the steep fall of gain toward +-0.85 V was missed by up to 2 dB. The DC sweep in ota1_loop read the point gain at +-0.85 V and gave 53.5 dB at the hot crossing at 1.7 V where ota1_gain gave 55.0 dB. The two agree once ota1_gain interpolates the gain at the swing ends between the steps on either side (scripts/swing_gain.tcl, with tests in tests/swing.test). The DC sweep itself gave a garbled curve at ss_hot at default tolerances, because the gain is a ratio of microvolt steps at the gates, so it runs at reltol 1e-6.

With the true end-of-swing gain, the cascodes were the first devices to leave saturation at +-0.85 V, while the sinks and sources kept 0.12 to 0.16 V above their saturation voltage. The cascodes were widened (PMOS 120, NMOS 60), the triode replicas in bias that set the source and sink headroom were widened (PMOS 3.0 um, NMOS 2.0 um) to give the cascodes the room, and the cascode replicas followed. A first try with the NMOS triode at 3.0 um left the sinks 15 to 35 mV from triode and cost 6 dB of gain at mid-swing, so it was backed off. The lowest gain over the swing on the schematic is now 57.1 dB at ff_hot and 56.4 dB at the fast, hot crossing at 1.7 V.


## Noise as phase 2 holds it

The in-band figure above counted only what OTA1 puts between 20 Hz and 20 kHz, and the model raised it to a sample by the square root of the oversampling ratio. That is right for flicker and wrong for the white floor, which reaches the closed-loop corner near 25 MHz and is held on Cs1 whole when the phase 2 switch opens. `ota1_noise` now runs a second .noise of the differential voltage across the sampling capacitors, from 20 Hz to 10 GHz, in integ1's phase 2 network (top plate on the summing node through its switch, bottom plate on its reference, integ2's input gates open). The model takes 2kT/Cs1 for phase 1, that variance less the OTA's flicker for phase 2, and OTA1's in-band flicker times the square root of 128. The method gives kT/C within 0.6% on a resistor and capacitor, and the variance of a white source through one pole within 0.6% (`tests/noise.test`).

Counted this way, the first circuit (Cs1 1 pF, tail 40 uA) left the 78 dB row with no margin at ff_hot. We aimed at 79.5 dB at every corner, which allows 15.6 uV of in-band noise beside the loop's own. Three attempts were made on the schematic. Each noise run held code 8 at tt and 5 at ff_hot, as the trim picks there. At the ss corners the first two held codes 10 and 11, one below what the trim picks for the 60 uA tail, and the third held the trimmed codes 11 and 12. The "estimate" column uses the noise network's in-band total with the 8.4 uV of quantization and distortion that the model's loop showed at ff_hot in attempt 3. All noise figures are .noise estimates.

| attempt | change | sampled across Cs1, ss_hot / ff_hot | OTA share, ss_hot / ff_hot | settling, ss_hot / ff_hot (schematic) | SNDR at ff_hot |
|---|---|---|---|---|---|
| 1 | Cs1 and Ci1 raised to 1.5 and 3 pF (6 and 12 units), OTA1 widened by 1.5 at the same densities, tail 60 uA | 149.6 / 174.8 uV | 142.7 / 167.4 uV | 52.2 / 49.1 ns | 78.9 dB, estimate |
| 2 | as 1, with the folding current cut from 0.75 to 0.55 of the tail (sources 3 x 160.6/6 a side, sinks 160.6/12 and 88.2/8) | 139.7 / 163.2 uV | 132.3 / 155.4 uV | 60.6 / 51.0 ns | 79.3 dB, estimate |
| 3 | as 2, with one 0.25 pF unit across the outputs | 123.3 / 143.5 uV | 113.7 / 133.0 uV | 66.6 / 60.1 ns | 79.9 dB, model (`sndr`) |

The folding branch is most of the OTA's noise in every attempt. At ff_hot in attempt 3 the sinks give 99 uV, the PMOS sources 51 uV and the NMOS cascodes 51 uV, against 45 uV from the input pair. Each sink half puts out about 1.5 times the noise current of an input device at the same current, so the sinks' power is five times the pair's. Lowering the folding current helps only in proportion, because the cascode current must stay above half the tail, or the NMOS cascode cuts off while slewing (at 0.55 it keeps 10% of margin).

The unit across the outputs narrows the closed-loop band that phase 2 samples. A unit between the outputs loads each side with twice its value for the differential mode, so it costs no common-mode margin. It spends 6 to 9 ns of the settling margin for 1.3 dB less OTA noise. Two units gave 130.7 uV at ff_hot. They were not taken, because one unit already costs 6 to 9 ns and the drawn core's wiring adds more.

Raising the capacitors further was not tried. The plan's estimate for twice the first circuit's capacitors, with the tail scaled for settling, is about 440 uW at tt, within 10 uW of the 450 uW row.

The design keeps attempt 3. On the extracted core, in the clean-clone CI run of 3f55baa, `sndr` gives 80.7 dB at tt, 81.3 dB at ss_cold, 81.2 dB at ss_hot and 79.46 dB at ff_hot. ff_hot stays 0.04 dB short of the 79.5 dB aim, which is the best of the three attempts, and the 78 dB row is met at every corner. The drawn core's settling (75.1 ns at ss_hot against 80 ns) leaves no room for a second unit across the outputs. The sampled noise at every corner is in doc/design_review.rst, from `make noise`.

The second integrator's noise (`ota2_noise`, the same method on OTA2's network with Cs2 of 0.25 pF) is 366 to 464 uV a sample. Its first-order shaping leaves pi^2 / (3 x 128^3) of its power in band, referred to the input through the first integrator's gain of one half, which gives 0.9 to 1.2 uV in band. That adds 0.02 dB, so Cs2 and Ci2 stay as they are. The model injects it anyway.

Chopping OTA1 would remove its flicker, 5.6 to 5.8 uV of the 13.7 to 15.9 uV in band, and leave 12.5 to 14.8 uV. That is about 1 dB, so chopping alone would not reach the 82 dB stretch row.

## Slew rate

integ1_settle reads the steepest slope of its step over 6 ns. The model's step on the extracted core, at each corner's trimmed code, gives 21.8 to 27.4 V/us differential, or 10.9 to 13.7 V/us a side, lowest at ss_cold, against the 20 V/us a side of the plan (`sndr` in the clean-clone CI run of 3f55baa). The first circuit gave 14 to 16 V/us a side. The slew fell with the folding current at 0.55 of the tail and the unit across the outputs. We keep the measured slew rate and do not raise the tail current for it, because the model takes the slew rate that the step gives at each corner, so the SNDR rows carry its effect. The cost is settling margin: 75.1 ns at ss_hot on the extracted core against 80 ns, and 62.1 to 65.1 ns at the other corners.
