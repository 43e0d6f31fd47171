Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. A second
set of cases came from a later reading of the plan, and more were found while the first circuit was built.
Each row gives the failing case, its severity, the fix (or the reason for none) and the run or test that shows it.

Severity is *serious* where a row of the specification or the main function would fail, and *minor* where a
budget or margin was wrong but the function held.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Shown by
   * - O1: slewing budget left out the kick through Ci, so the output travels about 0.5 V, not 0.25 V
     - minor
     - budget counts 0.5 V of travel, with at least 20 V/us a side and tau of 6 ns or less at ss_hot
     - ``integ1_settle`` at ss_hot
   * - O2: the untrimmed window was taken as symmetric, but the DAC multiplies, so code 15 restores only
       about 23% of shortfall
     - minor
     - window of 0.78 to 1.40 of target
     - ``trim`` prints the chosen code and its error at every corner
   * - O3: reset across Ci pumped charge into VCMI every cycle
     - minor
     - reset ties the summing nodes to VCMI, and VCMI is decoupled in bias
     - ``convert`` checks the tail current at release (``bias_ok``)
   * - O4: 300 cycles left too little time before the counted 256 for a 10 us start-up
     - minor
     - 340 cycles, counted from release after start-up
     - ``convert``
   * - O5: the CMFB ports could not build the stated refresh, and VREFN as reference would crush the NMOS cascodes
     - minor
     - refresh split between VREFP and VREFN, VCMB from a replica in bias
     - ``ota1_gain`` prints the output common mode
   * - R1: transmission-gate dead band near 0.85 V at ss_cold 1.7 V with standard devices
     - serious
     - lvt transmission gates. The first cut (n 4 um, p 8 um) had 1.49 kohm at 0.85 V and ss_cold, so the
       gates were widened to 16 um and 32 um
     - ``make switches``, recorded below
   * - R2: a standard PMOS input pair leaves the tail 0.05 to 0.11 V at ss_cold 1.7 V
     - serious
     - pfet_01v8_lvt input pairs and VCMI from a replica in bias, between 0.3 and 0.5 V
     - bias replica checks; ``ota1_gain`` and ``integ1_settle`` at ss_cold
   * - R3: reset across Ci cuts the input pair off at release
     - serious
     - reset holds the summing nodes at VCMI and shorts the outputs, the CMFB keeps refreshing
     - ``convert`` (``bias_ok`` and the bitstream mean)
   * - R4: clock and supply starting together leave the bias and CMFB settling inside the counted window
     - serious
     - RST held for the supply ramp, 10 us and 16 cycles, then 256 counted cycles of a 340-cycle run,
       failing if the tail is not within 5% of final at release
     - ``convert``
   * - R5: no stable range or overload recovery was named
     - serious
     - stable range of -2 dBFS, clipping integrators, recovery within 100 cycles, OVL after 32 equal bits
     - ``make overload`` on transistors and in the model at tt and ss_cold, recorded below: recovery in 2 to 3
       cycles on transistors and 2 in the model. OVL is judged by ``ctrl_bench``
   * - R6: the SC CMFB has no DC operating point, so .op, .ac and .noise on an integrator measure nothing real
     - serious
     - gain and settling in transient; loop and noise benches with a bench-only DC path, checked against
       the transient gain within 1 dB
     - ``ota1_loop``, ``ota2_loop``, ``ota1_noise``; phase-margin measurement tests in ``tests/margin.test``
   * - R7: settling measured against the end of a 93 ns phase passes a slow tail or a dead OTA
     - serious
     - final value at the end of a phase stretched to 3 us, last exit from the band, step within 1% of its
       expected size
     - ``tests/settle.test`` (single pole 69.08 ns, doublet, stuck output and half step)
   * - B1: NMOS folding sinks of 1 um length put about 36 uV of flicker noise in band
     - serious
     - long folding sinks at low gm, long PMOS sources, a noise budget by device group. The third OTA cut
       (sources 146/6, VCMB sink halves 128/12, input pair 160/0.5) gives 8.4 uV at ss_hot
     - ``make noise``, recorded below
   * - B2: thin noise margin at ff_hot from low capacitors
     - minor
     - Cs1 stays at 1 pF. The OTA's share was lowered instead, to 8.1 uV at ff_hot against its 10 uV budget
     - ``make noise`` at ff_hot, recorded below. The ``sndr`` row gives 80.2 dB at ff_hot, its worst corner, against
       80.4 to 80.8 dB at the others (model, with OTA noise from .noise)
   * - B3: CI time near 26 minutes with no slack
     - serious
     - short benches, faults on short benches, and each bench prints its CPU time
     - the CPU-time table in the README

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Shown by
   * - Gain measured only near mid-swing: an OTA with 54 dB at the centre and 42 dB at +-0.85 V passes the
       gain row while its third harmonic takes SNDR to about 75.6 dB
     - serious
     - ``ota1_gain`` walks the output over the whole swing in 0.1 V steps with phase 2 stretched, and reports
       the lowest incremental gain inside +-0.85 V as the figure. The curve is printed for the model. The first
       OTA gave 47 dB at tt by this measure, so its devices were widened for the swing (``doc/notes/ota.md``)
     - ``ota1_gain``; the model reads the printed curve as OTA1's input against its output (``sndr``, ``convert``)

