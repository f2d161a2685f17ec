Design review table
===================

This table carries the findings of the first design review of the plan (F1 to F10), the cases of the second review, the findings of the review of the bias tree and controller change (G1 and G2), the sketches of the bandgap (H1 to H12), the review of the schematic and of the layout plan (H13 to H17, L1 to L5) and those found while building the primitives (P1 to P4, S1 to S7) and the bandgap on the schematic (B1 to B10) and its controller (C1 to C4). For each we give the failing case, its severity, the fix or the reason for none, and what covers it. Where the covering run belongs to a later step, its rows are on ``signoff/pending`` until that step lands.

Runs named here: "primitives run" is ``signoff run signoff/primitives.toml`` on this tree, with the benches npn, rppd, mirror, pair and decap of ``benches/primitives/`` and the ``rules`` command, and "bandgap run" is ``signoff run signoff/bandgap.toml`` on this tree, with the benches of ``benches/bandgap/`` on the schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - Typical corner, 3.3 V, start-up branch open: VREF stays at 0 V, and an error taken against the run's own end value reads 0 mV.
     - high
     - The start-up error is taken against an unforced op in the same deck. The operating_point row holds VREF at the middle code between 0.9 and 1.4 V, and a fault draws the start-up pull-down open.
     - The schematic items of settling_from_off, settling_from_on and operating_point in the bandgap run, and the fault startup_removed, which the bandgap run catches on the schematic item of settling_from_off. The rows themselves wait for the layout (step 5), pending.
   * - F2
     - drift_mismatch over 40 samples: a one-temperature trim turns amplifier offset into slope, about 20 ppm/C per mV at R2/R1 = 6.7, and a 10/2 input pair has about 2.4 mV sigma.
     - high
     - N = 24 (R2/R1 near 4.7), an offset budget of 0.5 mV sigma (about 200 um2 per input device), pair_offset_mismatch at 3 mV (3 sigma), and a 40-sample drift run on the schematic before layout.
     - pair_offset_mismatch in the primitives run: 2.24 mV at 3 sigma on ``pair_bg``, but its sigma of 0.76 mV is above the 0.5 mV budget (S1 below). drift_mismatch on the schematic: at most 37.47 ppm/C over 40 samples at typical (limit 40), with the amplifier offset x - y at 0.50 mV sigma moving the zero-slope VREF by -5.7 times itself (doc/bandgap.rst, Drift over 40 mismatch samples). The project's target of 12 ppm/C is missed in 20 of 40 samples, pending. drift_mismatch after extraction comes in step 5, pending.
   * - F3
     - A lift resistor in each branch turns a 1 % mirror mismatch into 2.7 mV of offset, about 57 ppm/C after trim.
     - high
     - One lift resistor RL under both BJTs, so the term falls to VT times the mismatch.
     - drift_mismatch on the schematic (F2). The mismatch terms other than the amplifier's offset add 1.9 mV sigma to the zero-slope VREF, not split further. Step 5 and the untrimmed_spread stretch row, pending.
   * - F4
     - The trim rows read VREF at 27 C and were voided at the extreme corners. At 27 C, 0.5 kohm taps gave 29.2 to 30 mV of range against the 30 mV minimum.
     - high
     - The trim rows carry at = {temp = 27}. Taps of 0.55 kohm give 2.2 mV steps and 33 mV of range. R2/R1 comes from the simulated slope of delta VBE. Trim points use dc temp 27 27 1.
     - Steps 4 and 5: trim_range, trim_step, trim_monotonic and the drift rows, pending. The primitives run shows the simulated delta VBE 2.4 % above kT/q ln 24 at 27 C and 4.1 % above at 125 C, so the slope is indeed steeper than the ideal one.
   * - F5
     - Typical, 27 C, 3.3 V: a thick-oxide PMOS pass device with its n-well at VDDA passing 1.05 V has about 0.9 Gohm on, and the 5 pF load takes milliseconds.
     - high
     - The pass tree's n-wells are tied to the top of the ladder.
     - Step 5: settling_from_off and settling_from_on at 3.3 V at every corner, pending.
   * - F6
     - A single-stage loop is dominated by the upper bus, so a capacitor at one tenth still leaves about 75 degrees and the compensation fault cannot fail.
     - high
     - A two-stage amplifier with a cap_cmim Miller capacitor; the sizing code must show at least 55 degrees at the worst corner and under 40 degrees at one tenth.
     - The schematic item of phase_margin in the bandgap run, and the fault compensation_shrunk, which the bandgap run catches there (the margin reads -18 to -28 degrees at one tenth). The row itself waits for the layout (step 5), pending.
   * - F7
     - ss, -40 C, 1.65 V: an NMOS follower in the bias tree needs its gate at about 1.86 V.
     - high
     - The OTA drives a PMOS pass device from VDDA, which needs about 0.58 V, and a matched PMOS copies the current.
     - Step 7: constant_current and bias_line_change at slow_cold and fast_hot, pending.
   * - F8
     - Resistance extraction on cells without MOS can fail, and a failing pex would fail both rppd rows on every landing.
     - medium
     - Cells with no MOS keep parasitics = "c", and the rppd strap resistance is a hand calculation in the primitive's tests.
     - Every primitive cell without MOS keeps "c", and the MOS cells and ``primitive_tile`` take "rc". pex passed for all 18 cells in the primitives run. rppd_ratio and rppd_ratio_mismatch passed there on the extracted bandgap array. The wire resistance that "c" leaves out is added up by hand in ``test_wiring_adds_little_to_any_tap_ratio``: at most 0.0504 % on a tap ratio at the high metal corner since RL went to 24 units, just over the test's 0.05 %, so the test stands as a listed miss (``doc/rppd_array.rst``).
   * - F9
     - The first plan's CI load was about 240 core-minutes, at least 120 minutes on two cores.
     - high
     - At most 100 core-minutes and 45 minutes on the longest serial path, both configurations at once, the blocks' points plus one extreme per primitive, and a measured time table.
     - ``doc/ci_budget.rst``, measured with the npn array on two cores. ``make check`` runs both configurations at the same time.
   * - F10
     - One unit device against 24 gives 2.65 mV sigma of delta VBE, so the worst of 40 samples runs about 30 mV of VREF past the 16.5 mV half range of the trim.
     - high
     - M = 4 unit devices and a Q3 of 4 in the same centroid, 104 devices in all, with npn_delta_vbe_mismatch at 5.0 mV (3 sigma).
     - Built now as ``npn_m4n24``. In the primitives run npn_delta_vbe_mismatch met 4.66 mV (3 sigma of 40 samples, sigma 1.53 mV). drift_mismatch and the trim rows follow in steps 4 and 5, pending.

