# CPU of the whole modulator on four extracted blocks

## Fault

Once integ2, cmp and bias had their layout keys beside integ1's, the CI run of 9d624f1 failed: at ff_hot, convert's command had not finished after signoff's 30 minutes, and the whole run took 2697 s. A `signoff sim` of convert at tt at the same revision (build/signoff/convert_ext, not kept) took 1932 s of CPU, of which the 340-cycle transistor run was 1361 s, against its aim of 12 minutes a corner.

## Cause

Magic writes every finger of a drawn device, and every capacitor unit, as an instance of its own. The four extracted blocks held 705 device instances (integ1 325, integ2 160, bias 183, cmp 37), and ngspice evaluates each instance at every time point. With parallel fingers merged they are 239. The control logic's 39 routed kit cells (526 transistors) are the larger part of what remains.

Runs of the first 24 us of the convert deck at tt (the supply ramp, 14.3 us of reset and about 50 cycles of conversion), one thread each. The same deck took 194 s in one batch and 330 s in another, so CPU figures are compared only within a batch of runs made side by side:

| batch | deck | CPU | time points |
|---|---|---|---|
| 1 | Magic's extraction of the four blocks, steps up to 5 ns | 386.6 s | 19,023 |
| 1 | the four blocks' schematics, steps up to 5 ns | 253.2 s | 19,212 |
| 1 | Magic's extraction with parallel fingers merged, steps up to 5 ns | 233.0 s | 18,985 |
| 2 | merged, steps up to 20 ns | 193.6 s | 16,355 |
| 3 | merged, steps up to 20 ns | 330.4 s | 16,355 |
| 3 | the same, the control logic replaced by four inverters (for timing only) | 67.2 s | 16,011 |
| 4 | merged, steps up to 20 ns, the supply's source at 1 uOhm in place of 1 Ohm | 355.8 s | 16,115 |
| 4 | merged, steps up to 20 ns, abstol 1e-10 | 368.0 s | 16,272 |

## Fix

- `make extracted` takes Magic's netlist from `signoff extract` and merges the fingers that share all their nets, model, W and L into one instance with m= copies (scripts/merge_fingers.tcl, tests/merge_fingers.test). Each copy keeps the mean drain and source area that its net sees, so each net's junction capacitance is Magic's. sucdelta simulates integ1, integ2 and bias from these netlists, and signoff holds each against its schematic and Magic's wiring. cmp keeps Magic's netlist, because its offset and hysteresis rows sample mismatch and m= copies share one draw. Each leaf's own configuration signs off on Magic's netlist.
- The whole-modulator transients of convert and power take steps of up to 20 ns between the clock's edges, where truncation error allows. With both changes the power at tt moved from 368.47 to 368.23 uW, and the power run's CPU fell from 847 s (Magic's netlists, steps up to 2 ns) to 216 s, each beside other runs.

## A fault that the fix brought

The model counts Cs and Ci as the capacitor units of each integrator's subcircuit in the simulated netlist. It counted each merged instance as one unit, so Ci1 read one unit a side in place of twelve. The first convert run at tt on the merged netlists gave a model rms of 528 mV against 210 mV on transistors, and an rms error of 152% against the 5% row. The model now counts m= copies (tests/model.test), and the same run gives 1.195%.

## Attempts on the CPU that were not kept

- The control logic as RTL through d_cosim, measured before (doc/notes/control-logic-cost.md): the bridges' events break the time step as the gates do.
- A routing with a smaller hold margin, measured before: it removed 2 of 7 hold buffers.
- The supply's source resistance at 1 uOhm in place of 1 Ohm, to see whether the supply's ripple keeps the logic's devices from being bypassed, and abstol at 1e-10 (batch 4). Batch 4 ran without a baseline beside it; neither run cut the time points or came below batch 3's baseline, so neither was kept, and the bench keeps its 1 Ohm and the default abstol.
- Gear integration: slower; the run was stopped after 7 minutes, where the trapezoidal run had finished in 4.

## Where it stands

`signoff sim` of convert at tt on the merged netlists took 786 s of CPU beside the power run at the same corner for its first five minutes (700.9 s of it the transistor run), and 1021 s beside two to four of the timing runs above (908.6 s). In the clean-clone CI run of 62a37a2 it took 1,097 to 1,173 s a corner (the transistor run 962 to 1,030 s), and the whole CI run 25 min 10 s; in that of 7bb5aff, 1,042 to 1,081 s (880 to 916 s), and 23 min 25 s. convert is still over its 12 minutes a corner and stands in signoff/pending with that figure. The control logic's gates are about 80% of the transistor run by batch 3 above, so what is left to try is in the logic: fewer clock-tree and hold cells from the flow, or a model of the gates that ngspice evaluates faster.
