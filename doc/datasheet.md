# sucdelta datasheet

sucdelta is a second-order switched-capacitor sigma-delta modulator in SKY130 on one 1.8 V supply. It samples at 5.12 MHz, with an oversampling ratio of 128 for a 20 kHz band, and delivers a one-bit stream whose mean is the differential input over the reference span. Full scale is 1.0 Vppd (VREFP 1.10 V, VREFN 0.60 V). A 4-bit trim sets the first OTA's tail current in production, and a small block of kit standard cells synchronises the reset, registers the bitstream and flags overload.

All figures are from the `signoff run` of CI named in the README (a clean clone of 7bb5aff), unless a recorded run outside CI is named. The first and second integrators, the comparator and the bias generator are drawn, and every row whose bench holds one of them is simulated on its extraction: integ1, integ2 and bias from Magic's netlists with parallel fingers merged, cmp finger by finger. The clock generator is simulated as its schematic, the OTA loop benches use the OTAs' leaf-cell schematics, and the control logic is its routed kit cells without their wiring. The corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C), ss_hot (1.7 V, 85 C) and ff_hot (1.9 V, 85 C). Model figures come from the real-number loop model, whose parameters are taken from block simulations at the same corner, and its noise is a .noise estimate.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| VDDT | supply | the first OTA's tail supply, joined to VDD in use. The tail current is read here during trim |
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
| DOUT | registered on the falling edge of CLK. A rising DOUT follows the fall at the pin by 1.3 ns (ff_hot) to 2.2 ns (ss_cold), into 100 fF (`convert`, which times one edge a run, the first after the release). The falling edge of DOUT is not timed. DOUT holds the decision of the rising edge half a cycle earlier until the next falling edge |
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
| SNDR, -6 dBFS at 1 kHz, 20 kHz band | 79.64 dB (ff_hot) | 78 dB min | model, noise from .noise estimates |
| SNDR, stretch | 79.64 dB (ff_hot), not met | 82 dB min | model |
| first-integrator rms over 256 cycles, model with its noise off against transistors | 2.62% (ss_hot) | 5% max | model and the extracted blocks |
| bitstream mean at a DC input of 0.25 FS | 0.2422 (ss_cold) to 0.2500 | 0.22 to 0.28 | extracted integ1, integ2, bias, cmp |
| OTA1 DC gain, lowest over +-0.85 V of output, trimmed | 58.6 dB (ff_hot) | 54 dB min | extracted integ1 and bias |
| first-integrator settling to 0.1%, trimmed | 74.4 ns (ss_hot) | 80 ns max | extracted integ1 and bias |
| OTA1 phase margin, differential and common mode | 73.8 and 89.4 deg | 60 and 45 deg min | OTA1 leaf cells, extracted bias |
| OTA2 phase margin, differential and common mode | 80.5 and 84.4 deg | 60 and 45 deg min | OTA2 leaf cells, extracted bias |
| OTA2 phase margin on the drawn integ2 alone, closed-loop step | 81.4 deg (ss_cold) | 60 deg min | extracted integ2 |
| bias loop phase margin | 54.9 deg (ss_cold) | 45 deg min | extracted bias |
| bias start-up, the bias generator's OTA1 bias current with the OTAs as leaf cells, code 8 | 5.46 us (ss_cold, 100 us ramp) | 10 us max | extracted bias |
| comparator offset sigma, 30 mismatch samples | 4.33 mV (ss_hot) | 10 mV max | extracted cmp |
| comparator hysteresis, 30 mismatch samples | 0.08 mV (ss_cold) | 10 mV max | extracted cmp |
| trimmed tail current error | 0.43% (ss_hot) | 8% max | extracted integ1, integ2, bias, cmp |
| supply power after trim, tt | 368.2 uW | 450 uW max, 300 uW stretch | extracted integ1, integ2, bias, cmp |
| control logic setup and hold slack, slow and fast, 5% derate | 75.4 and 0.18 ns | 0 ns min | routed gates |
| control logic router and DRC violations | 0 | 0 | routed gates |

In the whole modulator with CLK and RST_N held low, the first OTA's tail current on VDDT settles later than the bias start-up row at ss_cold after a 1 us supply ramp.