Second review
-------------

The second review read the plan and the specification and gave three cases. We ran the shortest simulation that shows each where a sketch could serve, on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - case
     - failing case
     - severity
     - rule for the part
     - covered by
   * - 1
     - The bias tree's constant-current loop has two gain stages, the pass gate and the string top, and no capacitor, so it can nearly oscillate while every bias row, all DC or slow, still passes.
     - high
     - A cap_cmim Miller capacitor from the pass gate to the string top (20 x 20 um in the first sizing), a core view with the feedback strap open, and a Tian bench holding at least 50 degrees at every corner and at 1.65 and 3.3 V (``doc/bias_tree.rst``).
     - The case held. A sketch of the loop on the kit's models (``benches/studies/bias_loop_stability.sp``) had 10.7 degrees at typical and 4.5 degrees at slow_cold without the capacitor, and 73 to 75 degrees with it. Step 7: bias_phase_margin, which the ``bias_loop`` bench measures on ``bias_tree_core``, and the fault bias_compensation_shrunk, both pending.
   * - 2
     - READY is a cycle count, but no clock frequency is defined: with a 20 MHz clock READY comes at 4 us, and with 500 kHz at 160 us, and no row sees either.
     - high
     - State the clock range and derive the count from it: C / f_max at least the worst settling time and C / f_min at most 100 us. The starting point was 0.8 to 1.25 MHz with C = 80, which G1 changed to C = 76 and L = 2.
     - Step 6: sequencer_clock_error and sequencer_clock_time, which run cosim at both ends of the range at 1.65 and 3.3 V, pending. Nothing was simulated, because the controller does not exist yet.
   * - 3
     - The plan's constant-current string is partly rhigh, which no primitive draws, and an rppd-only string drifts beyond the 100 ppm/C of constant_drift.
     - high
     - The string is rppd only, and one more IPTAT mirror output sinks about 5.3 % of the constant current from the string top (``doc/bias_tree.rst``).
     - The case held. An rppd string at a fixed 1.04 V (``benches/studies/bias_string_drift.sp``) drifted 176.7 ppm/C at res_typ, and with a 0.525 uA sink that tracks the rppd corner 17.9 to 18.3 ppm/C at every res corner. The block comes in step 7, pending as ``pegref:spec:bias_string_rppd_only``.

Review of the bias tree and controller change
---------------------------------------------

