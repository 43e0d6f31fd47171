# sucdelta

sucdelta is a second-order switched-capacitor sigma-delta modulator for the audio ADC of a codec. It is a SKY130 hard macro on one 1.8 V supply, clocked at 5.12 MHz (oversampling ratio 128 for a 20 kHz band), with a full scale of 1.0 Vppd. The bench supplies the clock and the differential reference, and the one-bit stream leaves the macro as DOUT. Decimation is outside the macro.

The loop is a Boser-Wooley pair of delaying integrators, each with a gain of one half set by an integrating capacitor of exactly twice the sampling capacitor, drawn from one 0.25 pF cap_mim_m3_1 unit. Both integrators sample on the bottom plates through low-threshold transmission gates on delayed phases, and each OTA has a switched-capacitor common-mode feedback whose refresh is split between VREFP and VREFN. A production bias trim of 4 bits sets the first OTA's tail current. The first integrator's core is drawn in Magic, and every bench that holds it simulates its extraction.

## Block diagram

    VINP/VINN -> [integ1: Cs1 1 pF, Ci1 2 pF, OTA1] -> [integ2: Cs2 0.25 pF, Ci2 0.5 pF, OTA2] -> [cmp] -> D -> DOUT
                     ^ DAC: VREFP/VREFN by D                  ^ DAC by D                        |
                     +-----------------------------------------+---------------------------------+
    CLK -> [clkgen] -> P1 P1D P2 P2D, P2D.D, P2D.DB and complements, RST to both integrators, P1 to cmp
    TRIM[3:0] -> [bias] -> OTA tails (IBP1, IBP2), cascode biases, VCMI, VCMB

| block | view | file |
|---|---|---|
| sucdelta (top) | SPICE | spice/sucdelta.spice |
| integ1 core layout | Magic Tcl | layout/integ1.tcl, built into build/layout/ by `make layout` |
| integ1, integ2 | SPICE | spice/integ1.spice, spice/integ2.spice |
| ota_fc, ota_fc_q | xschem | xschem/ota_fc.sch, xschem/ota_fc_q.sch (OTA2 at a quarter of the widths) |
| cmfb_sc | xschem | xschem/cmfb_sc.sch |
| sw_tg, sw_n | xschem | xschem/sw_tg.sch, xschem/sw_n.sch |
| cmp | xschem | xschem/cmp.sch |
| bias | xschem | xschem/bias.sch |
| clkgen | xschem | xschem/clkgen.sch |

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| CLK | in | 5.12 MHz clock, high half is phase 1 |
| RST | in | high holds both integrators in reset while the clock runs |
| VINP, VINN | in | differential input, common mode 0.85 V, full scale 1.0 Vppd |
| VREFP, VREFN | in | 1.10 V and 0.60 V |
| TRIM0 to TRIM3 | in | tail current of (0.70 + 0.04 code) of nominal, TRIM3 the most significant |
| DOUT | out | bitstream, 1 reads +1; its mean is (VINP - VINN) / (VREFP - VREFN) |

## Results

Every figure below comes from one `.ci/run` in a clean clone of commit 676dc42, with an empty HOME, which ran `signoff run` on signoff/sucdelta.toml and signoff/integ1.toml. The worst value over the corners is given, with the corner where it occurs. The corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C, R and C high), ss_hot (1.7 V, 85 C, R and C high) and ff_hot (1.9 V, 85 C, R and C low).

The source column says how integ1 was simulated. "Extracted" means that the bench held the extracted integ1 core, with the other blocks (bias, clkgen, integ2, cmp) as schematics. signoff prints such rows as met on the schematic, because not every block in the bench is drawn.

| row | limit | worst | at | source |
|---|---|---|---|---|
| bitstream mean, DC input of 0.25 FS, 256 cycles (convert_tt) | 0.22 to 0.28 | 0.2500 | tt | extracted integ1 |
| bitstream mean, every corner (convert) | 0.22 to 0.28 | 0.2422 | ss_cold | extracted integ1 |
| OTA1 DC gain, lowest over +-0.85 V of output (ota1_gain) | 54 dB min | 57.3 dB | ff_hot | extracted integ1 |
| integ1 settling to 0.1%, trimmed code (integ1_settle) | 80 ns max | 64.5 ns | ss_hot | extracted integ1 |
| OTA1 differential phase margin (ota1_pm) | 60 deg min | 74.6 deg | ss_cold | schematic |
| OTA1 common-mode phase margin (ota1_cm_pm) | 45 deg min | 91.8 deg | ss_hot | schematic |
| OTA2 differential phase margin (ota2_pm) | 60 deg min | 80.7 deg | ss_cold | schematic |
| OTA2 common-mode phase margin (ota2_cm_pm) | 45 deg min | 84.2 deg | ss_cold | schematic |
| bias loop phase margin (bias_pm) | 45 deg min | 70.1 deg | ss_cold | schematic |
| bias start-up, ramps of 1 us and 100 us (bias_startup) | 10 us max | 5.54 us | ss_cold ramp=100u | schematic |
| comparator hysteresis, 30 mismatch samples (cmp_hysteresis) | 10 mV max | 0.08 mV | ss_cold | schematic, mismatch |
| comparator offset sigma, 30 mismatch samples (cmp_offset_sigma) | 10 mV max | 3.9 mV | ss_hot | schematic, mismatch |
| trimmed tail current error (trim_tail) | 8% max | 1.93% | ff_hot | extracted integ1 |
| supply power after trim (power) | 450 uW max | 296.4 uW | tt | extracted integ1 |
| supply power, stretch (power_stretch) | 300 uW max | 296.4 uW | tt | extracted integ1 |
| OTA1 DC gain on the drawn core alone (integ1: ota1_gain) | 54 dB min | 57.3 dB | ff_hot | extracted integ1 (open, see below) |
| SNDR, -6 dBFS at 1 kHz (sndr) | 78 dB min | not built | | model (pending) |
| model against transistors (model_agreement) | 5% max | not built | | model (pending) |
| control logic rows (ctrl_*) | | not built | | logic (pending) |