Review of the plan for the layout, the model and the logic
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Shown by
   * - D1: once integ1 has its layout key, ``convert`` reads OTA1's tail through @m probes that extraction
       renumbers, so the run is voided at every corner
     - serious
     - ``convert`` reads a bench replica of one tail finger, gated by IBP1 and fed through a replica input
       device gated by VCMI, and no device inside integ1. The summing nodes that ``ota1_gain`` probes are
       labelled in the layout's top cell
     - ``convert_tt`` and ``convert`` on the extracted core
   * - D2: a DOUT register on the falling edge of CLK meets ``convert``'s reading instant at T/2
     - serious
     - each bit read by a measure at 0.9 of its cycle, counted from the bit that the synchronised release's
       rising edge decides, and the release itself checked (``release_ok``). The model's agreement run reads the
       first integrator 1 ns before each rising edge
     - ``convert`` and ``convert_tt`` with the routed control logic in the top, at every corner, which also runs the model
   * - D3: standard-cell logic in every long run can put CI over its time
     - serious
     - a 20-cycle top-level run was timed at ss_cold and ff_hot: 12 s with no logic, 23 s with the RTL through
       d_cosim, 24 to 32 s with the routed gates. The bridges cost nearly what the gates cost, so the long runs
       hold the gates as transistors (``doc/notes/control-logic-cost.md``)
     - the CPU-time table of the README
   * - D4: OVL after 32 equal bits seldom fires at +0.9 FS
     - serious
     - OVL is not judged at +0.9 FS. The logic bench drives runs of 31, 32, 33 and 64 equal bits and the
       model's +1.0 FS case
     - ``ctrl_bench`` (6,240 checks, none failed) and the planted fault ``ctrl_ovl_at_31``. ``make overload``
       showed runs of 27 at tt and 33 at ss_cold on transistors and 26 in the model, see below
   * - D5: the noise fix could not reach its flicker share
     - serious
     - the 4 uV flicker share is an aim. The 10 uV total came from longer PMOS sources, a larger VCMB half of
       each sink and a wider input pair, with Cs1 at 1 pF. Corrected by S1 below: that total counted OTA1's
       white floor only in band, and a larger Cs1 does lower the OTA's sampled noise
     - ``make noise`` (8.4 uV at ss_hot, 8.1 uV at ff_hot, flicker 7.2 uV); ``integ1_settle`` on the
       extracted core