The review of the bias tree and controller change read the requirements and the changed plan, and gave two findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - At 0.8 MHz a count of 80 gives READY at exactly 100.0 us before the wait for the first edge, the synchroniser and the d_cosim output delay, so sequencer_clock_time would read 100 to 104 us at every corner and supply and could never be met.
     - high
     - READY comes C counted cycles plus a fixed latency of L cycles after EN_REQ, and (C + L + 1) / f_min stays below 100 us. C = 76 and L = 2 give READY at 61 to 99 us over 0.8 to 1.25 MHz, so VREF must settle within 10 mV by 60 us (Bandgap controller, section Clock range and ready count).
     - The schematic items of sequencer_clock_error and sequencer_clock_time in the bandgap run, at 0.8 and 1.25 MHz and at 1.65 and 3.3 V at three corners: READY at most 97.496 us after EN_REQ, 2.504 us under the limit, with VREF settled within 18.0 us of EN at worst (Bandgap controller, section Results on the schematic). The rows themselves wait for the layout (step 5), pending.
   * - G2
     - Once the lock is copied, bias_phase_margin, sequencer_clock_error and sequencer_clock_time have no bench, and the project's own keys ``pegref:spec:bias_loop_phase_margin`` and ``pegref:spec:ready_clock_range`` do not excuse them, so every landing ends SIGNOFF FAIL. The cell ``bias_tree_core`` has no pending row either.
     - medium
     - The lock is copied, the three rows are listed under bandgap keys, ``bias_tree_core`` is a cell of the bandgap configuration with no layout yet and a pending row, and the two own keys are dropped. The bias tree's rule of a capacitor at one tenth became the fault bias_compensation_shrunk, which must fail spec:bias_phase_margin.
     - The bandgap run ends SIGNOFF OPEN, with each of the three rows failing for want of its bench under its pending row and no pending row without a failure, and ``signoff lock`` passes. The fault comes with the bias tree in step 7, pending.

Transistor-level sketches of the bandgap (H1 to H12)
----------------------------------------------------

Three sketches of the plan on the kit's models gave H1 to H11, and a test of ngspice's measures gave H12 (see the review record). The plan was changed after them. The last column names the run of this tree that now covers each, or the step that will. "Bandgap benches" are the schematic items of ``signoff run signoff/bandgap.toml`` on this tree, run on 25 December 2026, at typical, slow_cold and fast_hot and, where the row says so, at 1.65 and 3.3 V.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - The amplifier's bias hung from a bus that the upper bus biased, a second positive loop. VREF latched near VDDA and the phase margin read -60 to -65 degrees.
     - high
     - The tail and the second-stage sink come from a beta-multiplier of their own (``mirror_bm_pmos`` and ``mirror_bias_nmos``).
     - phase_margin: 68.8 to 81.3 degrees on the schematic in the bandgap run of 26 December 2026 (limit 50, target 60). settling_from_off and settling_from_on: at most 0.0005 mV in that run. operating_point: 1.0408 to 1.0482 V in that run. The forced-state runs of the startup bench end on the operating point at every point.
   * - H2
     - Start-up never settled, the oscillation of H1.
     - high
     - As H1.
     - settling_time_from_off and settling_time_from_on: at most 12.8 us in the bandgap run, and the goal startup_settle_us (at most 60 us).
   * - H3
     - R2 = 4.7 R1 was the whole ladder, which put zero slope outside the trim range.
     - medium
     - The sizing code sets R2 from the simulated slopes (zero slope at 4.571 R1, the middle tap at 4.608 R1).
     - drift on the schematic: 8.16 to 9.02 ppm/C at the three corners at codes 7, 4 and 8 (limit 40), and the trim rows: 32.81 mV of range and steps of 2.146 to 2.229 mV. The sizing run puts zero slope over -40 to 125 C at code 6.80 at typical. The rows wait for the layout, pending.
   * - H4
     - Five branches near 4 uA drew 37.8 uA at fast_hot and 3.3 V.
     - medium
     - Branches near 3 uA at 27 C.
     - supply_current: 27.95 uA at fast_hot and 3.3 V in the bandgap run (limit 50, target 30).
   * - H5
     - Sweeps hopped between operating points.
     - high
     - The sweeps are continuations from a seeded first point, and the vdda and temp post commands fail a curve that is not smooth.
     - line_change: at most 0.0118 mV in the bandgap run of 26 December 2026, with the largest step between neighbouring points 0.0002 mV. The temp curve: largest step 0.156 to 0.177 mV at the three corners and 0.144 to 0.319 mV over 40 samples, every curve accepted by the hop rules.
   * - H6
     - Without a nulling resistor, 3.75 pF gave 42 degrees.
     - medium
     - RZ of 40 rppd units (110.7 kohm, 1.6 / gm6) in series with 4.06 pF (three 30 um units).
     - phase_margin (above) and the fault compensation_shrunk: caught in the bandgap run; the sizing run read -34.0 to -42.4 degrees at one tenth.
   * - H7
     - Supply rejection at fast_hot 1.65 V read -62.5 dB.
     - low
     - The rejection first fell to -44.3 dB at that point, whose cause was H13 (below). With 2 RL level with the ladder it reads -90.8 dB.
     - supply_rejection: -84.3 to -90.8 dB on the schematic in the bandgap run of 26 December 2026 (limit -60, target -70). Under mismatch at fast_hot 1.65 V the worst of 40 samples reads -59.2 dB, in the stretch row supply_rejection_mismatch.
   * - H8
     - With its own bias the amplifier could hold the core off (ss, 1.65 V, VREF at 10.6 mV).
     - high
     - A weak PMOS injects into x while the core is off, and the bias cell has a kick of its own.
     - settling_from_off and operating_point (above), and the fault startup_removed, which cuts both injectors: caught in the bandgap run. See B4 for what we saw with the core injector alone cut.
   * - H9
     - 0.55 kohm taps gave 25 mV of range at 3 uA.
     - medium
     - Taps of 0.026 R1 (3.88 um wide segments, 719 ohm).
     - trim_range and trim_step on the schematic: at least 32.805 mV of range and at most 2.229 mV a step (fast_hot), limits 30 and 2.5 mV. The rows wait for the layout, pending.
   * - H10
     - Sweeps accepted points that are no solution, and the sketches needed self-heating off and rshunt.
     - high
     - A point counts only where branch 1 and branch 3 agree within 5 %, the fallback is off, no rshunt, self-heating at the kit's default.
     - The vdda post command's point checks in line_change (above), and the temp post command's point checks on every curve of the temp runs: branch 1 and branch 3 at most 0.2 % apart at typical.
   * - H11
     - A failed operating point came back as an unsettled transient state.
     - high
     - ``optran 1 1 1 0 10u 0`` in ``[spice] init`` and ``reltol=1e-5``. Every operating point is solved by Newton from a seed (B2), and a failed one voids the run.
     - Every bandgap bench. The seeded driver's tests (``tests/test_seeded.py``).
   * - H12
     - A measure interval past the sweep was clipped without a word.
     - high
     - The temp bench pins each interval with ``find ... at=`` at both ends.
     - The fault measure_out_of_interval (the box to 150 C): the ``find at=150`` fails and no drift is printed, so the run is void. signoff takes a void run for no catch (finding B10), so the fault is caught by its own command, a test of the patched measure deck (``tests/test_temp_faults.py``), and its catch on drift stays pending with a 'tool:' reason.