The drawn integ1 core is 91,682 um2, and its extraction holds 3,444 fF of wiring capacitance (signoff's integ1.area_um2 and integ1.wiring_fF). It is clean in Magic's DRC and the kit's KLayout deck, and matches its schematic in netgen (91 devices, 26 ports). The planted layout fault (a Ci1p unit wired to the other branch) is caught by LVS. The integ1 configuration ends OPEN because its gain bench also holds bias, clkgen and the next stage's switch cells, which are not drawn. That row stands in `signoff/pending`.

Rows that are not met or not built stand in `signoff/pending`, which `.ci/run` prints. OTA1's in-band noise is a .noise estimate of 8.4 uV at ss_hot and 8.1 uV at ff_hot (`make noise`), within its 10 uV budget. Lowering it from 11.2 uV cost about 3 uW at tt (293.4 uW before, 296.4 uW now), mostly in the VCMB replica, which now runs at 5 uA to drive the larger sink gates. The 300 uW stretch row is still met, by 3.6 uW.

### CPU time

Each bench prints its CPU time (`cpu_s`, from ngspice's process). These are the ranges over the corners of the same run, on one thread each with up to eight runs side by side.

| bench | runs | CPU time a run |
|---|---|---|
| bias_loop | 4 | 0.3 to 0.4 s |
| bias_start | 8 | 0.9 to 2.0 s |
| cmp | 120 | 1.2 to 1.6 s |
| convert | 4 | 148.4 to 161.8 s |
| integ1_settle | 4 | 58.1 to 61.8 s |
| ota1_gain | 4 | 36.9 to 39.2 s |
| ota1_loop | 4 | 14.6 to 17.6 s |
| ota2_loop | 4 | 14.8 to 20.0 s |
| power | 1 | 104.4 s |
| trim | 4 | 34.5 to 38.3 s |

The spec check of sucdelta took 273 s on 8 cores, and that of integ1 (DRC, LVS, extraction and four gain runs) 46 s for its spec check.

Runs outside CI, recorded in doc/design_review.rst: `make overload` (the whole modulator, 118 to 128 s a run), `make mismatch` (10 samples a corner, 22 to 74 s a trim run and 23 to 31 s a gain run under load), `make noise` and `make crossings`.

## Set-up and use

The project needs the tools of this machine kind on PATH (ngspice, xschem, Magic, netgen, KLayout, tclsh) and the SKY130 kit in `$PDK_ROOT`. It also needs `signoff`, the sign-off tool of the project, which runs the benches over the corners and judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that what failed stands in `signoff/pending`.

On a fresh machine two commands do all the set-up:

    make convert    # netlists the schematics, draws the integ1 core and runs the whole modulator at the typical corner; prints the bitstream mean
    make test       # the tests of the project's own measurements (Tcl, tcltest)

Other targets: `make trim` (the production trim procedure on the bias bench, `CORNER=ss_hot` for another corner), `make layout` (the integ1 core, GDS and .mag in build/layout), `make layout-plot` (redraws doc/plots/integ1_layout.png), `make switches`, `make noise`, `make overload`, `make mismatch` and `make crossings` (recorded runs outside CI), and `make signoff` (the whole sign-off of sucdelta). CI runs `.ci/run`, which installs what it uses, builds the netlists and the layout, runs `make test`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

## Production trim

`make trim` sweeps the code from 0 to 15 on the bias bench, one microsecond a code, and picks the code whose first-OTA tail current is closest to 40 uA. Of two codes equally close, the lower one is taken. The procedure (scripts/trim.tcl, scripts/trim_bench.tcl) rejects a missing or garbled sweep with an error and prints no code.

## Layout of the repository

- `xschem/` leaf cells, netlisted into `build/xschem/` by the Makefile
- `spice/` the levels above the leaf cells
- `layout/` the Magic Tcl scripts that draw the integ1 core and its plot
- `benches/` ngspice decks, and deck bodies that the Tcl benches run
- `scripts/` Tcl: measurements (settling, phase margin, trim), the command benches and a CPU-time helper
- `tests/` tcltest files, with their inputs in `tests/cases/` and planted faults in `tests/faults/`
- `signoff/` the configurations, the locked limits and the pending list, with the recorded runs' configurations in `signoff/crossings/` and `signoff/mismatch/`
- `doc/` the design review table and notes on design failures
