# Comparator layout

The StrongARM latch is drawn in four rows of kit devices above one row of kit standard cells. From the bottom, the rows hold the P cross pair between its four resets, the N cross pair, the input pair and the tail. Each pair is split into two units and placed ABBA. The tail has the top row to itself, so that the clock's gate track lies above the input pair's gate tracks and nowhere near OP, OM, XP or XN. The SR latch and its buffers are the kit's inv_1 and nand2_1 cells between two tap cells, with OP's buffers entering from the west and OM's from the east.

Every figure below is from the extracted cell on the cmp bench. "Nominal" is one run without mismatch (`--samples 0`).

## Offset from unequal wiring

The first cut drew each row with the shared row helper as it stands, and gave a nominal offset of 2.72 mV at tt against 0 on the schematic. XN carried about 3.1 fF more wiring than XP, and OM about 2.4 fF more than OP. The net of a pair whose unit sits at the far end of a row gets the longer track, and the resets of XN and OM sat at the far end of the P row.

We measured the bench's sensitivity by adding capacitors to the extracted netlist at tt:

| added 0.5 fF | offset moves by |
|---|---|
| XP to VSS | +1.9 mV |
| OP to VSS | +1.0 mV |
| XP to TAIL | +1.4 mV |
| OP to XP | -0.2 mV |

A fraction of a femtofarad on XP or XN is therefore worth a millivolt. The layout now balances the pairs in three ways:

- The two tracks of a pair in one row are drawn to the same length, and the nearer net's tracks reach west as far as its mate's lane.
- The pair that lies nearer the row alternates between the P and the N cross-pair rows, so that the longer drops fall on each net in turn.
- In the input row a VSS track lies between the XP and XN tracks.

The extracted wiring is then 18.28 and 18.17 fF on XP and XN, 25.30 and 24.83 fF on OP and OM, and the nominal offset is 0.04 mV at tt.

## Memory from OP to OM coupling

The first cut also gave a nominal hysteresis of -0.16 mV at tt, and down to -0.8 mV over 30 mismatch samples, against 0 to 0.08 mV on the schematic. The wiring held 6.8 fF between OP and OM, and 8.7 fF once the tracks were balanced, because their tracks were neighbours in both cross-pair rows, under the standard cells and in the lanes. When we removed only that capacitor from the extracted netlist, the hysteresis went to 0. The same capacitance from each node to VSS leaves it at 0 too, so it is the coupling and not the load.

OP and OM are now parted in each row by a quiet track (VDD, VSS or the clock) or an empty level, their lanes by XP and XN, and their tracks under the standard cells by an empty level. The coupling falls to 2.7 fF and the nominal hysteresis to -0.08 mV, one step of the bench's last ramp.

## Tail drawn as one finger

Drawn as two fingers of 1 um at L = 0.15 um, the tail failed DRC (met1.2 in Magic and m1.2 in KLayout) and LVS found TAIL shorted to VSS. At that finger pitch of 0.44 um, the row helper's metal1 gate bar comes closer than 0.14 um to the source stripes and touches them. The tail is drawn as one finger of 2 um.

## Results on the extraction

These are 30 fixed-seed mismatch samples at every corner, run by `signoff run signoff/cmp.toml -j 2`, with a schematic run of the same bench beside them. The samples draw different mismatch in the two netlists, because extraction reorders the devices. The means therefore differ by more than the nominal offset does.

| corner | hysteresis, extracted | hysteresis, schematic | offset sigma, extracted | offset sigma, schematic | offset range, extracted |
|---|---|---|---|---|---|
| tt | -0.24 to 0 mV | -0.08 to 0 mV | 3.91 mV | 3.74 mV | -6.28 to 9.96 mV |
| ss_cold | 0 mV | 0 to 0.08 mV | 3.74 mV | 3.63 mV | -6.32 to 9.20 mV |
| ss_hot | -0.08 to 0 mV | 0 mV | 4.33 mV | 3.90 mV | -6.56 to 11.52 mV |
| ff_hot | -0.56 to 0 mV | -0.08 to 0 mV | 4.07 mV | 3.86 mV | -6.08 to 10.72 mV |

A sample takes 3.5 to 6.1 s of CPU on the extraction, against 2.4 to 4.1 s on the schematic, with two runs side by side.