Review of the bandgap schematic and of the layout plan (H13 to H17, L1 to L5)
-----------------------------------------------------------------------------

The review of the schematic as built gave H13 to H16, a chain of operating points over temperature gave H17, and the review of the layout plan gave L1 to L5 (see the review record). "Bandgap run" here is ``signoff run signoff/bandgap.toml`` on the tree that brought these fixes, run on 26 December 2026, and "primitives run" the same for ``signoff/primitives.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H13
     - ff, 125 C, 1.65 V: VREF moved 6.11 mV for 1 V of supply (-44.3 dB). MP3 sat 0.589 V across against 0.446 V of saturation voltage, with 38.8 nS against MP1's 14.4 nS, and the loop cancels MP1's share only. t15 sat 77 to 135 mV above x.
     - high
     - The sizing code sets 2 RL equal to R2 and the 15 taps above it (RL from 18 to 24 units), so x sits level with t15 and MP3 shares MP1's drain voltage.
     - supply_rejection on the schematic in the bandgap run, -84.3 to -90.8 dB at the six points, and the stretch row supply_rejection_mismatch over 40 samples at fast_hot 1.65 V (``doc/bandgap.rst``). rppd_ratio and rppd_ratio_mismatch on the redrawn ``rppd_bandgap`` in the primitives run. After extraction in step 5, pending.
   * - H14
     - ss, -40 C, 1.65 V, RL at 24 units: the startup bench's run from off stopped with "Timestep too small" at 0.279 us in an HBT's self-heating.
     - medium
     - The startup bench and the sizing code's settling runs take ``.option trtol=1``, chosen from a study of four step controls at the six points (``doc/studies/startup_integration.txt``).
     - settling_from_off and its settling time on the schematic in the bandgap run (18.0 us at slow_cold 1.65 V). After extraction in step 5, pending.
   * - H15
     - ff, 125 C, 1.65 V, EN low: the plain operating point failed dynamic gmin, true gmin and source stepping.
     - medium
     - The pd bench sweeps VDDA down from 3.3 V, where the point converges, past 1.65 V, and reads the figures at the corner's supply. The own row power_down_current_low_supply holds 100 nA at 1.65 V.
     - power_down_current and power_down_current_low_supply on the schematic in the bandgap run (at most 1.69 and 0.83 nA). After extraction in step 5, pending.
   * - H16
     - RL over R1 was typed into ``dcop.sp``, ``vdda.sp``, the rppd bench and a test case. With RL at 24 units the dcop branch check read 66.7 % and printed no VREF.
     - medium
     - The sizing code writes ``pegref/blocks/bandgap/drawn_ratios.inc`` beside ``parameters.py``, and both configurations include it in every simulation.
     - ``tests/test_drawn_ratios.py``: the include against the drawn cells and against what the sizing code writes, and a scan of every deck under ``benches/`` for typed ratios.
   * - H17
     - A chain of operating points over temperature needed ngspice's own gmin or source stepping above about 80 to 100 C, about 24 s a point against 1.3 s.
     - medium
     - The temp bench records which points stepped and what they cost, and its step keeps few points in that range.
     - The temp bench of step 4, pending.
   * - L1
     - The npn array's 46 dummies, added to the schematic netlist as the extraction will hold them, made the seeded dcop fail every gmin stage at typical 3.3 V, and source stepping reached the point only with the dummies' nodes seeded, after 26 s against about 1 s.
     - high
     - Step 5 starts with a dummy study at three corners and picks a remedy before routing.
     - Step 5, pending.
   * - L2
     - At schematic cost the temp bench with a 16-code trim search costs 26 to 33 core-minutes for 43 runs, which leaves little of the CI budget for the extracted netlist.
     - high
     - The trim search bisects over the codes (at most five operating points), and the trim bench alone reads all 16.
     - Steps 4 and 5 and the CI time table, pending.
   * - L3
     - Once ``bandgap.toml`` names a layout, the schematic items end, so faults named on them fail unless their rows pass after extraction in the same landing.
     - high
     - The drawn blocks are judged for DRC, LVS and extraction as cells of the primitive configuration first, and one later landing moves ``bandgap.toml`` and every fault at once.
     - Step 5, pending.
   * - L4
     - H13 changes RL and with it ``rppd_bandgap`` and the core's floor plan, so a layout drawn before the fix would be drawn twice.
     - medium
     - The layout starts from the matrix points that the H13 fix settles.
     - The redrawn ``rppd_bandgap`` in the primitives run of this tree. The layout itself comes in step 5, pending.
   * - L5
     - VREF and bn have no Metal2 at the top level, so a Metal2 strap shorts nothing and the fault vref_shorted would not fail.
     - medium
     - The fault's strap is drawn on the routing metal where the two tracks pass in one channel.
     - The fault vref_shorted with the layout of step 5, pending.