Review of the first signed-off release
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Shown by
   * - S1: the model raised OTA1's 20 Hz to 20 kHz noise to a sample by the square root of the oversampling
       ratio, but the white floor reaches the closed-loop corner near 25 MHz and is held on Cs1 whole. Across
       Cs1 the OTA gave 133 to 172 uV a sample against the 86 to 94 uV that the model injected, and an ideal
       loop with that noise gave about 78.0 dB at ff_hot
     - serious
     - ``ota1_noise`` adds a .noise of the voltage across Cs1 from 20 Hz to 10 GHz in integ1's phase 2 network,
       split by device group. The model injects 2kT/Cs1, that variance less the OTA's flicker, and the in-band
       flicker times the square root of 128. Cs1 and Ci1 went to 1.5 and 3 pF with OTA1 widened by 1.5, the
       folding current to 0.55 of the tail, and one unit across the outputs narrows the sampled band
       (``doc/notes/ota.md``)
     - ``tests/noise.test`` (kT/C and a white source through one pole, each within 0.6%); ``make noise`` at
       every corner; the ``sndr`` row
   * - S2: the agreement run compared a model with its noise on against silent transistors, and one noise
       draw alone moves the first integrator's rms by 1 to 11% at 0.25 FS
     - serious
     - the agreement is part of ``convert``: one transistor run, then the model from the same state with its
       noise off. ``convert`` prints the mean, the rms error and the rms of the cycle-by-cycle difference
     - ``convert`` at every corner (``model_agreement`` reads ``convert.rms_error_pct``)
   * - S3: ``ota1_gain``, ``convert``, the noise bench and the model's gain walk held trim code 8 while the ss
       corners trim to other codes
     - serious
     - each bench that holds OTA1 runs its own trim search at the corner and prints the code it used
     - ``ota1_gain``, ``convert``, ``ota1_noise`` and ``sndr`` print ``code``
   * - S4: the tail current cannot be measured on the macro, because the top ties VDDT to VDD, and the
       datasheet gives no tail error at a code fixed at room temperature
     - minor
     - open: VDDT becomes a pin of the top and a recorded run gives the drift at a fixed code
     - not yet shown
   * - S5: the settling time constant was fitted between the 1% and 0.1% exits and read 3.5 ns at ss_hot and
       7.7 ns at ff_hot, so the model's settling error was not OTA1's
     - minor
     - the time constant is a least-squares fit of an exponential to the error, from the end of slewing to the
       last exit from the 0.1% band. It now orders the corners as OTA1 does (ss_hot slowest) and lies at 0.7
       to 0.86 of the decay that a two-pole loop with ``ota1_loop``'s crossover and 75 degrees of margin gives
     - ``tests/settle.test`` (a slewing trace returns the pole's tau, overshoot either way, a doublet, a kick);
       ``integ1_settle``
   * - S6: integ1's configuration judged the drawn core with bias, clkgen and switch cells around it, which
       have no layout, so it ended OPEN
     - minor
     - the row runs on ``benches/integ1_gain.sp``, which holds integ1 alone. Its bias comes from sources at the
       values and source resistances that the bias cell gives at the corner's trimmed code, its phases from
       pulses with clkgen's measured delays and edges, and its next-stage load from kit devices
     - integ1 ends SIGNOFF PASS

Review of the plan for the margin and the leaf layouts
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Shown by
   * - E1: a fixed OTA budget of 100 uV a sample cannot be met at Cs1 = 1 pF, since the input pair alone
       gives 52 uV and the folding branch cannot fall to a third of its noise power
     - serious
     - the budget is the in-band total, 79.5 dB at every corner. The levers and what each gave are in
       ``doc/notes/ota.md``
     - the ``sndr`` row with the sampled noise
   * - E3: the merged ``convert`` would still be the longest job, about 20 minutes a corner here
     - serious
     - the agreement is part of ``convert``, so the 340-cycle transistor run is made once a corner. That run
       uses device bypass, which skips a device whose terminals moved less than the tolerances since its last
       evaluation and cut its CPU by a third, mostly in the idle gates of the control logic. ``.ci/run`` runs
       the configurations side by side
     - the CPU table of the README, from a clean-clone run
   * - E5: the leaf layouts could start on sizes still moving, and values typed into integ1's own bench could
       go stale when the bias changes
     - serious
     - integ1 is redrawn compact for its final sizes in this revision, with targets relative to its
       capacitors. A test compares the typed bias values with the bias cell at each corner's trimmed code
     - integ1's configuration; ``tests/integ1_bias.test``, which reruns the bias cell at every corner
   * - E2: integ2's phase margin cannot be taken by breaking its loop once integ2 is extracted flat, because
       the breaking sources sit in series with inner nets
     - serious
     - integ2's own row is measured in closed loop: phase 2 held, a small differential step through Cs2, and the
       output fitted with a two-pole step response whose damping gives the margin of the equivalent two-pole
       loop. sucdelta's ``ota2_pm`` stays on the leaf-cell network
     - integ2's configuration at every corner; the fit's known-answer tests on synthetic two-pole responses
   * - E4: drawing a block voids the faults planted in its schematic, and the refactored layout scripts move
       the two integ1 faults
     - serious
     - the bias layout takes every net from the netlisted schematic, so ``startup_gate_grounded`` is rebuilt
       with ``make netlists layout extracted`` and reaches the extracted bias, where ``bias_startup`` catches
       it. ``ota1_tail_finger_width`` patches the shared unit helper in ``layout/lib.tcl`` and
       ``ci_unit_wrong_branch`` the array of ``layout/integ1.tcl``; both draw what the netlist does not hold,
       and integ1's LVS catches both, because sucdelta simulates the merged extraction, which signoff holds
       against the schematic. A new layout fault, ``trim_unit_wrong_bit``, wires a DAC unit to the wrong bit,
       and bias's LVS catches it
     - the fault runs of sucdelta, integ1 and bias, in the clean-clone CI run that the README names

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Shown by
   * - A clock generator of kit standard cells took 7 s of CPU for 800 ns and stopped with a time step too
       small at a clock edge, which would have put the whole modulator far over its CPU budget
     - serious
     - clkgen drawn from 64 transistors, with long-channel delay inverters
     - ``benches/clkgen.sp``, 1.6 s for four cycles
   * - Phase 2 rose as phase 1d crossed half supply, with the bottom-plate gate still half on
     - serious
     - the non-overlap gates take their feedback one inverter after the complement, so both devices of the
       gate are off first. Gaps are now 1.8 ns or more at every corner
     - ``benches/clkgen.sp``

   * - The first OTA lost its gain at the ends of the swing (43 dB at tt, 35 dB at ss_hot at +-0.85 V), with
       the sinks at 0.25 V of saturation voltage and VBNC about 0.1 V too high
     - serious
     - sinks at 2.8 um/uA, PMOS mirror at 4 um/uA, PMOS cascodes at 2 um/uA, and the bias replicas moved to match
     - ``ota1_gain``, 56.0 dB or more at every corner
   * - With the wider sinks all on CMC, the SC CMFB drove about 13 pF from 200 fF of sense capacitance. Steering
       a tenth of the sink instead let the output common mode run to 1.5 V at ss_hot, because the CMFB moves CMC
       only as far as the common mode moves
     - serious
     - half of each sink on VCMB and half on CMC, refresh halves of 100 fF
     - ``ota1_loop`` (common-mode margin and output common mode) and ``ota1_gain`` (``out_cm``)
   * - OTA1's in-band noise (.noise estimate) was 11.2 uV at ss_hot against 10 uV, nearly all flicker
     - serious
     - sources 146/6, VCMB sink halves 128/12 and input pair 160/0.5, so the estimate is 8.4 uV at ss_hot
       and 8.1 uV at ff_hot. The CMC halves stay at 70/8 to keep the CMFB's load
     - ``make noise``, recorded below
   * - The noise bench's sinks group held only the VCMB halves, so the CMC halves (3.65 uV each at ss_hot)
       showed up as 5.2 uV of bias and the input pair looked like the largest group
     - minor
     - all four sink devices in the sinks group, and the bias figure is what remains (0.2 uV)
     - ``make noise``
   * - With four times the gate area on VCMB, its replica (2.5 uA) slewed at 0.07 V/us from zero, and 8 us
       after start-up the output common mode in ``ota1_loop``'s transient fell to 0.25 V with phase 2 held
     - serious
     - VCMB replica at 5 uA (about 4.5 uW), VCMB sink halves at 128/12 rather than 140/16. VCMB settles by 6 us
     - ``ota1_loop`` (``ocm_v`` 0.87 to 0.92 V at every corner)
   * - At the same W/L, the 120/6 sources carried 18% less than the 40/2 IBP diode and the 105/12 sink halves
       18% less than the 70/8 halves, so the branch currents left their design
     - minor
     - sources widened to 146 um and VCMB halves to 128 um from operating-point runs, within 1 to 4% of design
       at tt, ss_hot and ff_hot
     - operating-point runs at three corners, ``doc/notes/ota.md``
   * - ``ota1_gain`` took the lowest gain over step centres inside +-0.85 V, which land near -0.82 and
       +0.78 V, so it missed the fall of gain at the swing ends. At the hot crossing at 1.7 V it read 55.0 dB
       where ``ota1_loop``'s DC sweep read 53.5 dB at +-0.85 V
     - serious
     - ``scripts/swing_gain.tcl`` interpolates the gain at +-0.85 V between the steps on either side of each
       end, and the walk goes one step further down. The two benches now agree within 0.1 dB
     - ``tests/swing.test``; ``ota1_gain`` against ``gain_min_db`` of ``ota1_loop``
   * - With the true end-of-swing gain, the cascodes left saturation first at +-0.85 V while the sinks and
       sources kept 0.12 to 0.16 V of headroom
     - serious
     - cascodes widened (PMOS 120, NMOS 60), the triode replicas in bias widened (PMOS 3.0 um, NMOS 2.0 um)
       to hand the headroom to the cascodes. The swing gain is 57.1 dB or more at every corner and 56.4 dB or
       more at the crossings, on the schematic
     - ``ota1_gain``, ``make crossings``
   * - The DC sweep in ``ota1_loop`` gave a garbled gain curve at ss_hot, because the gain is a ratio of
       microvolt steps at the gates and the default tolerances let each point converge to about 0.4 mV
     - minor
     - the sweep runs at reltol 1e-6 and vntol 1 nV
     - ``ota1_loop`` and ``ota2_loop`` at ss_hot
   * - Each Cs unit had its switched node on the MIM's capm plate and the summing-node side on met3, the
       reverse of bottom-plate practice, so the met3 plate's substrate capacitance sat on the summing node
     - minor
     - pins swapped in integ1 and integ2 and in the benches' next-stage loads. The schematic simulates the same,
       because the kit's model has no plate parasitic, so this shows only in the extracted core
     - the integ1 layout and its extraction
   * - On the extracted core at tt, ``integ1_settle`` refused a step of 0.4946 V, 1.1% short of 0.5 V. Its
       held level was read 2 ns before phase 2 rose, inside the feedthrough of phase 1's fall, which the drawn
       core couples into the output within those 2 ns
     - serious
     - the held level is read 5 ns before the edge, ahead of phase 1's fall (the gap is 1.7 to 3.1 ns). The
       step is then 0.5012 V at tt and the settling time 62.3 ns
     - ``integ1_settle`` on the extracted core
   * - In the +0.9 FS overload run the longest run of equal bits was 34 at tt (27 at ss_cold), against the 20
       to 31 that the plan expects, so OVL (32 equal bits) can rise at +0.9 FS. With the control logic in place
       the runs were 27 and 33
     - minor
     - none in the circuit. The control logic's bench does not judge OVL at +0.9 FS
     - ``make overload``; ``ctrl_bench``
   * - The flow's hold repair put two dlygate4sd3_1 cells into the control logic, and the kit's SPICE model of
       that cell stops ngspice with a fatal parameter check at ss and -20 C, so no whole-modulator run could
       hold the gates at ss_cold
     - serious
     - dlygate4sd3_1 on the flow's don't-use list. Every other cell of the netlist and every buffer and inverter
       of the library simulates at ss_cold (``doc/notes/dlygate-ss-cold.md``)
     - ``convert`` and ``power`` at ss_cold with the routed gates
   * - The model's noise never reached the loop. Built with Verilator's optimisation, package functions that
       took the generator's state as ``inout`` left it unchanged, so every sample was the same offset, and
       ``sndr`` read 85.0 dB where the noise allows about 80.5 dB. Verilator's ``$sscanf`` also returns -1 for a
       short line, which first made the model skip its two-field parameters
     - serious
     - each noise source is a ``gauss::source`` object with its own state, parameter lines are scanned in two
       steps, and every test builds the model as the benches do (``doc/notes/model-noise.md``)
     - ``tests/model.test``: 1 mV a sample at the input reads 177 uV in band at the output
   * - A command bench's ngspice log was block-buffered, so the CPU time that a deck's shell command printed
       could land inside another line, and the bench refused a run that had finished
     - minor
     - ngspice runs under ``stdbuf -oL`` in ``scripts/spice.tcl``
     - ``sndr`` and ``convert``, which run nine and eight decks each
   * - With OTA1 widened by 1.5, ``ota1_loop``'s transient left the output common mode at 1.33 V at tt and
       0.51 V at ss_hot. VCMB carried 1.5 times the gate area from a 5 uA replica, and CMC 1.5 times the load
       against the same refresh capacitors
     - serious
     - VCMB replica at 10 uA, two CMFB cells in integ1, and ``ota1_loop`` clocks 60 periods from zero, because
       the bias alone takes about 4 us to start at ss_cold (``doc/notes/common-mode-start-up.md``)
     - ``ota1_loop`` (``ocm_v`` 0.885 to 0.888 V at every corner)
   * - In the redrawn core the n-well bridges between P devices ended 5 nm inside the devices' wells, which
       both DRC decks reported as n-well notches
     - minor
     - the bridges reach 10 nm past the device edges (``doc/notes/integ1-layout.md``)
     - integ1's DRC
   * - The comparator's first layout gave a nominal offset of 2.72 mV at tt on the extraction, against 0 on
       the schematic: XN carried about 3.1 fF more wiring than XP and OM 2.4 fF more than OP, because the far
       unit of each pair got the longer track. Half a femtofarad on XP moves the offset by about 1.9 mV
     - minor
     - tracks of a pair drawn to one length, the nearer pair alternating between the cross-pair rows, and a
       VSS track between XP and XN in the input row: 0.04 mV at tt (``doc/notes/cmp-layout.md``)
     - cmp's configuration, 30 mismatch samples at every corner on the extraction
   * - The same layout held 6.8 to 8.7 fF between OP and OM, neighbours in every row and lane, which gave the
       latch a memory: a nominal hysteresis of -0.16 mV at tt, down to -0.8 mV over the samples
     - minor
     - OP and OM parted by a quiet track or an empty level everywhere: 2.7 fF, and -0.08 mV nominal
     - cmp's configuration (hysteresis 0 to -0.56 mV over every corner and sample)
   * - The comparator's tail drawn as two fingers of 1 um at L = 0.15 um failed DRC in both decks, and LVS
       found TAIL joined to VSS: at that pitch the row helper's metal1 gate bar comes within 0.14 um of the
       source stripes
     - minor
     - the tail is one finger of 2 um. The helper itself is unchanged, and stands in ``signoff/pending`` as an
       open find until it is fixed
     - cmp's DRC and LVS
   * - The bias layout's first draft read each resistor through the transistors' helper, took the finger
       count as the resistor's upper end, and joined every upper end of both strings: LVS found 10 resistors
       where the schematic has two strings
     - minor
     - resistors return their two ends as capacitors do (``doc/notes/bias-layout.md``)
     - bias's LVS
   * - The OTA1 block benches (gain walk, settling step, trim search, loop and noise) loaded IBP2 with a 5/2
       diode for OTA2's bias, and OTA2's loop and noise benches loaded IBP1 with a 20/2 diode for OTA1's, sizes
       from earlier OTAs; the cells now draw 10/2 and 40/2
     - minor
     - each bench's diode is the cell's, with a comment naming it. At tt the SNDR moved from 80.61 to 80.15 dB
       and at ff_hot from 79.39 to 79.64 dB, through the model's parameters; the noise and every other row
       moved by less than 0.1 of its unit
     - the clean-clone CI runs of 62a37a2 and 7bb5aff
   * - With all four drawn blocks extracted, convert at ff_hot did not finish within signoff's 30 minutes in
       CI, and took 1932 s of CPU at tt in one ``signoff sim`` run, because Magic writes every finger and
       capacitor unit as an instance (705 in the four blocks)
     - serious
     - sucdelta simulates integ1, integ2 and bias from Magic's extraction with parallel fingers merged into
       m= copies (239 instances with cmp's), and the whole-modulator transients step up to 20 ns between
       edges. convert is still over its 12 minutes a corner: the control logic's gates are about 80% of its
       transistor run (``doc/notes/extracted-convert-cpu.md``)
     - the README's CPU table; ``tests/merge_fingers.test``
   * - On the merged netlists the model counted each merged capacitor instance as one unit, so Ci1 read one
       unit a side in place of twelve, and convert's agreement at tt read 152% against the 5% row
     - serious
     - the model counts m= copies as units
     - ``tests/model.test``; ``model_agreement`` (1.195% at tt in a ``signoff sim`` run)
   * - DOUT's 2.2 ns, one rising edge a run, read as every edge's; start-up's 5.46 us is the bias bench's
       OTA1 current, not the top's VDDT tail
     - minor
     - rows narrowed to what the benches measure (``doc/notes/dout-delay-edge.md``)
     - ``convert``; ``bias_startup``

Recorded runs
-------------

These runs are outside CI. Each was made with ``signoff sim``. The trim runs below are on the drawn blocks' extractions; the others on the schematics. The noise run is of an earlier revision of this circuit, before integ2, cmp and bias were drawn. The switch, crossing, mismatch and overload runs are of the first circuit (Cs1 1 pF, tail 40 uA) and were not repeated on this revision. Its switches have not changed since.

``make trim-drift``, run at 62a37a2 (whose top is the same as 7bb5aff's) on the top with integ1, integ2 and bias merged
and cmp extracted, trims once at tt and reads the tail on the VDDT pin at every corner with that code:

.. list-table::
   :header-rows: 1

   * - Corner
     - Own code
     - Own error
     - Tail with code 8
     - Error with code 8
   * - tt
     - 8
     - 0.20%
     - 60.12 uA
     - 0.20%
   * - ss_cold
     - 11
     - 0.01%
     - 53.83 uA
     - 10.28%
   * - ss_hot
     - 12
     - 0.43%
     - 52.24 uA
     - 12.93%
   * - ff_hot
     - 5
     - 0.28%
     - 68.35 uA
     - 13.92%

ss_cold and ss_hot share process, supply and resistors and differ by 3.0% at code 8, so most of the error
is the corner, not the temperature. The trimmed search that every block bench runs on the bias bench
(``trim_bias``, benches/trim_sweep.sp, with CLK and RST_N held as on the top) picked code 8 at tt at 7bb5aff,
60.123 uA, as the top did. Before the search was held, the clocked search on the bias bench and the
held search on the top were compared once, on the bias cell's schematic: code 8 at tt (59.892 uA clocked,
59.894 uA held) and code 5 at ff_hot on both.


``make switches`` (bottom-plate transmission gate, nfet_01v8_lvt 16 um and pfet_01v8_lvt 32 um, L 0.35 um):

.. list-table::
   :header-rows: 1

   * - Corner
     - Ron at 0.42 V
     - Ron at 0.85 V
     - Ron at 0.91 V
     - Ron at 1.28 V
     - Held 1 pF plate, drift over 195 ns
   * - ss_cold
     - 173 ohm
     - 377 ohm
     - 441 ohm
     - 306 ohm
     - 0.1 uV
   * - ff_hot
     - 176 ohm
     - 185 ohm
     - 191 ohm
     - 275 ohm
     - -0.8 uV

``make noise`` (.noise estimates at the code that each corner's trim picks, on the schematic of this
revision's circuit, with ``signoff sim --schematic``). Each figure is the differential rms a sample across Cs1 in the
phase 2 network, 20 Hz to 10 GHz, except the last two columns, which are in band and referred to the input:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Across Cs1
     - OTA1
     - Sinks
     - PMOS sources
     - NMOS cascodes
     - Input pair
     - Switches
     - OTA1 flicker in band
     - Total in band
   * - tt
     - 8
     - 121.8 uV
     - 112.9 uV
     - 84.9 uV
     - 43.9 uV
     - 42.1 uV
     - 36.7 uV
     - 41.7 uV
     - 5.6 uV
     - 13.8 uV
   * - ss_cold
     - 11
     - 103.6 uV
     - 95.7 uV
     - 72.1 uV
     - 37.9 uV
     - 35.0 uV
     - 29.5 uV
     - 36.5 uV
     - 5.5 uV
     - 12.0 uV
   * - ss_hot
     - 12
     - 123.3 uV
     - 113.7 uV
     - 87.6 uV
     - 43.4 uV
     - 38.1 uV
     - 39.1 uV
     - 44.5 uV
     - 5.6 uV
     - 13.9 uV
   * - ff_hot
     - 5
     - 143.5 uV
     - 133.0 uV
     - 99.4 uV
     - 50.9 uV
     - 50.6 uV
     - 45.3 uV
     - 48.6 uV
     - 5.8 uV
     - 15.9 uV

The in-band total is 2kT/Cs1, the phase 2 variance less the OTA's flicker, and the in-band flicker raised
to a sample, divided by the square root of 128. The second integrator adds 0.9 to 1.2 uV in band.

The same bench on the first circuit (Cs1 1 pF, tail 40 uA) read 8.1 to 8.4 uV of OTA noise from 20 Hz to
20 kHz, which the model had raised to a sample as if it were white only to fs/2.

``make crossings`` runs the shortest bench of each block at corners outside the locked set (the slow and cold
crossing is the locked ss_cold corner, which CI runs). The corners are in ``signoff/crossings/crossings.toml``.
The comparator ran without mismatch there, and decided on every cycle. ``ota1_gain`` was run at the same
corners in the same configuration.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 1.7 V, 85 C, R and C low
     - ss, 1.7 V, 85 C, R and C low
     - ff, 1.9 V, -20 C, R and C high
   * - Largest TG Ron, 0.42 to 1.28 V
     - 287 ohm
     - 368 ohm
     - 254 ohm
   * - Smallest phase gap
     - 2.16 ns
     - 2.76 ns
     - 1.71 ns
   * - Bias loop phase margin
     - 76.5 deg
     - 76.9 deg
     - 67.9 deg
   * - OTA1 phase margins, differential and common mode
     - 75.2 and 93.2 deg
     - 76.4 and 93.1 deg
     - 73.3 and 92.1 deg
   * - OTA2 phase margins, differential and common mode
     - 81.2 and 85.5 deg
     - 81.6 and 85.6 deg
     - 80.3 and 83.9 deg
   * - Trimmed tail error (code)
     - 1.13% (5)
     - 0.82% (4)
     - 1.26% (11)
   * - OTA1 gain over +-0.85 V (``ota1_gain``)
     - 56.4 dB
     - 57.5 dB
     - 59.2 dB
   * - OTA1 lowest DC-sweep gain over +-0.85 V (``ota1_loop``)
     - 56.6 dB
     - 57.4 dB
     - 59.2 dB

Every block works at these crossings and every row holds there. The swing gain keeps at least 2.4 dB over
the 54 dB row on the schematic, and the two gain measurements agree within 0.2 dB.

``make mismatch`` runs the trim at every locked corner and ``ota1_gain`` at ss_hot and ff_hot, each with 10
fixed-seed mismatch samples (seeds 1 to 10), in ``signoff/mismatch/mismatch.toml``. A step is the tail
current's change between neighbouring codes divided by the sweep's average step. We take "no gap wider than
one step" to mean that every step lies between 0 and 2.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes chosen
     - Worst trimmed error
     - Smallest step
     - Largest step
   * - tt
     - 7 and 8
     - 1.16%
     - 0.89
     - 1.10
   * - ss_cold
     - 10 and 11
     - 1.26%
     - 0.89
     - 1.10
   * - ss_hot
     - 11 and 12
     - 1.09%
     - 0.91
     - 1.11
   * - ff_hot
     - 4 and 5
     - 1.84%
     - 0.90
     - 1.09

The widest and narrowest steps fall on the carry from code 7 to 8. Every sample read 0.7 to 1.5% more tail
current at a given code than the run without mismatch, at every corner, and we have not found why. The
swing gain under mismatch is 57.7 dB at worst at ss_hot and 56.5 dB at ff_hot (both at -0.85 V), against
58.2 and 57.1 dB without it. The output common mode spreads from 0.857 to 0.876 V (sigma 5.6 mV). Every
sample meets its row. The gain deck holds the trim at code 8 in every sample.

``make overload`` runs the whole modulator on transistors, with the routed control logic, from the state that
``convert`` uses: +0.9 of full scale for 64 cycles after release, then +0.5 of full scale, and in a second
bench +0.8 of full scale (-2 dBFS) as a DC input. Recovery is the number of cycles after the return until both
integrators, read 1 ns before each rising clock edge, stay inside +-0.85 V differential for the rest of the
run. The third bench, ``overload_model``, runs the model on the same step with the parameters of its own block
simulations at the same corner (trim code 8, as in the transistor runs), and then 2048 cycles at each of
0.8, 0.9, 0.95 and 1.0 of full scale for the longest run of equal bits.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, transistors
     - tt, model
     - ss_cold, transistors
     - ss_cold, model
   * - Recovery (limit 100 cycles)
     - 0 cycles
     - 1 cycle
     - 1 cycle
     - 0 cycles
   * - Mean of the last 128 cycles (0.5 +- 0.03)
     - 0.5000
     - 0.5000
     - 0.5000
     - 0.5000
   * - Largest first-integrator swing at +0.9 FS
     - 0.80 V
     - 0.80 V
     - 0.93 V
     - 0.80 V
   * - Largest second-integrator swing at +0.9 FS
     - 1.35 V
     - 1.16 V
     - 1.61 V
     - 1.17 V
   * - Longest run of equal bits at +0.9 FS
     - 27 (64 cycles)
     - 26 (2048 cycles)
     - 33 (64 cycles)
     - 26 (2048 cycles)
   * - Mean at -2 dBFS (0.8 +- 0.03)
     - 0.7969
     -
     - 0.7969
     -

In the model the longest runs are 13 to 14 bits at +0.8 FS, 48 to 49 at +0.95 FS and over 1800 at full scale,
so OVL (32 equal bits) first rises for inputs between +0.9 and +0.95 FS. The model holds its outputs at the ends of the gain
walk, about +-1.1 V, while the transistors' second integrator swings to 1.6 V at ss_cold, so the model clips
earlier than the transistors and its runs at +0.9 FS come out a few bits shorter. Both return within a cycle,
far inside the 100 allowed. The earlier transistor run, without the control logic and with bits read
mid-cycle, recovered in 3 cycles at tt and 2 at ss_cold, with runs of 34 and 27 bits. The path depends on the
first decision after release.

``make sweep`` runs the model at ss_hot and ff_hot with a 1 kHz tone from -80 to 0 dBFS, each level a record
of 2^16 cycles with the parameters of the bench's own block simulations. The SNDR rises with the level at 1 dB
a dB up to 82.8 dB at -1 dBFS (ss_hot) and 82.6 dB at -2 dBFS (ff_hot), and collapses to about 49 dB at
0 dBFS, where the loop overloads. The dynamic range, from the trend of the lower levels, is 86.6 dB at ss_hot
and 86.2 dB at ff_hot. The stable range holds to -1 dBFS in the model, beyond the -2 dBFS that the datasheet
states.
