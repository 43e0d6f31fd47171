# sucdelta

sucdelta is a second-order switched-capacitor sigma-delta modulator for the audio ADC of a codec. It is a SKY130 hard macro on one 1.8 V supply, clocked at 5.12 MHz (oversampling ratio 128 for a 20 kHz band), with a full scale of 1.0 Vppd. The bench supplies the clock and the differential reference, and the one-bit stream leaves the macro as DOUT. Decimation is outside the macro.

The loop is a Boser-Wooley pair of delaying integrators, each with a gain of one half set by an integrating capacitor of exactly twice the sampling capacitor, drawn from one 0.25 pF cap_mim_m3_1 unit. The first integrator holds 1.5 pF and 3 pF a side, sized for its noise as phase 2 samples it, with one unit across its outputs to narrow the band that it samples. Both integrators sample on the bottom plates through low-threshold transmission gates on delayed phases, and each OTA has a switched-capacitor common-mode feedback whose refresh is split between VREFP and VREFN. A production bias trim of 4 bits sets the first OTA's tail current. A small block of control logic, taken through the kit's stock OpenROAD flow, synchronises the reset, registers DOUT and flags overload. The first integrator's core is drawn in Magic, and every bench that holds it simulates its extraction.

Audio performance is predicted by a real-number SystemVerilog model of the loop, run in Verilator, whose parameters come from block simulations at the same corner: OTA1's gain over its swing, the settling step of the first integrator, OTA2's loop, the comparator, OTA1's in-band noise (.noise estimate) and the capacitors of the netlist. Its first-integrator output agrees with the transistors within 2.1% rms.

## Block diagram

    VINP/VINN -> [integ1: Cs1 1.5 pF, Ci1 3 pF, OTA1] -> [integ2: Cs2 0.25 pF, Ci2 0.5 pF, OTA2] -> [cmp] -> D -> DOUT
                     ^ DAC: VREFP/VREFN by D                  ^ DAC by D                        |
                     +-----------------------------------------+---------------------------------+
    CLK -> [clkgen] -> P1 P1D P2 P2D, P2D.D, P2D.DB and complements, RST to both integrators, P1 to cmp
    TRIM[3:0] -> [bias] -> OTA tails (IBP1, IBP2), cascode biases, VCMI, VCMB
    RST_N, CLK, D -> [ctrl] -> RST to clkgen, DOUT, OVL

| block | view | file |
|---|---|---|
| sucdelta (top) | SPICE | spice/sucdelta.spice |
| integ1 core layout | Magic Tcl | layout/integ1.tcl, built into build/layout/ by `make layout` |
| integ1, integ2 | SPICE | spice/integ1.spice, spice/integ2.spice |
| ota_fc, ota_fc_q | xschem | xschem/ota_fc.sch, xschem/ota_fc_q.sch (OTA2 at the first OTA's current densities, a quarter of its first widths) |
| cmfb_sc | xschem | xschem/cmfb_sc.sch |
| sw_tg, sw_n | xschem | xschem/sw_tg.sch, xschem/sw_n.sch |
| cmp | xschem | xschem/cmp.sch |
| bias | xschem | xschem/bias.sch |
| clkgen | xschem | xschem/clkgen.sch |
| ctrl | SystemVerilog, stock flow | rtl/ctrl.sv, flow/ctrl/, routed into build/ctrl/ by `make ctrl` |
| loop model | SystemVerilog, Verilator | model/loop.sv, model/gauss.sv, model/top.sv |

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| CLK | in | 5.12 MHz clock, high half is phase 1 |
| RST_N | in | low resets at once; the integrators leave reset just after the second rising edge of CLK with RST_N high |
| VINP, VINN | in | differential input, common mode 0.85 V, full scale 1.0 Vppd |
| VREFP, VREFN | in | 1.10 V and 0.60 V |
| TRIM0 to TRIM3 | in | tail current of (0.70 + 0.04 code) of nominal, TRIM3 the most significant |
| DOUT | out | bitstream, 1 reads +1; its mean is (VINP - VINN) / (VREFP - VREFN). It changes just after each falling edge of CLK and holds the decision of the rising edge before it |
| OVL | out | high from the 32nd equal bit of DOUT until the next bit that differs |

## Results

Every figure below comes from one `.ci/run` in a clean clone of commit 07b810a, with an empty HOME, which ran `signoff run` on signoff/sucdelta.toml and signoff/integ1.toml. The worst value over the corners is given, with the corner where it occurs. The corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C, R and C high), ss_hot (1.7 V, 85 C, R and C high) and ff_hot (1.9 V, 85 C, R and C low).