Findings while building the bandgap on the schematic
----------------------------------------------------

These came up in step 4, from runs on this tree on 25 and 26 December 2026.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - Every operating point of the bandgap failed at most corners, with a NaN in the HBT temperature limiting and singular matrices at the rppd segments' inner nodes. A lone npn13G2 with all four terminals on ground needs gmin stepping at 27 C in ngspice 45, with self-heating on or off, because ngspice starts every VBIC device at its critical junction voltage. The array's 46 dummies are such devices, and the block's own gmin and source stepping then failed.
     - high
     - The dummies are drawn but not netlisted. Their terminals all sit on VSSA, so LVS drops them from the layout's netlist. The matching check still counts them in the extracted netlist.
     - lvs and matching_structure in the primitives run, which ends SIGNOFF PASS. Without the dummies, every seeded operating point of the bandgap benches converged at its first attempt, in about 1 s.
   * - B2
     - Even without the dummies, ngspice finds no operating point of the bandgap from its default guess. A ``dc`` sweep of VDDA from 0 V stalls below 0.15 V, where the amplifier's output o1 hangs between two devices carrying leakage only.
     - high
     - Every bandgap bench but ``pd`` is a command bench, ``python -m pegref.analysis.seeded``. It settles the block after a supply ramp, with bench currents into x and BN, and starts the bench deck from a ``.nodeset`` of that state averaged over 5 us.
     - Every bandgap bench, and ``tests/test_seeded.py``.
   * - B3
     - The startup bench's run from off found no initial operating point at slow_cold and 3.3 V. With both buses forced, o1 and the tail hang between off devices.
     - medium
     - The run from off starts in power-down, with EN rising in 10 ns, and forces o1 to VDDA with the buses.
     - settling_from_off at all six points (above).
   * - B4
     - With only the core injector cut (its drain moved off x), the block still started at all six points (7.7 to 17 us from off, in a fault run before the Miller capacitor went from four units to three), and the fault did not fail settling_from_off. ``test_core_injector_alone_cut_reads_bad`` keeps the case as a listed miss. The bias cell's kick and the second-stage sink start the core on their own there.
     - medium
     - The fault startup_removed cuts both injectors. Whether the core injector is needed at all (H8 found the core held off at ss, 1.65 V on the second sketch) is a question for the layout step.
     - startup_removed (above).
   * - B5
     - With the Miller capacitor at a tenth, the core rings during the seed's ramp, and the loop bench found no operating point at two of six points, so the fault compensation_shrunk read as an error, not a catch.
     - medium
     - The loop bench's seed deck holds the loop stable with a 5 pF bench capacitor from o1 to LPO. It changes no operating point.
     - compensation_shrunk (above).

   * - B6
     - With source stepping tried before gmin stepping in every seeded bench, the startup bench at fast_hot 3.3 V found its operating point 11.6 uV (1.0408175 against 1.0408059 V) from the one that gmin stepping finds, and its run from off ended 0.079 mV from it, where the default order reads 0.0005 mV. signoff then refused the figure as one that may lack its unit prefix, and the fault startup_removed could catch nothing.
     - medium
     - Only the psr bench takes source stepping first (``--source-first``), where every mismatch sample at fast_hot 1.65 V reached source stepping anyway after gmin stepping had failed. Why two solving paths land 11.6 uV apart at reltol 1e-5 is open.
     - supply_rejection_mismatch and the startup rows in the bandgap run, which keep their figures of the default order.
   * - B7
     - A single operating point at 27 C, started from a converged point of the same block at another code, failed Newton at fast_hot: codes 12 and 10 needed gmin or source stepping (49 and 19 s), and the trim bench at fast_hot stepped through its codes for 413 s where typical takes 30 s. From the corner's temperature to 27 C a single operating point needs stepping too, while a ``dc temp`` sweep carries each point on to the next without it. A study that sweeps the code by one source (``benches/studies/trim_code_sweep.sp``, ``doc/studies/trim_code_sweep.txt``) at fast_hot 27 C stopped at code 12 going up from 8. Going up to 11 and down from 8 it ran, and the ladder's top t15 sat at one of two levels 42.5 uV apart, 1.0576645 V at codes 3, 7, 8, 9, 10 and 11 and 1.0576221 V at codes 0, 1, 2, 4, 5 and 6, at reltol 1e-5 and at 1e-7 alike (at 1e-5 code 8 also took the lower level going down). VREF followed its tap within 0.2 uV. The trim bench's uneven steps at fast_hot (2.1455 and 2.2286 mV against 2.1873 mV at typical) come from these two levels. So at that corner the core has two operating points whose ladder current differs by about 4e-5; what holds it in either (a state of the amplifier or the start-up circuit is a candidate) we have not found.
     - medium
     - The temp bench bridges from the corner's temperature to 27 C by a ``dc temp`` sweep in steps of at most 5 C, and bisects over the codes (at most five operating points, not 16), each from the bridge's point. Each stage still falls back on the stepping options of the seeded driver, and the log counts them. The trim bench tries source stepping first, which cut its fast_hot run from 413 to 148 s with the same figures. Why a change of code at fast_hot throws Newton off, and which of the two points is the block's, is open; 40 uV is under 2 % of a trim step, and the trim rows hold.
     - drift at the three corners in the temp runs, and the stepping counts in each run's log.
   * - B8
     - The trim target first lay at the code where VREF has zero slope at 27 C (from 17 to 37 C). VREF bends down at both ends of -40 to 125 C, so that point lies about 1.1 mV below the best box, every sample was trimmed about half a code short (code 6.31 against 6.80 at typical), and drift_mismatch read 44.86 ppm/C at worst over 40 samples, past the limit of 40.
     - high
     - The sizing code sets the target at the fractional code where the typical design has VREF equal at -40 and 125 C (zero slope over the box), 1.043164 V at code 6.80, and writes it to ``pegref/blocks/bandgap/trim_target.inc``.
     - drift_mismatch on the schematic: 37.47 ppm/C at worst (F2), and ``tests/test_bandgap_sizing.py`` for the target's interpolation.
   * - B9
     - ngspice 45 keeps a ``meas`` result to seven significant digits, so a drift worked from ``meas`` results in a control script differs from the full values by up to about 0.006 ppm/C (8.1594 against 8.1622 ppm/C at typical).
     - low
     - The drift rows read the control script's figure; the numpy reduction prints its own beside it, and the extrema it compares come from ``vecmax`` and ``vecmin``, printed with 12 digits.
     - ``test_measure_deck_keeps_seven_digits`` in ``tests/test_tempbench.py``.
   * - B10
     - The faults measure_out_of_interval and missing_vector must fail drift, but each leaves the temp bench no figure to print (a ``find`` past the curve and a vector of a node that does not exist are ngspice errors), so every run under them is void. signoff takes a void run for no catch and reported "no item of spec:drift/schematic went from pass to fail" for both.
     - medium
     - The bench is not changed to print a figure it cannot measure. Each fault runs an own test of the patched deck as its command (``tests/test_temp_faults.py``, on a stand-in circuit of resistors and diodes), which passes on a clean copy and fails under the patch.
     - The faults check of the bandgap run, and the 'tool:' rows of both faults on ``signoff/pending``.

