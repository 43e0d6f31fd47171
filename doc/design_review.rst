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
     - not built yet: the overload case belongs to the model and to a recorded transistor run, and OVL to
       the control logic (both on the pending list)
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
     - long folding sinks (L 8 um) at low gm, PMOS sources at L 2 um, noise budget by device group
     - ``make noise``, recorded below
   * - B2: thin noise margin at ff_hot from low capacitors
     - minor
     - Cs1 may grow to 1.25 pF with the tail scaled
     - the ``sndr`` row at ff_hot, once the model exists (pending)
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
     - ``ota1_gain``; the model's use of the curve is pending with the model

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
   * - OTA1's in-band noise (.noise estimate) is 11.2 uV at ss_hot against 10 uV, nearly all flicker
     - serious
     - open: larger gate areas, then chopping. It is judged with the SNDR row once the model exists
     - ``make noise``, recorded below

Recorded runs
-------------

Both runs are outside CI and were made with ``signoff sim`` on the schematics of this revision.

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

``make noise`` (.noise estimate of OTA1 in its integrating-phase configuration, input-referred, 20 Hz to
20 kHz, with the bench-only DC paths of ``ota1_noise``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Total
     - Flicker
     - Input pair
     - Sinks
     - PMOS sources
     - NMOS cascodes
     - Bias
   * - ss_hot
     - 11.2 uV
     - 9.2 uV
     - 6.6 uV
     - 5.3 uV
     - 4.8 uV
     - 1.8 uV
     - 5.2 uV
   * - ff_hot
     - 11.0 uV
     - 9.1 uV
     - 6.3 uV
     - 5.1 uV
     - 4.9 uV
     - 2.0 uV
     - 5.1 uV

The estimate is above the 10 uV that the noise budget allows OTA1, and flicker is well above its 4 uV. The budget
then comes to about 19 uV in all (with 12.4 uV of kT/C and 9 uV of quantization noise), or about 79 dB against
a -6 dBFS tone, which leaves little margin on the 78 dB row. The SNDR row is judged by the model, which is not
built yet, so this stands as an open finding: the next steps are larger gate areas in the input pair and
sinks, then the chopping mode.

``make crossings`` runs the shortest bench of each block at corners outside the locked set (the slow and cold
crossing is the locked ss_cold corner, which CI runs). The corners are in ``signoff/crossings/crossings.toml``.
The comparator ran without mismatch there, and decided on every cycle. ``ota1_gain`` was run at the same
corners by hand.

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
     - 82.4 and 92.2 deg
     - 83.6 and 92.1 deg
     - 80.7 and 91.2 deg
   * - OTA2 phase margins, differential and common mode
     - 82.3 and 85.6 deg
     - 82.9 and 85.8 deg
     - 80.9 and 84.1 deg
   * - Trimmed tail error (code)
     - 1.19% (5)
     - 0.80% (4)
     - 1.29% (11)
   * - OTA1 gain over +-0.85 V (``ota1_gain``)
     - 54.8 dB
     - 55.0 dB
     - 59.4 dB

Every block works at these crossings and every row holds there, but the swing gain keeps less than 1 dB of
margin at both hot crossings at 1.7 V. The DC sweep inside ``ota1_loop``, which holds the summing nodes with
its bench-only paths, reads 53.9 dB and 53.5 dB there, a little lower than the row's own bench.
