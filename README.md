# sucdelta

sucdelta is a second-order switched-capacitor sigma-delta modulator for the audio ADC of a codec. It is a SKY130 hard macro on one 1.8 V supply, clocked at 5.12 MHz (oversampling ratio 128 for a 20 kHz band), with a full scale of 1.0 Vppd. The bench supplies the clock and the differential reference, and the one-bit stream leaves the macro as DOUT. Decimation is outside the macro.

The loop is a Boser-Wooley pair of delaying integrators, each with a gain of one half set by an integrating capacitor of exactly twice the sampling capacitor, drawn from one 0.25 pF cap_mim_m3_1 unit. The first integrator holds 1.5 pF and 3 pF a side, sized for its noise as phase 2 samples it, with one unit across its outputs to narrow the band that it samples. Both integrators sample on the bottom plates through low-threshold transmission gates on delayed phases, and each OTA has a switched-capacitor common-mode feedback whose refresh is split between VREFP and VREFN. A production bias trim of 4 bits sets the first OTA's tail current. A small block of control logic, taken through the kit's stock OpenROAD flow, synchronises the reset, registers DOUT and flags overload. The first and second integrators, the comparator and the bias generator are drawn in Magic, and every bench that holds one of them simulates its extraction. The clock generator and the top's wiring are not drawn yet.

Audio performance is predicted by a real-number SystemVerilog model of the loop, run in Verilator, whose parameters come from block simulations at the same corner and trim code: OTA1's gain over its swing, the settling step of the first integrator, OTA2's loop, the comparator, each integrator's noise as it is sampled (.noise estimates) and the capacitors of the netlist. With its noise off, its first-integrator output agrees with the transistors within 2.7% rms.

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
| layouts of integ1, integ2, cmp and bias | Magic Tcl | layout/integ1.tcl, layout/integ2.tcl, layout/cmp.tcl, layout/bias.tcl on the shared helpers of layout/lib.tcl, built into build/layout/ by `make layout` |
| merged extractions of integ1, integ2 and bias | Tcl | scripts/merge_fingers.tcl on `signoff extract`'s netlists, built into build/extracted/ by `make extracted` |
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
| VDDT | supply | OTA1's tail supply, joined to VDD in use; the tester reads the tail current here during trim |
| CLK | in | 5.12 MHz clock, high half is phase 1 |
| RST_N | in | low resets at once; the integrators leave reset just after the second rising edge of CLK with RST_N high |
| VINP, VINN | in | differential input, common mode 0.85 V, full scale 1.0 Vppd |
| VREFP, VREFN | in | 1.10 V and 0.60 V |
| TRIM0 to TRIM3 | in | tail current of (0.70 + 0.04 code) of nominal, TRIM3 the most significant |
| DOUT | out | bitstream, 1 reads +1; its mean is (VINP - VINN) / (VREFP - VREFN). It changes just after each falling edge of CLK and holds the decision of the rising edge before it |
| OVL | out | high from the 32nd equal bit of DOUT until the next bit that differs |

## Results

Every figure below comes from one `.ci/run` in a clean clone of commit 7bb5aff, with an empty HOME, which ran `signoff run` on signoff/sucdelta.toml and on the four leaf configurations (signoff/integ1.toml, signoff/integ2.toml, signoff/cmp.toml and signoff/bias.toml). All five ended `SIGNOFF PASS`, and the run took 23 min 25 s. The worst value over the corners is given, with the corner where it occurs. The corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C, R and C high), ss_hot (1.7 V, 85 C, R and C high) and ff_hot (1.9 V, 85 C, R and C low). Every bench that holds OTA1 runs its own trim search first and works at the code it picks (8 at tt, 11 at ss_cold, 12 at ss_hot, 5 at ff_hot).

The source column names the drawn blocks that the row's bench held as their extractions. integ1, integ2 and bias are simulated in sucdelta from Magic's extraction with parallel fingers merged into m= copies (`make extracted`), and cmp from Magic's extraction finger by finger, because its rows sample mismatch and m= copies share one mismatch draw. clkgen is always a schematic, the OTA loop benches build their networks from the leaf cells' schematics, and the control logic is its routed kit cells as transistors, without their wiring. signoff prints every sucdelta row as met on the schematic, because clkgen is not drawn. "Model" means the real-number model with parameters from that bench's own block simulations at the corner: OTA1's gain walk and the settling step on the extracted integ1, OTA2's loop on its leaf cells, the comparator extracted, the capacitors from the extracted netlists, and the noise from .noise estimates of leaf-cell networks.