Findings while building the controller (C1 to C4)
-------------------------------------------------

These came up in step 6, from runs of the cosim bench and the study ``benches/studies/clock_edges.sh`` on this tree.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - A pulse source as the clock, read through ``adc_bridge`` at a 0.5 us time step: ngspice skipped the end of the 1 ns rise at 8 of 72, 16 of 90 and 12 of 112 edges (0.8, 1.0 and 1.25 MHz), so the controller saw those edges up to 32.3 ns late. A late edge would sample EN_REQ, which rises 10 ns after it, one period early.
     - medium
     - The clock is a digital oscillator (``d_osc``), whose edges fell exactly at (k + 0.5) periods in the same study. A smaller time step would bound the delay too, but every run of the block would pay for it.
     - ``doc/studies/clock_edges.txt``, and the own row sequencer_ready_edge, which holds READY within a quarter period of 78 periods less 10 ns.
   * - C2
     - ``dac_bridge`` edges of 1 ns into the block's EN and TRIM pins: at typical 3.3 V and 1 MHz the transient stopped 1 ns after the first clock edge, where the trim register loads code 8, with "Timestep too small" on t15, which floats while the block is powered down. The seeded driver's second attempt failed the same way, and the four with other stepping options stopped with "Too many iterations without convergence".
     - medium
     - The bridges switch in 10 ns (``.param edge`` in the deck). With 5 ns the first attempt stopped the same way on a node of R2, and the second, from the seed's last point, ran with READY 2.5 ns earlier, so 10 ns keeps some distance from the failure.
     - Each of the 15 cosim runs of the bandgap run ran at its first attempt.
   * - C3
     - In a first version of the deck, not kept, a behavioural source written ``v={force * vdd} + {1 - force} * v(en_ctrl)`` held EN at a constant level far below VDDA after ``alterparam force = 0``, whatever the controller drove. At 3.3 V the block then stayed off and READY came with VREF near 0 V, while at 1.65 V the same level half ran the block.
     - high
     - The expressions go without braces (``v=force * vdd + (1 - force) * v(en_ctrl)``), and the stand-in test checks VREF against a hand figure at both clocks.
     - ``tests/test_cosim_bench.py`` (ready_error_mv within 2 % of 1040 mV times exp(-76 T / 10 us) on a stand-in block).
   * - C4
     - A ``d_cosim`` library that does not load leaves the controller's outputs at zero and the transient runs on, and ngspice exits 0, so the seeded driver passed the run on with only ``vref_op`` printed.
     - medium
     - The driver counts "failed to load simulation binary" and "Cannot open shared library" as a failed analysis, so the run fails.
     - ``test_missing_library_fails_the_run`` in ``tests/test_cosim_bench.py``.