The source column says what was simulated. "Extracted" means that the bench held the extracted integ1 core, with the other blocks (bias, clkgen, integ2, cmp) as schematics and the control logic as its routed kit cells. signoff prints such rows as met on the schematic, because not every block in the bench is drawn. "Model" means the real-number model with parameters from that bench's own block simulations at the corner. Of these, OTA1's gain walk, the settling step and the capacitors come from the extracted core, and OTA2's loop, the comparator and OTA1's .noise estimate from the schematics.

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
| SNDR, -6 dBFS at 1 kHz, 20 kHz band (sndr) | 78 dB min | 80.2 dB | ff_hot | model, noise from .noise estimates |
| SNDR, stretch (sndr_stretch) | 82 dB min | 80.2 dB, missed | ff_hot | model |
| first-integrator rms, model against transistors (model_agreement) | 5% max | 2.06% | ss_hot | model and extracted integ1 |
| supply power after trim (power) | 450 uW max | 299.6 uW | tt | extracted integ1 |
| supply power, stretch (power_stretch) | 300 uW max | 299.6 uW | tt | extracted integ1 |
| failed checks of the control-logic bench (ctrl_bench) | 0 | 0 of 6,240 | | RTL around the model |
| outputs unknown after reset (ctrl_reset) | 0 | 0 | | RTL, Icarus |
| setup slack, slow and fast corners, 5% derate (ctrl_setup) | 0 ns min | 75.4 ns | | routed gates |
| hold slack, slow and fast corners, 5% derate (ctrl_hold) | 0 ns min | 0.18 ns | | routed gates |
| router and DRC violations (ctrl_route) | 0 | 0 | | routed gates |
| OTA1 DC gain on the drawn core alone (integ1: ota1_gain) | 54 dB min | 57.3 dB | ff_hot | extracted integ1 (open, see below) |

The sucdelta configuration passes every row of its specification and ends `SIGNOFF PASS`. The SNDR is 80.2 to 80.8 dB over the corners, lowest at ff_hot where the capacitors are low, and the model's first-integrator rms lies within 0.7 to 2.1% of the transistors'. The 82 dB stretch row is not met: OTA1's flicker noise (7.2 uV of its 8.4 uV in band) and kT/C leave about 2 dB too little, and chopping OTA1 is the mode meant to reach it. The control logic adds about 3 uW at tt, so the 300 uW stretch row is met by 0.4 uW.