The SNDR at each corner, with the parameters that the model took from its block simulations at the code that the corner's trim picks. The noise is in band and referred to the input, a .noise estimate:

| corner | SNDR | code | phase 1 (kT/C) | phase 2 across Cs1 | OTA1 flicker | total | OTA1 slew, differential | OTA1 tau |
|---|---|---|---|---|---|---|---|---|
| tt | 80.15 dB | 8 | 6.6 uV | 10.7 uV | 5.5 uV | 13.8 uV | 24.7 V/us | 4.5 ns |
| ss_cold | 81.32 dB | 11 | 5.7 uV | 9.1 uV | 5.4 uV | 12.1 uV | 22.1 V/us | 4.5 ns |
| ss_hot | 80.65 dB | 12 | 6.8 uV | 10.9 uV | 5.5 uV | 14.0 uV | 22.7 V/us | 6.4 ns |
| ff_hot | 79.64 dB | 5 | 7.7 uV | 12.7 uV | 5.7 uV | 15.9 uV | 27.2 V/us | 4.1 ns |

Each sample holds 2kT/Cs1 from phase 1, the variance across Cs1 that phase 2 leaves when its switch opens (20 Hz to 10 GHz, without the OTA's flicker), and OTA1's in-band flicker raised to a sample. Cs1 is read from the extracted netlist (1.31 pF at ff_hot, where the capacitors are low). The second integrator adds 0.9 to 1.2 uV in band. OTA1's thermal noise is the largest part (8.4 to 11.7 uV), and within it the folding sinks. The stretch row is 2.4 dB away at ff_hot. Chopping OTA1 would remove its flicker only, about 1 dB, so it cannot reach the stretch row by itself.

Recorded outside CI with `make sweep` (the model on the extracted integ1, before integ2, cmp and bias were drawn, and not repeated since), the SNDR peaks at 83.5 dB at -1 dBFS (ss_hot) and 83.1 dB at -1 dBFS (ff_hot), and the dynamic range is 87.1 dB at ss_hot and 86.2 dB at ff_hot. The overload runs of `make overload` are of the first circuit and were not repeated on this one.

## Supply and reference currents

Measured by the `power` bench at tt, after the trim (code 8), over 50 cycles with a DC input of half of full scale (-6 dBFS):

| source | current |
|---|---|
| VDD and VDDT | 204.6 uA (368.2 uW) |
| VREFP | 2.95 uA out of the pin |
| VREFN | 3.20 uA into the pin |

The reference currents are averages of the charge that the feedback capacitors draw each cycle. Both references need a low impedance at the clock frequency, because each phase 2 draws its charge in a few nanoseconds. Scaling the first integrator for its noise (1.5 pF sampling capacitors, a 60 uA tail and a 10 uA VCMB replica) adds about 69 uW against the first circuit (Cs1 of 1 pF, 299.6 uW), so the 300 uW stretch row is given up.

## Curves

The plots are drawn by `make plots` (scripts/plot.tcl and ImageMagick) from the logs of the CI run, and from `make sweep` for SNDR against level.

![Model output spectrum at ff_hot, the worst corner, -6 dBFS tone](plots/spectrum.png)

![Model SNDR against input level at ss_hot and ff_hot](plots/sndr_level.png)

![OTA1 incremental DC gain against differential output, at the four corners](plots/ota1_gain.png)

![First-OTA tail current against trim code, at the four corners](plots/trim.png)

![First-integrator settling step on the extracted core at ss_hot](plots/settle.png)

## Layout

Each drawn block is a Magic Tcl script on the shared helpers of layout/lib.tcl, which reads every device's W, L and fingers from the netlisted schematic. Each is clean in Magic's full DRC rules and the kit's KLayout deck and matches its schematic in netgen. Area and wiring are signoff's figures from each block's configuration:

| block | area | extracted wiring | drawn as |
|---|---|---|---|
| integ1 | 59,290 um2 | 3,444 fF | OTA1, its two CMFB cells, the switches, and Cs1 (6 units a side) and Ci1 (12 a side) common-centroid in a ring of dummies on VSS |
| integ2 | 28,483 um2 | 1,161 fF | OTA2, its CMFB cell and the switches in rows with the sink halves and the input pair ABBA, and one row of Ci2p, Ci2n, Cs2p, Cs2n, Ci2n, Ci2p units inside a ring of dummies on VSS |
| cmp | 1,539 um2 | 116 fF | the StrongARM latch in four rows of kit devices, each pair ABBA, the clock on the tail's own row, and the SR latch and buffers as kit inv_1 and nand2_1 cells |
| bias | 53,309 um2 | 2,180 fF | the trim DAC in five rows of thirteen units of one device, point-symmetric so that every bit shares one centroid; the OTA sinks interdigitated with the diodes that set them; both resistor strings in high-resistance poly with a dummy at each end; the start-up device at the end of its row, where no other net's track reaches it |

integ1's summing nodes carry 88.6 fF (sump) and 89.5 fF (sumn) of extracted capacitance other than their own capacitors, 2.0% of Cs1 + Ci1 (`make summing`). The comparator's pairs carry balanced wiring (XP 18.28 and XN 18.17 fF, OP 25.30 and OM 24.83 fF), which keeps its nominal offset at 0.04 mV at tt. The control logic is 39 kit cells routed by the stock flow in a core of 67.8 um square. The clock generator and the top's wiring are not drawn yet. The plots are drawn by `make layout-plot`.

![integ1 layout](plots/integ1_layout.png)

![integ2 layout](plots/integ2_layout.png)

![cmp layout](plots/cmp_layout.png)

![bias layout](plots/bias_layout.png)

## Trim procedure

The tester holds CLK and RST_N low, sweeps the code from 0 to 15, one microsecond a code, reads the first OTA's tail current on the VDDT pin, and keeps the code whose current is closest to 60 uA, the lower of two equally close codes (`make trim`, on the top with its drawn blocks extracted). With the code chosen at each corner the tail lies within 0.43% of target (ss_hot), and every step of the sweep lies between 0.86 and 1.14 of the average step. A missing or garbled sweep stops the procedure with an error and no code.

A part is trimmed once, at room temperature. `make trim-drift` (outside CI, run at 62a37a2, whose top is the same as 7bb5aff's) trims at tt and reads the tail at every corner with that code:

| corner | own code | tail with code 8 | error with code 8 |
|---|---|---|---|
| tt | 8 | 60.12 uA | 0.20% |
| ss_cold | 11 | 53.83 uA | 10.3% low |
| ss_hot | 12 | 52.24 uA | 12.9% low |
| ff_hot | 5 | 68.35 uA | 13.9% high |

Most of the error is the process, supply and resistor corner, which a part trimmed on its own die does not see. Over temperature alone, ss_cold and ss_hot (one process at -20 and 85 C) differ by 3.0%. The first circuit, with 10 mismatch samples at every corner on the schematics (`make mismatch`), stayed within 1.9% and every step lay between 0.89 and 1.11 of the average step; that run was not repeated on this circuit.

## What was not run

- The clock generator and the top's wiring are not drawn, so no bench holds the whole macro's extraction, and there is no LEF yet. The control logic is routed, but its parasitics are not extracted into the transistor runs.
- sucdelta's rows simulate integ1, integ2 and bias with their parallel fingers merged into m= copies, which share one mismatch draw; mismatch is sampled only on the comparator, which keeps every finger. Each block's own configuration simulates Magic's netlist as it comes.
- The SNDR, the SNDR against level and the overload case in the model are model figures. ngspice's devices are silent in transient, so the model's noise comes from .noise estimates of each integrator's phase 2 network, taken on the schematic (the bench builds that network from the leaf cells, with a wiring estimate on the summing nodes), and from kT/C with the extracted capacitors.
- The model clips its integrators at the ends of the gain walk that `ota1_gain` makes, about +-1.1 V, while the transistors' second integrator swings to 1.6 V at +0.9 FS.
- Mismatch runs only on the comparator in CI. The trim and the swing gain were run with 10 mismatch samples outside CI on the schematics of the first circuit (`make mismatch`), and the overload runs only at tt and ss_cold on the first circuit.
- No SNDR was simulated on transistors. The model's agreement with the transistors is shown on the first integrator's output rms at a DC input, with the model's noise off.