Findings while building the rppd array and the own checks
---------------------------------------------------------

These came up in step 2, from runs on this tree.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - signoff builds its faults side by side. The kit's PCell library writes preprocessed modules into TMPDIR under fixed names and deletes them, so two KLayout runs at once can lose each other's file. One primitives run failed the fault dummy_removed this way, with a FileNotFoundError for ``rfnmos_code.py`` and "SG13_dev library is not loaded".
     - high
     - Every KLayout run that make or ``pegref.views`` starts gets a TMPDIR of its own.
     - The faults check of the primitives run, which built its four faults at once and caught all four.
   * - P2
     - The rppd PCell draws 0.5 um without a word for a width or length under 0.5 um, and shapes off the 5 nm grid for an off-grid size. Single PCells at w = 0.495 um failed Sal.c and at w = 0.501 um the grid checks, and l = 0.495 um came out 0.5 um long.
     - medium
     - ``rppd_array`` refuses such sizes before anything is written.
     - The refusal tests in ``tests/test_rppd_array.py``, with cases just past and just at each limit.
   * - P3
     - The "c" extraction carries no wire resistance. Interleaving spreads the ten R1 segments over the whole 220 um row, so their Metal2 links are the longest per ohm, and the trim segments carry almost no wire.
     - low
     - 2 um Metal2 tracks, one per group in each channel, and the south channel in the reverse order of the north one, so every unit's stubs add up to the same length.
     - ``test_wiring_adds_little_to_any_tap_ratio``: at most 0.0504 % on a tap ratio at the high metal corner with RL at 24 units, against 0.1 % for rppd_ratio and 0.05 % in the test, which stands as a listed miss.
   * - P4
     - In a run of the kit's DRC deck (table metal1) on two 1 um wide Metal1 bars 0.2 um apart over 3 um, M1.e was not flagged, while a 1 um bar beside a 0.2 um line at the same space was.
     - medium
     - The own wide-line measurement uses KLayout's edge separation check, which has no shielding, and applies 0.22 um beside Metal1 wider than 0.3 um at any run.
     - ``tests/test_checks.py`` (two wide lines 5 nm under and at each rule) and wide_metal_space on ``primitive_tile``. The kit deck itself is not changed.