| row | limit | worst | at | blocks extracted |
|---|---|---|---|---|
| bitstream mean, DC input of 0.25 FS, 256 cycles (convert_tt) | 0.22 to 0.28 | 0.2500 | tt | integ1, integ2, bias, cmp |
| bitstream mean, every corner (convert) | 0.22 to 0.28 | 0.2422 | ss_cold | integ1, integ2, bias, cmp |
| OTA1 DC gain, lowest over +-0.85 V of output (ota1_gain) | 54 dB min | 58.6 dB | ff_hot | integ1, bias |
| integ1 settling to 0.1%, trimmed code (integ1_settle) | 80 ns max | 74.4 ns | ss_hot | integ1, bias |
| OTA1 differential phase margin (ota1_pm) | 60 deg min | 73.8 deg | ff_hot | bias (OTA1 as leaf cells) |
| OTA1 common-mode phase margin (ota1_cm_pm) | 45 deg min | 89.4 deg | ss_hot | bias (OTA1 as leaf cells) |
| OTA2 differential phase margin (ota2_pm) | 60 deg min | 80.5 deg | ff_hot | bias (OTA2 as leaf cells) |
| OTA2 common-mode phase margin (ota2_cm_pm) | 45 deg min | 84.4 deg | ss_cold | bias (OTA2 as leaf cells) |
| bias loop phase margin (bias_pm) | 45 deg min | 54.9 deg | ss_cold | bias |
| bias start-up, the bias generator's OTA1 bias current with the OTAs as leaf cells, code 8, ramps of 1 us and 100 us (bias_startup) | 10 us max | 5.46 us | ss_cold ramp=100u | bias |
| comparator hysteresis, 30 mismatch samples (cmp_hysteresis) | 10 mV max | 0.08 mV | ss_cold | cmp, mismatch |
| comparator offset sigma, 30 mismatch samples (cmp_offset_sigma) | 10 mV max | 4.33 mV | ss_hot | cmp, mismatch |
| trimmed tail current error, code chosen at each corner (trim_tail) | 8% max | 0.43% | ss_hot | integ1, integ2, bias, cmp |
| SNDR, -6 dBFS at 1 kHz, 20 kHz band (sndr) | 78 dB min | 79.64 dB | ff_hot | model; integ1, integ2, bias, cmp in its block benches; noise from .noise estimates |
| SNDR, stretch (sndr_stretch) | 82 dB min | 79.64 dB, missed | ff_hot | model |
| first-integrator rms, model with its noise off against transistors (model_agreement) | 5% max | 2.62% | ss_hot | model and integ1, integ2, bias, cmp |
| supply power after trim (power) | 450 uW max | 368.2 uW | tt | integ1, integ2, bias, cmp |
| supply power, stretch (power_stretch) | 300 uW max | 368.2 uW, missed | tt | integ1, integ2, bias, cmp |
| failed checks of the control-logic bench (ctrl_bench) | 0 | 0 of 6,240 | | RTL around the model |
| outputs unknown after reset (ctrl_reset) | 0 | 0 | | RTL, Icarus |
| setup slack, slow and fast corners, 5% derate (ctrl_setup) | 0 ns min | 75.4 ns | | routed gates |
| hold slack, slow and fast corners, 5% derate (ctrl_hold) | 0 ns min | 0.18 ns | | routed gates |
| router and DRC violations (ctrl_route) | 0 | 0 | | routed gates |

Each drawn block also has a configuration of its own, which runs DRC in Magic's full rules and the kit's KLayout deck, LVS in netgen, and one row on a deck that holds the block alone, on Magic's extraction at every corner. All four pass every check:

| block | row | limit | worst | at | area (area_um2) | wiring (wiring_fF) |
|---|---|---|---|---|---|---|
| integ1 | OTA1 DC gain on the drawn core alone (ota1_gain) | 54 dB min | 59.3 dB | ff_hot | 59,290 um2 | 3,444 fF |
| integ2 | OTA2 phase margin, closed-loop step fitted as two poles (ota2_pm) | 60 deg min | 81.4 deg | ss_cold | 28,483 um2 | 1,161 fF |
| cmp | hysteresis, 30 mismatch samples (cmp_hysteresis) | 10 mV max | 0 mV | tt, sample 6 (from -0.56 to 0 mV) | 1,539 um2 | 116 fF |
| bias | start-up, OTA1's bias current with the OTAs and reset switches as kit devices, code 8, ramps of 1 us and 100 us (bias_startup) | 10 us max | 5.56 us | ff_hot ramp=100u | 53,309 um2 | 2,180 fF |

