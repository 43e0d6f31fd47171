# sucdelta datasheet

sucdelta is a second-order switched-capacitor sigma-delta modulator in SKY130 on one 1.8 V supply. It samples at 5.12 MHz, with an oversampling ratio of 128 for a 20 kHz band, and delivers a one-bit stream whose mean is the differential input over the reference span. Full scale is 1.0 Vppd (VREFP 1.10 V, VREFN 0.60 V). A 4-bit trim sets the first OTA's tail current in production, and a small block of kit standard cells synchronises the reset, registers the bitstream and flags overload.

All figures are from the `signoff run` of CI named in the README, unless a recorded run outside CI is named. Rows whose bench holds the first integrator are simulated on its extracted layout, with the other blocks as schematics and the control logic as its routed kit cells. The rest are simulated on the schematics. The corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C), ss_hot (1.7 V, 85 C) and ff_hot (1.9 V, 85 C). Model figures come from the real-number loop model, whose parameters are taken from block simulations at the same corner, and its noise is a .noise estimate.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| CLK | in | 5.12 MHz clock. The high half is phase 1, in which the input is sampled and the comparator decides on the rising edge |
| RST_N | in | low holds both integrators in reset at once, while the clock keeps running |
| VINP, VINN | in | differential input, common mode 0.85 V, full scale 1.0 Vppd |
| VREFP, VREFN | in | 1.10 V and 0.60 V |
| TRIM0 to TRIM3 | in | first-OTA tail current of (0.70 + 0.04 code) of nominal, TRIM3 the most significant |
| DOUT | out | bitstream, 1 reads +1 |
| OVL | out | overload flag |

## Timing

| event | timing |
|---|---|
| comparator decision | on the rising edge of CLK, from the second integrator's output held at the end of phase 2 |
| DOUT | registered on the falling edge of CLK, 1.0 ns (ff_hot) to 2.1 ns (ss_cold) after the fall at the pin, into 100 fF (`convert`). It holds the decision of the rising edge half a cycle earlier until the next falling edge |
| reading DOUT | late in the cycle, for example at 0.9 of the period after the rising edge, clear of both edges |
| reset | RST_N low resets at once. After RST_N rises, the integrators leave reset just after the second rising edge of CLK, and the first valid bit is registered at the falling edge that follows |
| start-up | RST_N must stay low for 10 us after the supply reaches 90% and for 16 clock cycles, so that the bias and the common-mode feedback settle |
| OVL | rises on the falling edge that registers the 32nd equal bit, and falls on the next falling edge that registers a different bit |

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.7 to 1.9 V |
| temperature | -20 to 85 C |
| clock | 5.12 MHz |
| input common mode | 0.85 V |
| stable input range | -2 dBFS (0.8 of full scale); the model holds to -1 dBFS |

## Results

| parameter | worst over corners | limit | source |
|---|---|---|---|
| SNDR, -6 dBFS at 1 kHz, 20 kHz band | 79.46 dB (ff_hot) | 78 dB min | model, noise from .noise estimates |
| SNDR, stretch | 79.46 dB (ff_hot), not met | 82 dB min | model |
| first-integrator rms over 256 cycles, model with its noise off against transistors | 2.08% (ss_hot) | 5% max | model and extracted integ1 |
| bitstream mean at a DC input of 0.25 FS | 0.2500 at every corner | 0.22 to 0.28 | extracted integ1 |
| OTA1 DC gain, lowest over +-0.85 V of output, trimmed | 59.3 dB (ff_hot) | 54 dB min | extracted integ1 |
| first-integrator settling to 0.1%, trimmed | 75.1 ns (ss_hot) | 80 ns max | extracted integ1 |
| OTA1 phase margin, differential and common mode | 74.1 and 89.4 deg | 60 and 45 deg min | schematic |
| OTA2 phase margin, differential and common mode | 80.6 and 84.4 deg | 60 and 45 deg min | schematic |
| bias loop phase margin | 70.1 deg | 45 deg min | schematic |
| bias start-up | 5.58 us (ff_hot, 100 us ramp) | 10 us max | schematic |
| comparator offset sigma, 30 mismatch samples | 3.9 mV (ss_hot) | 10 mV max | schematic |
| comparator hysteresis, 30 mismatch samples | 0.08 mV | 10 mV max | schematic |
| trimmed tail current error | 0.18% (tt) | 8% max | extracted integ1 |
| supply power after trim, tt | 364.0 uW | 450 uW max, 300 uW stretch | extracted integ1 |
| control logic setup and hold slack, slow and fast, 5% derate | 75.4 and 0.18 ns | 0 ns min | routed gates |
| control logic router and DRC violations | 0 | 0 | routed gates |

The SNDR at each corner, with the parameters that the model took from its block simulations at the code that the corner's trim picks. The noise is in band and referred to the input, a .noise estimate:

| corner | SNDR | code | phase 1 (kT/C) | phase 2 across Cs1 | OTA1 flicker | total | OTA1 slew, differential | OTA1 tau |
|---|---|---|---|---|---|---|---|---|
| tt | 80.7 dB | 8 | 6.6 uV | 10.7 uV | 5.6 uV | 13.8 uV | 24.9 V/us | 4.5 ns |
| ss_cold | 81.3 dB | 11 | 5.7 uV | 9.1 uV | 5.5 uV | 12.1 uV | 21.8 V/us | 4.7 ns |
| ss_hot | 81.2 dB | 12 | 6.8 uV | 10.8 uV | 5.6 uV | 14.0 uV | 22.5 V/us | 6.5 ns |
| ff_hot | 79.46 dB | 5 | 7.7 uV | 12.6 uV | 5.8 uV | 15.9 uV | 27.4 V/us | 4.1 ns |

Each sample holds 2kT/Cs1 from phase 1, the variance across Cs1 that phase 2 leaves when its switch opens (20 Hz to 10 GHz, without the OTA's flicker), and OTA1's in-band flicker raised to a sample. Cs1 is read from the extracted netlist (1.31 pF at ff_hot, where the capacitors are low). The second integrator adds 0.9 to 1.2 uV in band. OTA1's thermal noise is the largest part (8.4 to 11.7 uV), and within it the folding sinks. The stretch row is 2.5 dB away at ff_hot. Chopping OTA1 would remove its flicker only, about 1 dB, so it cannot reach the stretch row by itself.

Recorded outside CI with `make sweep` (the model on the extracted core), the SNDR peaks at 83.5 dB at -1 dBFS (ss_hot) and 83.1 dB at -1 dBFS (ff_hot), and the dynamic range is 87.1 dB at ss_hot and 86.2 dB at ff_hot. The overload runs of `make overload` are of the first circuit and were not repeated on this one.

## Supply and reference currents

Measured by the `power` bench at tt, after the trim (code 8), over 50 cycles with a DC input of half of full scale (-6 dBFS):

| source | current |
|---|---|
| VDD | 202.2 uA (364.0 uW) |
| VREFP | 2.8 uA out of the pin |
| VREFN | 3.1 uA into the pin |

The reference currents are averages of the charge that the feedback capacitors draw each cycle. Both references need a low impedance at the clock frequency, because each phase 2 draws its charge in a few nanoseconds. Scaling the first integrator for its noise (1.5 pF sampling capacitors, a 60 uA tail and a 10 uA VCMB replica) adds about 64 uW against the first circuit (Cs1 of 1 pF, 299.6 uW), so the 300 uW stretch row is given up.

## Curves

The plots are drawn by `make plots` (scripts/plot.tcl and ImageMagick) from the logs of the CI run, and from `make sweep` for SNDR against level.

![Model output spectrum at ff_hot, the worst corner, -6 dBFS tone](plots/spectrum.png)

![Model SNDR against input level at ss_hot and ff_hot](plots/sndr_level.png)

![OTA1 incremental DC gain against differential output, at the four corners](plots/ota1_gain.png)

![First-OTA tail current against trim code, at the four corners](plots/trim.png)

![First-integrator settling step on the extracted core at ss_hot](plots/settle.png)

## Layout

The first integrator's core (OTA1, its two CMFB cells, the capacitor array, the unit across the outputs and the switches) is drawn by layout/integ1.tcl from the kit's device cells, with every device size read from the netlisted schematics. It is 59,290 um2 and carries 3,444 fF of extracted wiring capacitance. The capacitor array holds Cs1p and Cs1n (6 units each) and Ci1p and Ci1n (12 units each) in a common-centroid pattern inside a ring of dummies on VSS. Each summing node carries 88.6 fF (sump) and 89.5 fF (sumn) of extracted capacitance other than its own capacitors, 2.0% of Cs1 + Ci1 (`make summing`). The control logic is 39 kit cells routed by the stock flow in a core of 67.8 um square. The plot is drawn by `make layout-plot`.

![integ1 core layout](plots/integ1_layout.png)

## Trim procedure

`make trim` sweeps the code from 0 to 15 on the bias bench and keeps the code whose first-OTA tail current is closest to 60 uA, the lower of two equally close codes. The trimmed tail lies within 0.18% of target at every corner (`trim`, extracted integ1). The first circuit, with 10 mismatch samples at every corner on the schematics (`make mismatch`), stayed within 1.9% and every step of its sweep lay between 0.89 and 1.11 of the average step; that run was not repeated on this circuit, whose bias cell and trim DAC are unchanged. A missing or garbled sweep stops the procedure with an error and no code.

## What was not run

- Only the first integrator's core is drawn and extracted. The second integrator, the comparator, the bias generator and the clock generator are simulated as schematics, and the control logic is routed but its parasitics are not extracted into the transistor runs.
- The SNDR, the SNDR against level and the overload case in the model are model figures. ngspice's devices are silent in transient, so the model's noise comes from .noise estimates of each integrator's phase 2 network, taken on the schematic (the bench builds that network from the leaf cells, with a wiring estimate on the summing nodes), and from kT/C with the extracted capacitors.
- The model clips its integrators at the ends of the gain walk that `ota1_gain` makes, about +-1.1 V, while the transistors' second integrator swings to 1.6 V at +0.9 FS.
- Mismatch runs only on the comparator in CI. The trim and the swing gain were run with 10 mismatch samples outside CI on the schematics of the first circuit (`make mismatch`), and the overload runs only at tt and ss_cold on the first circuit.
- No SNDR was simulated on transistors. The model's agreement with the transistors is shown on the first integrator's output rms at a DC input, with the model's noise off.