Findings while building the thick-oxide and cmim primitives
-----------------------------------------------------------

These came up in step 3, from runs on this tree.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The plan sizes the input pair at about 200 um2 per device for an offset sigma near 0.5 mV. That is the sigma of one device (7 mV um over sqrt(200 um2)). The offset is the difference of two devices, so ``pair_bg`` at 200 um2 per device reads 0.75 mV sigma (2.24 mV at 3 sigma of 40 samples in the primitives run). At about 15 ppm/C per mV of offset after trim, the 2.5 sigma sample then costs about 28 ppm/C, against the 19 ppm/C of the drift budget.
     - high
     - None in step 3, because pair_offset_mismatch (3 mV) holds. The bandgap sizing of step 4 must take the pair's offset from the measured sigma, and about 400 um2 per device brings it to 0.5 mV.
     - pair_offset_mismatch in the primitives run, and drift_mismatch on the schematic in step 4, pending.
   * - S2
     - ``mirror_bias_nmos`` mirrors 0.9 uA, and at that current the kit's longest gate leaves 0.8 to 0.95 % sigma on the K = 2 outputs. The worst of 40 samples read 2.23 % in the primitives run against 3 % for mirror_ratio_mismatch, and a first sizing with 2 x 10 um units read 3.31 %.
     - medium
     - Units of 4 x 10 um. More units or a wider gate changed little in our runs, so the sizing of step 4 should raise the bias current if it needs more margin.
     - mirror_ratio_mismatch in the primitives run.
   * - S3
     - With resistance extraction Magic writes every net in pieces named NET__<suffix>. The matching check compared whole net names, so on an rc netlist every dummy counted as missing.
     - high
     - The check joins the pieces of a net before it compares.
     - ``test_net_pieces_of_resistance_extraction_are_one_net`` and matching_structure on the rc-extracted ``primitive_tile`` in the primitives run (0 missing).
   * - S4
     - ``primitive_tile`` renamed each child's well net to a port of its own in the netlist (``pass_tree_NW``), but copied the dummy and ring nets of the pin list unchanged, so the check read 66 missing dummies on the tile.
     - high
     - The tile's pin list takes the same port names as its netlist.
     - ``test_well_nets_take_the_tile_port_name`` and matching_structure in the primitives run.
   * - S5
     - ``benches/primitives/rppd.sp`` started its worst tap error at a constant 0, so a failed tap reading could have left 0 to print. The mirror bench showed that behaviour with vectors set from constants.
     - medium
     - The worst starts from tap 0's own error, so a missing node leaves it undefined and voids the run.
     - ``test_missing_tap_voids_the_run``.
   * - S6
     - A high-gain loop in the netlist (gain 1e12) that was meant to null the pair's drain currents found no operating point on the extracted ``pair_bg``, or settled at a 153 V offset.
     - medium
     - The pair bench searches the gate difference by secant steps in its control script, at most 12, and prints the offset only where the drain currents agree within 1e-6.
     - ``tests/test_pair_bench.py`` (planted gate steps of 0.21, 1 and 50 mV read back with their sign).
   * - S7
     - signoff refuses a lone-max figure that looks as if it lacks a unit prefix. The pair's systematic offset is printed in mV and would be refused between about 2e-5 and 6.3e-3 mV, a range that a later layout can land in.
     - low
     - The pair bench lists ``offset_mv`` in ``as_printed``, which its unit warrants.
     - pair_offset in the primitives run.