Area and wiring are signoff's figures CELL.area_um2 and CELL.wiring_fF from each configuration's report. The block benches set their bias, phases and loads from bench sources and kit devices: integ1 and integ2 from the bias and clock values typed into benches/integ1_bias.txt at each corner's trimmed code (`tests/integ1_bias.test` reruns the bias cell and fails when a typed value is more than 2% off), cmp from its own bench's sources, and bias into kit devices of the gate sizes that hang on each of its lines in the OTAs (`tests/bias_loads.test`).

`signoff/pending` holds four rows, printed by CI: the macro's locked row (the whole macro drawn, with its LEF, on its flat extraction), which is not built yet; clkgen, not drawn yet; the row helper's gate bar at L = 0.15 um, a find that no drawn device meets; and convert's CPU, over its aim of 12 minutes a corner (below).

### Noise

The model injects each integrator's noise as it is held a sample, referred to the input: 2kT/Cs of phase 1, the variance across Cs that phase 2 leaves when its switch opens (a .noise of the differential voltage across the sampling capacitors from 20 Hz to 10 GHz, in the phase 2 network, without the OTA's flicker), and the OTA's in-band flicker raised to a sample. `sndr` prints each part in band:

| corner | phase 1 (kT/C) | phase 2 | of it OTA1 | OTA1 flicker | second integrator | total | SNDR |
|---|---|---|---|---|---|---|---|
| tt | 6.6 uV | 10.7 uV | 10.0 uV | 5.5 uV | 1.0 uV | 13.8 uV | 80.15 dB |
| ss_cold | 5.7 uV | 9.1 uV | 8.4 uV | 5.4 uV | 0.9 uV | 12.1 uV | 81.32 dB |
| ss_hot | 6.8 uV | 10.9 uV | 10.0 uV | 5.5 uV | 1.1 uV | 14.0 uV | 80.65 dB |
| ff_hot | 7.7 uV | 12.7 uV | 11.7 uV | 5.7 uV | 1.2 uV | 15.9 uV | 79.64 dB |

The first release counted OTA1's white floor only in band and gave 80.2 dB at ff_hot; counted as sampled, the same circuit would have left the 78 dB row with no margin. Cs1 and Ci1 were raised to 1.5 and 3 pF with OTA1 widened by 1.5, its folding current cut to 0.55 of the tail and one unit put across its outputs. The aim was 79.5 dB at every corner, and ff_hot stayed 0.04 dB short of it after three recorded attempts (doc/notes/ota.md); with all four blocks extracted the lowest is 79.64 dB, at ff_hot. Against the clean-clone run of 62a37a2, in which the OTA1 block benches still loaded IBP2 with a 5/2 diode in place of OTA2's 10/2, the noise is the same to 0.1 uV and the SNDR moved by up to 0.5 dB (80.61 to 80.15 dB at tt, 79.39 to 79.64 dB at ff_hot), through the parameters that the model takes from those benches. The 82 dB stretch row is missed by 2.4 dB. OTA1's thermal noise is the largest part, and chopping, which removes only the flicker (5.4 to 5.7 uV), would gain about 1 dB. The sampled noise by device group at every corner is recorded in doc/design_review.rst (`make noise`).

The change costs power: 368.2 uW at tt against 299.6 uW for the first circuit, so the 300 uW stretch row is given up. integ1's summing nodes carry 88.6 and 89.5 fF of extracted wiring, 2.0% of Cs1 + Ci1 (`make summing`).

Five planted faults are run: two by sucdelta, two by integ1 and one by bias. Each is a patch that signoff applies to a copy of the project, whose first lines say that it is a deliberate test bug:

| fault | slip | caught by |
|---|---|---|
| startup_gate_grounded (sucdelta) | the bias start-up device's gate on VSS, in the schematic that the bias layout is built from | bias_startup (no start at ss_cold with the 1 us ramp) |
| ctrl_ovl_at_31 (sucdelta) | OVL raised at 31 equal bits | ctrl_bench (12 failed checks) |
| ci_unit_wrong_branch (integ1) | a Ci1p unit wired to the other branch in layout/integ1.tcl | LVS |
| ota1_tail_finger_width (integ1) | OTA1's tail devices drawn at one finger's width, 15 um in place of 60 um, in the shared unit helper of layout/lib.tcl | LVS (W=60 against the netlist's 240 in all) |
| trim_unit_wrong_bit (bias) | a unit of the trim DAC wired to the next bit in layout/bias.tcl | LVS |

ota1_tail_finger_width was caught by sndr while sucdelta simulated Magic's extraction as it came. sucdelta now simulates the merged extraction, which signoff holds against the schematic, so a drawn size that the netlist does not hold is LVS's to catch, in integ1's configuration.

### Convert and the model's agreement

`convert` runs the trim search, starts the whole modulator on transistors from a supply ramp, runs the model's block benches beside it, and then the model with its noise off from the same released state. It prints the bitstream mean (0.2422 to 0.2500), the model's mean (0.2422 to 0.2500), the first integrator's rms error (0.095 to 2.62%) and the rms of the cycle-by-cycle difference (197 to 225 mV). The difference is large although the rms agrees, because a decision right at the comparator's threshold goes the other way after a few dozen cycles, and each such cycle is a 0.5 V step. OTA1's tail current at release is within 0.12% of its final value at every corner, read on the VDDT pin.

The control logic acts during every run of the whole modulator (convert, power and the overload runs), as its 39 routed kit cells held as transistors. The transistor runs of convert and power use device bypass, which skips a device whose terminals moved less than the tolerances since its last evaluation, and take steps of up to 20 ns between the clock's edges where truncation error allows. The kit's model of dlygate4sd3_1 stops ngspice at ss_cold, so the flow does not use that cell (`doc/notes/dlygate-ss-cold.md`).

### CPU time

Each bench prints its CPU time (`cpu_s`: ngspice's own for the analog benches, where convert and sndr count only their ngspice runs and not Verilator or the spectrum; the children's for the logic benches). These are the ranges over the corners of the same run, with up to eight of sucdelta's benches side by side, the leaf configurations and `make test` beside them for the first minutes, and convert and sndr each running their block simulations side by side as well.

| bench | runs | CPU time a run |
|---|---|---|
| bias_loop | 4 | 0.6 to 0.7 s |
| bias_start | 8 | 1.4 to 2.8 s |
| cmp | 120 | 3.5 to 6.2 s |
| convert | 4 | 1,042 to 1,081 s |
| ctrl_bench | 1 | 14.8 s |
| ctrl_flow | 1 | 130 s |
| ctrl_reset | 1 | under 0.1 s |
| integ1_settle | 4 | 46 to 53 s |
| ota1_gain | 4 | 86 to 91 s |
| ota1_loop | 4 | 41 to 46 s |
| ota2_loop | 4 | 29 to 32 s |
| power | 1 | 302 s |
| sndr | 4 | 125 to 133 s |
| trim | 4 | 48 to 64 s |
| integ1: ota1_gain | 4 | 101 to 112 s |
| integ2: ota2_loop | 4 | 33 to 38 s |
| cmp: cmp | 120 | 3.9 to 6.2 s |
| bias: bias_start | 8 | 3.7 to 10.1 s |

The spec check of sucdelta took 1289 s on 8 cores and its two planted faults 16 s. The leaf configurations took 101 s (bias), 257 s (integ2), 496 s (integ1) and 614 s (cmp) for their rows, with two cores each, beside sucdelta. The whole `.ci/run` took 23 min 25 s, within the 30 minutes that it aims at. An earlier clean-clone run of 62a37a2, with OTA2's bias diode in the OTA1 block benches still at 5/2, took 25 min 10 s and convert 1,097 to 1,173 s. A later clean-clone run of c1e9475, whose changes since 7bb5aff are to the docs and to the finger merge's scoping by subcircuit (the merged netlists came out unchanged), printed the same figure for every row and caught the same faults; it took 19 min 27 s, with convert at 851 to 909 s, still over its aim.

convert took 1,042 to 1,081 s of CPU a corner, over the 12 minutes that it aims at, and it stands in `signoff/pending` with that figure. Its transistor run is 880 to 916 s of that. Before the three new blocks were merged, with Magic's extraction as it came, convert at ff_hot did not finish within signoff's 30 minutes in CI. Merging the parallel fingers (705 instances in the four blocks become 239) cut a 24 us run of the deck from 387 s to 233 s of CPU, steps of up to 20 ns cut its time points by 14%, and the control logic's 526 transistors are now about 80% of what remains: the same deck took 330 s with the routed gates and 67 s with four inverters in their place, for timing only (doc/notes/extracted-convert-cpu.md). The RTL through d_cosim was timed before and cost nearly as much as the gates, because the bridges' events break the time step as the gates' edges do (doc/notes/control-logic-cost.md).

Runs outside CI, recorded in doc/design_review.rst: `make trim-drift` (below), `make noise` (both integrators' sampled noise at every corner), `make sweep` (the model's SNDR against level on the extracted core, about 4 minutes a corner: peak 83.5 dB at -1 dBFS at ss_hot, dynamic range 86.2 dB at ff_hot), and, of the first circuit and not repeated, `make overload`, `make mismatch` and `make crossings`.

## Set-up and use

The project needs the tools of this machine kind on PATH (ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog, Verilator, Yosys, OpenROAD, tclsh), the SKY130 kit in `$PDK_ROOT` (default /opt/pdk) and the stock OpenROAD flow in `$FLOW_HOME` (default /opt/orfs/flow). It also needs `signoff`, the sign-off tool of the project, which runs the benches over the corners and judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that what failed stands in `signoff/pending`.

On a fresh machine two commands do all the set-up:

    make convert    # netlists the schematics, draws the blocks, extracts and merges them, routes the control logic, trims, and runs the whole modulator and the model at the typical corner; prints the bitstream mean and the model's agreement
    make test       # the tests of the project's own measurements (Tcl, tcltest)

Other targets: `make trim` (the production trim procedure on the top's VDDT pin, `CORNER=ss_hot` for another corner), `make trim-drift` (trimmed once at tt, the tail error at every corner), `make layout` (integ1, integ2, cmp and bias, GDS and .mag in build/layout), `make extracted` (Magic's netlists of integ1, integ2 and bias from `signoff extract`, with parallel fingers merged, in build/extracted), `make layout-plot` (redraws doc/plots/CELL_layout.png for each drawn block), `make ctrl` (the control logic through the stock flow, and its routed gates as build/ctrl/ctrl.spice), `make summing` (the extracted wiring on each summing node of integ1 against 2.7% of Cs1 + Ci1), `make switches`, `make noise` (both integrators' sampled noise by device group at every corner), `make overload`, `make sweep`, `make mismatch` and `make crossings` (recorded runs outside CI), `make signoff` (the whole sign-off of sucdelta) and `make plots` (the datasheet's plots from the logs of `make signoff` and `make sweep`, or of another run given as `RUN=`). CI runs `.ci/run`, which installs what it uses, builds the netlists, the layouts, the merged extractions and the routed control logic, runs `make test`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

## Production trim

`make trim` sweeps the code from 0 to 15 on the whole top, one microsecond a code, with CLK and RST_N held low, reads the first OTA's tail current on the VDDT pin, and picks the code whose current is closest to 60 uA. Of two codes equally close, the lower one is taken. The procedure (scripts/trim.tcl, scripts/trim_bench.tcl, benches/trim_top.sp) rejects a missing or garbled sweep with an error and prints no code. Every block bench that holds OTA1 runs its own trim search on the bias bench (benches/trim_sweep.sp), held the same way, which picks the same code at every corner.

A part is trimmed once, at room temperature. `make trim-drift` trims at tt and prints the tail error at every corner with that code (scripts/trim_drift.tcl). Run on the top with the merged extractions at 62a37a2, whose top is the same as 7bb5aff's, it picks code 8 at tt (60.12 uA, 0.20%), and with code 8 the tail is 53.83 uA at ss_cold (10.3% low), 52.24 uA at ss_hot (12.9% low) and 68.35 uA at ff_hot (13.9% high). Most of that is the process, supply and resistor corner, which a part trimmed on its own die does not see: ss_cold and ss_hot, one process at -20 and 85 C, differ by 3.0%. Each corner's own code brings the tail within 0.43%. The locked trim_tail row keeps the code chosen at each corner.

## Layout of the repository

- `xschem/` leaf cells, netlisted into `build/xschem/` by the Makefile
- `spice/` the levels above the leaf cells
- `rtl/` and `flow/` the control logic and its configuration of the stock flow
- `model/` the real-number model of the loop, its noise sources and the top that runs it on an input file
- `layout/` the Magic Tcl scripts that draw each block, their shared helpers and the layout plot
- `benches/` ngspice decks, and deck bodies that the Tcl benches run
- `scripts/` Tcl: measurements (settling, phase margin, trim, spectrum and SNDR), the command benches, the routed netlist's converter, the merge of extracted fingers and the plots
- `tests/` tcltest files, with their inputs in `tests/cases/` and planted faults in `tests/faults/`
- `signoff/` the configurations, the locked limits and the pending list, with the recorded runs' configurations in `signoff/crossings/` and `signoff/mismatch/`
- `doc/` the design review table and notes on design failures