The drawn integ1 core is 91,682 um2, and its extraction holds 3,444 fF of wiring capacitance (signoff's integ1.area_um2 and integ1.wiring_fF). It is clean in Magic's DRC and the kit's KLayout deck, and matches its schematic in netgen (91 devices, 26 ports). The integ1 configuration ends OPEN because its gain bench also holds bias, clkgen and the next stage's switch cells, which are not drawn. That row stands in `signoff/pending`, which `.ci/run` prints.

Three planted faults are run by the sucdelta configuration and one by integ1's. Each is a patch that signoff applies to a copy of the project:

| fault | slip | caught by |
|---|---|---|
| startup_gate_grounded | the bias start-up device's gate on VSS | bias_startup |
| ota1_tail_finger_width | OTA1's tail devices drawn at one finger's width, 10 um in place of 40 um | sndr (69 dB at ss_hot) |
| ctrl_ovl_at_31 | OVL raised at 31 equal bits | ctrl_bench |
| ci_unit_wrong_branch (integ1) | a Ci1p unit wired to the other branch | LVS |

### Control logic in the long runs

The control logic acts during every run of the whole modulator (convert, power, the model's agreement run and the overload runs). We timed a 20-cycle run of the top from the supply ramp first, one thread each:

| corner | no logic | RTL through d_cosim | routed gates as transistors |
|---|---|---|---|
| ss_cold | 12.1 s | 22.9 s | 24.5 s |
| ff_hot | 11.9 s | 23.3 s | 32.4 s |

The bridges of d_cosim cost nearly as much as the gates, so the long runs hold the 39 routed kit cells as transistors, and no RTL stands in the loop. convert took 324 to 348 s of CPU in this run (359 to 412 s in an earlier run of the same decks on a busier machine), close to the 6 minutes allowed for it, and CI stayed within its 30 minutes in that run. The kit's model of dlygate4sd3_1 stops ngspice at ss_cold, so the flow does not use that cell (`doc/notes/dlygate-ss-cold.md`).

### CPU time

Each bench prints its CPU time (`cpu_s`: ngspice's own for the analog benches, where sndr and model count only their ngspice runs and not Verilator or the spectrum; the children's for the logic benches). These are the ranges over the corners of the same run, on one thread each with up to eight runs side by side.

| bench | runs | CPU time a run |
|---|---|---|
| bias_loop | 4 | 0.4 to 0.5 s |
| bias_start | 8 | 1.1 to 3.1 s |
| cmp | 120 | 1.3 to 2.1 s |
| convert | 4 | 324 to 348 s |
| ctrl_bench | 1 | 5.6 s |
| ctrl_flow | 1 | 42 s |
| ctrl_reset | 1 | under 0.1 s |
| integ1_settle | 4 | 55.9 to 58.1 s |
| model | 4 | 392 to 437 s |
| ota1_gain | 4 | 36.2 to 37.5 s |
| ota1_loop | 4 | 15.6 to 18.4 s |
| ota2_loop | 4 | 18.0 to 23.7 s |
| power | 1 | 184 s |
| sndr | 4 | 107 to 114 s |
| trim | 4 | 34.4 to 36.8 s |

The spec check of sucdelta took 774 s on 8 cores, its three planted faults 249 s, and the whole `.ci/run` 18 min 45 s.

A later clean-clone `.ci/run` of 00c320f, on a slower machine, printed the same figures for every row and fault, but each bench took 2 to 3 times the CPU (convert 984 to 1065 s, model 1100 to 1177 s, sndr 242 to 265 s, ctrl_flow 96 s). Its spec check took 1964 s, its faults 567 s and the whole run 46 min, so on that machine CI runs over the 30 minutes that it aims at.

Runs outside CI, recorded in doc/design_review.rst: `make overload` (the whole modulator at +0.9 FS and at -2 dBFS, 330 to 430 s a run, and the model's overload case), `make sweep` (the model's SNDR against level, about 2 minutes a corner), `make mismatch`, `make noise` and `make crossings`.

## Set-up and use

The project needs the tools of this machine kind on PATH (ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog, Verilator, Yosys, OpenROAD, tclsh), the SKY130 kit in `$PDK_ROOT` (default /opt/pdk) and the stock OpenROAD flow in `$FLOW_HOME` (default /opt/orfs/flow). It also needs `signoff`, the sign-off tool of the project, which runs the benches over the corners and judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that what failed stands in `signoff/pending`.

On a fresh machine two commands do all the set-up:

    make convert    # netlists the schematics, draws the integ1 core, routes the control logic, trims, and runs the whole modulator and the model at the typical corner; prints the bitstream mean and the model's agreement
    make test       # the tests of the project's own measurements (Tcl, tcltest)

Other targets: `make trim` (the production trim procedure on the bias bench, `CORNER=ss_hot` for another corner), `make layout` (the integ1 core, GDS and .mag in build/layout), `make layout-plot` (redraws doc/plots/integ1_layout.png), `make ctrl` (the control logic through the stock flow, and its routed gates as build/ctrl/ctrl.spice), `make summing` (the extracted wiring on each summing node of integ1 against 2.7% of Cs1 + Ci1), `make switches`, `make noise` (both integrators' sampled noise by device group at every corner), `make overload`, `make sweep`, `make mismatch` and `make crossings` (recorded runs outside CI), `make signoff` (the whole sign-off of sucdelta) and `make plots` (the datasheet's plots from the logs of `make signoff` and `make sweep`, or of another run given as `RUN=`). CI runs `.ci/run`, which installs what it uses, builds the netlists, the layout and the routed control logic, runs `make test`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

## Production trim

`make trim` sweeps the code from 0 to 15 on the bias bench, one microsecond a code, and picks the code whose first-OTA tail current is closest to 60 uA. Of two codes equally close, the lower one is taken. The procedure (scripts/trim.tcl, scripts/trim_bench.tcl) rejects a missing or garbled sweep with an error and prints no code.

## Layout of the repository

- `xschem/` leaf cells, netlisted into `build/xschem/` by the Makefile
- `spice/` the levels above the leaf cells
- `rtl/` and `flow/` the control logic and its configuration of the stock flow
- `model/` the real-number model of the loop, its noise sources and the top that runs it on an input file
- `layout/` the Magic Tcl scripts that draw the integ1 core and its plot
- `benches/` ngspice decks, and deck bodies that the Tcl benches run
- `scripts/` Tcl: measurements (settling, phase margin, trim, spectrum and SNDR), the command benches, the routed netlist's converter and the plots
- `tests/` tcltest files, with their inputs in `tests/cases/` and planted faults in `tests/faults/`
- `signoff/` the configurations, the locked limits and the pending list, with the recorded runs' configurations in `signoff/crossings/` and `signoff/mismatch/`
- `doc/` the design review table and notes on design failures
