Bandgap reference
=================

The bandgap is an amplifier-driven delta-VBE cell. Three PMOS sources on the upper bus (MP1, MP2, MP3 of ``mirror_bg_pmos``) feed three branches. Branch 1 runs through node x into Q1 (4 npn13G2 instances, collector tied to base), branch 2 through node y, R1 and node c2 into Q2 (96 instances), and both emitters meet at node l over the lift resistor RL. Twice RL equals the ladder above Q3 (R2 and 15 trim segments), so x sits level with t15 at every corner, and MP3 sees the drain voltage of MP1, which the loop holds against VDDA (finding H13). The amplifier holds x equal to y, so I R1 = VT ln 24 and the branch current is PTAT. Branch 3 runs MP3 into the top of the ladder (t15), down the 16 trim taps and R2 to Q3 (4 instances) at c3. VREF is taken from the selected tap through the pass tree, whose n-wells sit on t15. A fourth source (MPI) delivers IPTAT.

Every device is a matrix cell of the primitives (``pegref.cells``), and ``pegref/blocks/bandgap/netlist.py`` writes the block from their subcircuits only, with no multiplier and no ideal element. ``make`` writes ``build/netlist/bandgap.spice`` and ``build/netlist/bandgap_core.spice``.

Ports
-----

============  ==================================================================
port          description
============  ==================================================================
VDDA          supply, 1.65 to 3.3 V
VSSA          ground
VREF          reference output, from the tap that TRIM[3:0] selects
IPTAT         PTAT current out of MPI, into a diode-connected NMOS of the bias tree
EN            high runs the block, low powers it down
TRIM3..TRIM0  trim code at VDDA levels, code 8 in the middle
LPO, LPI      ``bandgap_core`` only: amplifier output and upper bus, not joined
============  ==================================================================

The inner nets that the benches probe are bus, bn, x, y, c2, l, c3, t15 and o1. In ``bandgap_core`` the upper bus is the port LPI and the second-stage output LPO, so the net bus exists only in ``bandgap``.

Amplifier and bias
------------------

The first stage is ``pair_bg`` with x on GA and y on GB, and a PMOS mirror load (``mirror_load_pmos``) whose output is o1. The second stage is four PMOS units on o1 that drive the upper bus against the SINK output of ``mirror_bias_nmos``. It has the load's current density at twice the load current, so it adds no systematic offset. The Miller path is RZ (rppd, from o1) in series with ``cmim_miller`` (to the second-stage output, LPO on the core).

The tail and the sink come from a beta-multiplier of their own: ``mirror_bm_pmos`` (PD diode over BM, PO into BN) and ``mirror_bias_nmos`` (BN diode, BM with K = 4 and RB under its source BMS). The bias therefore does not follow the upper bus, which removes the second loop of finding H1.

Start-up
--------

The bias cell starts from the node kick. Nine weak PMOS units in series (0.3 by 10 um, gates on the inverted EN) pull kick up, and three BN-gated NMOS units pull it down once the bias runs. While kick is high an NMOS from PD to BN feeds the bias cell. The pull-up current is the only static cost of the start-up: the sizing run (``doc/bandgap_sizing.txt``) read 0.339 uA at typical 3.3 V, 0.394 uA at slow_cold 3.3 V, 0.273 uA at fast_hot 3.3 V, and 0.057 and 0.051 uA at slow_cold and fast_hot 1.65 V. It is part of every supply current figure below.

The core starts from the node sense. A PMOS unit gated by the upper bus pulls sense up against one BN-gated NMOS unit, so sense is low while the core is off and the bias runs (finding H8). While sense is low a weak PMOS injects current into x, which turns the pair, o1 rises, the second stage lets go, the sink pulls the upper bus down and the sources start. Once the branches pass about a third of their current the sense PMOS wins and the injector turns off.

Power-down and trim
-------------------

With EN low, PMOS switches pull the upper bus, PD, o1 and sense to VDDA, and NMOS switches on the inverted EN pull BN and kick to VSSA. Every source, the bias cell and both start-up paths are then off. Each trim bit passes two CMOS inverters: S<k> is the inverse of TRIM<k> and drives the odd-side switches of level k of the pass tree, S<k>B is its inverse again and drives the even side. Code 0 selects T0 and code 15 selects T15.

These devices are the switch cells of the matrix: ``switch_pmos`` (second stage, EN pull-ups, sense, EN inverter), ``trim_pmos`` and ``trim_nmos`` (trim inverters), ``switch_nmos`` (EN pull-downs, EN inverter, sense sink, kick sense, bias injector) and ``switch_weak_pmos`` (core injector and the kick pull-up).

Sizing
------

``python -m pegref.blocks.bandgap.sizing`` computes the sizing from device facts that it simulates on the kit models (cornerHBT.lib, cornerMOShv.lib, cornerRES.lib, one thread a run, each in its own temporary folder). It writes ``pegref/blocks/bandgap/parameters.py``, from which ``pegref.cells`` takes the bandgap's matrix points, and then runs the transistor-level checks. It also writes ``pegref/blocks/bandgap/drawn_ratios.inc``, the drawn rppd ratios that the benches need (RL, R2, RB and RZ over R1, one trim segment over R1, and those of ``rppd_narrow``), which both signoff configurations include in every simulation, so no deck types a ratio. ``--no-check`` sizes and writes these two files only.

==================  ====================================  ====================================================
quantity            value                                 reason
==================  ====================================  ====================================================
N, M                24, 4                                 lower R2/R1 and offset gain, HBT mismatch inside the trim range
delta VBE at 27 C   84.14 mV (kT/q ln 24 = 82.20 mV)      simulated, 1:24 at 0.75 uA a unit
R1                  27.68 kohm (10 units of 1 x 10.5 um)  VT ln 24 / I at 3 uA
branch current      3.04 uA at 27 C                       delta VBE over R1
RL                  66.4 kohm (24 units)                  2 RL level with R2 and 15 taps, 0.404 V lift at 27 C
trim tap            3.88 um wide, 719 ohm, 0.026 R1       2.19 mV steps, 32.8 mV range
R2                  121.8 kohm (44 units)                 zero slope at 4.571 R1 from the simulated slopes, tap 8 at 4.608 R1
RB                  83.0 kohm (30 units)                  1.05 uA in BN at 27 C, within 20 % of 0.9 uA
input pair          16 units of 6 x 5 um a device         480 um2, sigma(Vos) 0.48 mV scaled from S1
second stage        4 units of 4 x 8 um                   the load's current density at twice the load current
RZ                  110.7 kohm (40 units)                 1.6 / gm6, gm6 = 14.26 uS
Miller capacitor    4.06 pF (3 units of 30 x 30 um)       fewest units with 60 degrees at every point
==================  ====================================  ====================================================

The slope of VBE (PTAT bias) is -1.346 mV/K and that of delta VBE 0.2944 mV/K at 27 C, 7.5 % above k/q ln 24. R2 is an even number of units, because the rppd array interleaves even groups only, so the middle tap sits 0.037 R1 above the zero-slope ratio (about 1.4 trim steps).

RZ was set from a sweep at 5.4 pF on the transistor-level core (12, 26, 40 and 64 units). At 2.5 / gm6 (64 units) the zero falls below the crossover, and the margin read 99 degrees at 600 kHz. At 40 units (1.6 / gm6) it read 79 to 90 degrees, and with the capacitor at one tenth -27 to -18 degrees. The sizing code then takes the fewest 30 um units of ``cmim_miller`` that keep 60 degrees at every point. With RL at 24 units two units gave 51.5 degrees at the worst point and three 68.8 degrees, so the block draws three (4.06 pF). Its full run, with the table of checks, is in ``doc/bandgap_sizing.txt``.

The input pair follows S1 of the review table. 0.75 mV of sigma at 200 um2 per device scales to 0.48 mV at 480 um2. The primitives run on the redrawn pair read 1.02 mV at 3 sigma of 40 samples for pair_offset_mismatch, which is 0.34 mV of sigma.

Results on the schematic
------------------------

The figures below come from ``signoff run signoff/bandgap.toml`` on this tree on 26 December 2026 (the bandgap run), with ``layout = ""``, so every row is judged on the schematic netlists. Each bench has 5 pF on VREF, IPTAT into a diode-connected 8 x 10 um sg13_hv_nmos, code 8, ``reltol=1e-5`` and the fallback off (``optran 1 1 1 0 10u 0``). The typical corner runs at 27 C, slow_cold at ss, -40 C and fast_hot at ff, 125 C, each at 1.65 and 3.3 V where the row asks for both.

==============  ==========  ========  ===========  ==========  ===========  ============  ==========
point           VREF (V)    IDDA      phase        PSR at      settling     settling      IDDA with
                            (uA)      margin       1 kHz       from off     from on       EN low
                                      (deg)        (dB)        (us)         (us)          (nA)
==============  ==========  ========  ===========  ==========  ===========  ============  ==========
typical 1.65                          74.7         -85.3       10.8         4.5           0.0006
typical 3.3     1.045791    19.40     75.3         -84.8       5.7          7.5           0.0098
slow_cold 1.65  1.048158              80.5         -84.9       18.0         4.5           0.00006
slow_cold 3.3               14.31     81.3         -84.3       8.5          9.0           0.0001
fast_hot 1.65   1.040806              68.8         -90.8       10.0         4.4           0.83
fast_hot 3.3                27.95     68.8         -85.8       6.9          2.7           1.69
==============  ==========  ========  ===========  ==========  ===========  ============  ==========

VREF is the operating point at code 8 (row operating_point, at the corner's own supply), IDDA the supply current at 3.3 V (row supply_current). Both forced-state runs end on the operating point to within 0.0005 mV from 100 to 200 us (rows settling_from_off and settling_from_on), and the settling times are those after which VREF stays within 10 mV. The line change over 1.65 to 3.3 V reads 0.0094 mV at typical, 0.0076 mV at slow_cold and 0.0118 mV at fast_hot, and the largest step between neighbouring 10 mV points 0.0002 mV.

Against the limits and the project's targets:

- supply_current: 27.95 uA against 50 uA, 22.05 uA of margin, and 2.05 uA under the 30 uA target. The kick pull-up's 0.273 uA is part of it.
- phase_margin: 68.8 degrees against 50, 18.8 degrees of margin, and 8.8 over the 60 degree target.
- supply_rejection: -84.3 dB at worst (slow_cold 3.3 V) against -60 dB, 24.3 dB of margin, and 14.3 dB under the -70 dB target.
- settling: at most 18.0 us (slow_cold 1.65 V, from off) against the 50 us target and the 60 us that READY needs (goal startup_settle_us), so 32.0 us under the target, and the error at most 0.0005 mV against 10 mV.
- line_change: 0.0118 mV against 10 mV. The vdda bench lists it in ``as_printed``, because signoff reads a figure this small in mV as one that may lack its prefix.
- operating_point: 1.0408 to 1.0482 V inside 0.9 to 1.4 V, 0.141 V from the lower limit.
- power_down_current: 1.69 nA against 100 nA at 3.3 V, and the own row power_down_current_low_supply 0.83 nA against the same 100 nA at 1.65 V.
- iptat_line_change (own row): IPTAT moves 0.076 % at typical, 0.053 % at slow_cold and 0.158 % at fast_hot over 1.65 to 3.3 V, against 0.5 %, so 0.342 % of margin. IPTAT is highest at 1.65 V, where the upper sources run nearest their knee.
- untrimmed_spread (stretch): sigma over mean of VREF at code 8 is 0.00765 over 40 samples, so 3 sigma is 2.3 % against 1 %. The plan expected about 1.7 % at M = 4.
- sequencer_ready_error, sequencer_clock_error, sequencer_ready_time and sequencer_clock_time: the controller in ``d_cosim`` raises READY at most 97.496 us after EN_REQ (2.504 us of margin at 0.8 MHz) with VREF at most 0.044 mV from its operating point (9.956 mV of margin), at three corners, at 0.8 and 1.25 MHz and at 1.65 and 3.3 V (``doc/controller.rst``).
- supply_rejection_mismatch (stretch, below): -59.2 dB at the worst of 40 samples against -60 dB, missed by 0.8 dB. Half of the samples are above the -70 dB target.

The faults compensation_shrunk (the Miller capacitor at a tenth of its plate area) and startup_removed (both injectors cut) are caught on the schematic items of phase_margin and settling_from_off. The fault ready_count_short (a count of 10) is caught on the schematic item of sequencer_clock_error. At a tenth of the capacitor the sizing run read -34.0 to -42.4 degrees (``doc/bandgap_sizing.txt``).

Supply current
--------------

The sizing run reads the kick pull-up's current at its top unit and the core injector's at its drain. The pull-up draws 0.339 uA at typical 3.3 V, 0.394 uA at slow_cold 3.3 V and 0.273 uA at fast_hot 3.3 V, and 0.057 and 0.051 uA at 1.65 V (slow_cold, fast_hot). The injector is off at every point (below 1 pA). At fast_hot 3.3 V the 27.95 uA of the dcop bench are the three core branches and IPTAT (4.47 uA each in the sizing run), the beta-multiplier's two branches, the tail and the second stage, and the 0.273 uA of the pull-up, 1.0 % of the total. The pull-up is largest against the total at slow_cold 3.3 V, 0.394 of 14.31 uA (2.8 %).

Supply rejection
----------------

The loop holds the current of MP1 against VDDA, so of the upper sources' output conductance only the difference between MP3 and MP1 reaches the ladder. With x level with t15, MP3 and MP1 share one drain voltage, and at fast_hot 1.65 V, where both sit 0.142 V above their saturation voltage, MP3 reads 78.83 nS against 79.44 nS for MP1 (two units each). That gives the -90.8 dB of the nominal design.

Under mismatch that cancellation is no longer exact. The study ``benches/studies/psr_knee.sh`` runs the psr bench's circuit from the folders of the mismatch runs, with the operating points of the upper sources printed (``benches/studies/psr_knee.sp``, schematic only). We ran it on the nominal point and on samples 1 and 17 of the bandgap run at fast_hot 1.65 V.

============  =========  =========  =========  ============  ============  ============
run           MP1 gds    MP2 gds    MP3 gds    MP1 above     MP2 above     MP3 above
              (nS)       (nS)       (nS)       VDSAT (mV)    VDSAT (mV)    VDSAT (mV)
============  =========  =========  =========  ============  ============  ============
nominal       79.44      79.44      78.83      142.1         142.1         142.7
sample 1      74.13      74.49      68.81      146.7         146.4         152.6
sample 17     96.82      98.15      90.00      128.8         128.2         134.1
============  =========  =========  =========  ============  ============  ============

The loop holds x equal to y, so a change of I2 takes a change of I1 that is k = (re + R1) / re times larger, with re = VT / I the emitter resistance of each bank (7.59 kohm at 4.52 uA and 125 C) and R1 = (y - c2) / I2 (25.45 kohm in sample 17), so k = 4.35. Solving the two branches for the common gate swing leaves MP3's current moving by g3 - (k g2 - g1) / (k - 1) per volt of VDDA, and VREF by that times the ladder below tap 8 and re3 (124.9 kohm). In sample 17 that is 90.00 - 98.55 = -8.55 nS, 1.07 mV/V or -59.4 dB by hand, against -59.18 dB simulated. In sample 1 the same hand calculation gives -62.8 dB against -67.2 dB simulated, so at lower levels other terms, such as the amplifier's own mismatch, take part.

The worst sample is therefore set by the spread of output conductance among MP1, MP2 and MP3 at the knee. Near 130 to 150 mV above VDSAT their conductance falls by about 1.3 nS per mV of headroom, and the headroom differs by 5 to 6 mV between MP2 and MP3 in these samples: t15 sits 5.0 to 5.6 mV below x (VBE and resistor mismatch between Q1 with RL and Q3 with the ladder), and the threshold mismatch of the sources moves VDSAT. MP2's share enters with the weight k / (k - 1) = 1.3. To hold every sample under -70 dB the uncancelled conductance must fall about 3.4 times. The direct way is more headroom at fast_hot 1.65 V, where the sources run at about 0.62 V of overdrive with W/L = 1 a branch: four units a branch instead of two would lower VDSAT by about a factor of 1.4, roughly 0.13 V more headroom, where the conductance is lower and flatter. That would add about 0.8 pF more of gate on the upper bus, so the Miller capacitor would have to be sized again. We have not simulated it.

Start-up transient
------------------

At slow_cold 1.65 V the run from off stopped with "Timestep too small" at 0.279 us in an HBT's self-heating while the core was still off (finding H14). The study ``benches/studies/startup_integration.py`` ran the startup bench at the six points with ngspice's default step control (trapezoidal, trtol 7), with trtol = 1, with gear integration and with reltol 1e-6 (``doc/studies/startup_integration.txt``). Every variant but the default finished at all six points, and all four agree where they finish: the errors to within 0.2 nV, the settling times within 0.3 % for trtol = 1 and reltol 1e-6 and within 1.0 % for gear, which settles earlier at every point. The bench takes trtol = 1, which keeps trapezoidal integration and so does not damp ringing as gear does. Summed over the six points it took 191 s against 183 s for gear and 205 s for reltol 1e-6, and about 18 % more than the default where the default finishes. The sizing code's settling runs take the same option.

Power-down
----------

With EN low at fast_hot 1.65 V the plain operating point fails dynamic gmin, true gmin and source stepping (finding H15), while at 3.3 V it converges. The pd bench therefore sweeps VDDA from 3.3 V down past 1.65 V in 50 mV steps, each point starting from its neighbour, and reads the current at the corner's supply with ``meas ... at=``, so a supply outside the sweep fails the run. The fallback stays off, so every point of the sweep is a converged operating point.

Temperature and trim
--------------------

The ``temp`` bench is the driver ``pegref.analysis.tempbench`` (``doc/analysis.rst``): it bridges the seeded block from the corner's temperature to 27 C by a ``dc temp`` sweep at code 8, bisects over the codes at 27 C for the one nearest the trim target, sweeps that code by ``dc temp`` from 25 C up to 125 C and down to -40 C in 5 C steps, and takes the extrema and the box in an ngspice control script. The trim target is VREF at 27 C at the fractional code where the typical design at 3.3 V has VREF equal at -40 and 125 C, 1.043164 V at code 6.80 in the sizing run (``doc/bandgap_sizing.txt``). Every corner and sample is trimmed to that one voltage, as a production trim at one temperature would be.

The figures below are from ``signoff sim signoff/bandgap.toml temp --schematic --samples 0`` and ``... trim --schematic --samples 0`` on this tree, 26 December 2026. The trim run still tried gmin stepping first; with ``--source-first``, as the bench now runs, fast_hot (the only corner that stepped) printed the same figures. VREF at 27 C is the search's operating point at the chosen code.

==========  ====  ===========  =========================  =========================  ==========  ===========
corner      code  VREF 27 C    VREF max                   VREF min                   drift       numpy drift
                  (V)          (V, at C)                  (V, at C)                  (ppm/C)     (ppm/C)
==========  ====  ===========  =========================  =========================  ==========  ===========
typical     7     1.0436039    1.0436362 at 40            1.0422307 at -40           8.159       8.162
slow_cold   4     1.0425572    1.0425594 at 30            1.0410650 at 125           8.685       8.687
fast_hot    8     1.0423554    1.0423568 at 30            1.0408059 at 125           9.018       9.018
==========  ====  ===========  =========================  =========================  ==========  ===========

The curves at every 15 C, in V at the chosen code (typed out by ``benches/studies/temp_table.py`` from the folders of the same run):

========  ============  ============  ============
temp (C)  typical       slow_cold     fast_hot
========  ============  ============  ============
-40       1.0422307     1.0414373     1.0412610
-25       1.0427227     1.0418738     1.0416903
-10       1.0431049     1.0421999     1.0420100
5         1.0433816     1.0424197     1.0422243
20        1.0435563     1.0425368     1.0423368
35        1.0436323     1.0425543     1.0423507
50        1.0436125     1.0424753     1.0422691
65        1.0434997     1.0423024     1.0420948
80        1.0432983     1.0420403     1.0418319
95        1.0430195     1.0417010     1.0414909
110       1.0427027     1.0413265     1.0411075
125       1.0424871     1.0410650     1.0408059
========  ============  ============  ============

drift is the row's figure, from the control script's ``meas``; numpy drift is the post command's, from the raw file. They differ by ngspice's seven-digit ``meas`` results (``doc/analysis.rst``). The script's and numpy's extrema agree to 0 uV at every corner (extrema_agreement, limit 1 uV), and the largest step between neighbouring points is 0.156 to 0.177 mV. The margin to the limit of 40 ppm/C is 31.0 ppm/C at worst (fast_hot), and every corner meets the project's target of 12 ppm/C, by 3.0 ppm/C at worst. slow_cold and fast_hot bend down from a top near 30 C, typical from 40 C.

The drift of the typical run, worked by hand from its printed points: VREF at 27 C lies 0.4 of the way from 25 C (1.0435924415 V) to 30 C (1.0436177464 V), 1.0436025635 V. The box is 1.043636214 - 1.042230725 = 1.405489 mV, and 1.405489e-3 / (1.0436025635 x 165) x 1e6 = 8.1622 ppm/C, which is the numpy figure. With the extrema and VREF at 27 C rounded to seven digits, as ``meas`` keeps them, (1.043636 - 1.042231) / (1.043603 x 165) x 1e6 = 8.1594 ppm/C, the row's figure.

At fast_hot the operating points at codes 12 and 10 each needed gmin or source stepping (three analyses each, 49 and 19 s) after their first Newton run failed, although each started from the bridge's converged point at code 8. The other corners needed none, and a run took 20 to 30 s at typical (finding B7).

The 5 C step was checked once against finer ones at typical with ``benches/studies/temp_step.sh`` on the typical run's folder (``doc/studies/temp_step.txt``): the extrema at 5, 2.5 and 1 C lie within 0.07 uV of each other (VREF max 1.043636214, 1.043636213 and 1.043636279 V, the last at 39 C instead of 40 C; VREF min 1.042230722, 1.042230720 and 1.042230723 V at -40 C), and the drift is 8.15937 ppm/C at all three. The curve takes 4.8, 6.5 and 14.6 s of the run.

Trim bench (VREF at each of the 16 codes at 27 C, one ngspice run of 16 operating points):

==========  ===========  ===============  ===============
corner      range (mV)   largest step     smallest step
                         (mV)             (mV)
==========  ===========  ===============  ===============
typical     32.810       2.1873           2.1873
slow_cold   32.813       2.1876           2.1876
fast_hot    32.805       2.2286           2.1455
==========  ===========  ===============  ===============

The margins are 2.81 mV to the range's 30 mV, 0.271 mV to the step's 2.5 mV and 1.95 mV to the monotonic row's 0.2 mV. At fast_hot 27 C the steps spread by 4 %: the block has operating points about 40 uV apart at one code there, and which one Newton lands on depends on where it starts (finding B7, whose cause is open).

Drift over 40 mismatch samples
------------------------------

``signoff sim signoff/bandgap.toml temp --schematic --corner typical --samples 40`` on this tree, 26 December 2026 (the run the drift_mismatch row repeats): drift 7.52 to 37.47 ppm/C (sigma 5.46), codes 0 to 15, worst sample 7 at code 4. That meets the limit of 40 ppm/C with 2.53 ppm/C of margin, and misses the project's target of 12 ppm/C in 20 of the 40 samples.

A one-temperature trim sets VREF at 27 C, not the slope. A sample's error in the slope comes from every term that shifts VREF by a voltage that does not scale with absolute temperature, since the trim cancels it by moving the PTAT part. From each sample's curve and its nodes at 27 C at the chosen code, we took the error of the zero-slope VREF against the target and fitted it to the amplifier's offset x - y (``benches/studies/drift_terms.py``, whose output on the run above is ``doc/studies/drift_terms.txt``). The zero-slope VREF is VREF at 27 C minus the box slope times the ratio of one code's step to one code's change of slope, about 292 C, both taken from the sample's own I3 R1 curve. The fit gives:

- amplifier offset: the zero-slope VREF moves by -5.7 times x - y. x - y has a sigma of 0.50 mV over the samples (the pair is sized for 0.48 mV; with the load mirror at 8 units, run 3 below, it fell to 0.47 mV), so this term has a sigma of 2.8 mV. Sample 7 holds -1.16 mV, the largest.
- the rest (HBT and resistor mismatch of the core, not split further): a sigma of 1.9 mV.
- together a sigma of 3.4 mV. In this run a sample reaches 12 ppm/C at a box slope of about 9 uV/C (9.5 uV/C read 12.25 ppm/C, 8.3 uV/C 11.38 ppm/C), which is 2.6 mV of this error, so about half the samples miss the target, as the run shows. Meeting it at every sample (3 sigma) would take a sigma near 0.87 mV, a quarter of today's, which no area within the plan gives; a second trim temperature or a chopped amplifier would.

Attempts on the same 40 samples (seeds) at typical, each a full temp run:

======  ========================================================================  ==============  ==========
run     design                                                                    worst drift     sigma
                                                                                  (ppm/C)         (ppm/C)
======  ========================================================================  ==============  ==========
1       trim target at the code of zero slope from 17 to 37 C (1.042097 V)        44.86 (fail)    not kept
2       target at zero slope over -40 to 125 C (1.043164 V), the design           37.47           5.46
3       as 2, load mirror 8 units a device, second stage kept at 4 units          27.47           4.48
4       as 2, load mirror 8 units, second stage 16 units, RZ and Miller kept      30.10           5.04
======  ========================================================================  ==============  ==========

Run 1 was the bench's first run; VREF bends down at both ends, so zero slope at 27 C sits below the best box, and it left every sample about half a code short (code 6.31 against 6.80 at typical). The sizing code now sets the target from the box (``BOX_C`` in ``pegref/blocks/bandgap/sizing.py``). Runs 3 and 4 changed ``LOAD_UNITS`` and ``SECOND_STAGE_UNITS`` in a copy of the tree and are not committed. Run 3 was sized by the sizing code (trim target 1.043145 V); run 4 took run 3's parameters and target with the second stage edited to 16 units in ``parameters.py``. Run 3 has the load at a quarter of the second stage's current density, which moves VREF by 0.8 mV at typical and 2.2 mV at fast_hot 1.65 V in its sizing run. Run 4 matches the densities; its loop bench read 73.7 to 86.4 degrees with RZ and the Miller capacitor of the design, but the sizing code's rule for RZ (1.6 / gm6, 10 units with the fourfold gm6) gave 32 degrees at two Miller units, its sizing run had not finished after 35 minutes and was stopped, and with the upper sources also at 4 units the sizing's loop run failed at typical 3.3 V. So that design would need its loop sized again. Neither reaches the target, so the block keeps the smaller design of run 2.

Faults of the temp bench
------------------------

Four faults guard the temp bench, each a patch in ``tests/cases/faults/`` that signoff plants in a copy of the project. In ``signoff run signoff/bandgap.toml --only faults`` on this tree, 26 December 2026:

- ``hbt_ratio_halved`` (Q2 with 48 instances in the cell matrix, R1, R2 and the trim target kept) read 257.6 to 292.3 ppm/C on the schematic item of drift, caught.
- ``extrema_swapped`` (maximum and minimum exchanged in the numpy reduction) read 1405.5 to 1551.0 uV on the schematic item of extrema_agreement, caught.
- ``measure_out_of_interval`` (the box up to 150 C) and ``missing_vector`` (the upper half reading ``v(xdut.t51)``) voided every run, with ngspice's "find(AT) : out of interval" and "RHS ... invalid". signoff takes a void run for no catch (finding B10), so both now run an own test of the patched deck as their command (``tests/test_temp_faults.py``), and their catch on drift stays on ``signoff/pending``. In the whole ``signoff run signoff/bandgap.toml`` on this tree, 26 December 2026, the two commands exited with 1 and printed "find(AT) : out of interval" and "v(xdut.t51)", so signoff counted both as caught, and the other four faults were caught again with the figures above.

What is open
------------

- Every row waits for the layout of step 5.
- drift_mismatch has 2.53 ppm/C of margin on the schematic, so the rows after extraction (step 5) may cross the limit; the project's target of 12 ppm/C is missed in 20 of 40 samples (``signoff/pending``).
- supply_rejection_mismatch, above.
- The loop bench's seed holds the loop with a 5 pF bench capacitor from o1 to LPO (see below), so a loop that rings on its own still seeds. The sizing run's own seeds have no such capacitor.

Operating points in the benches
-------------------------------

ngspice 45 finds no operating point of this block from its default guess. Two things stack up.

- The kit's npn13G2 cannot be solved by plain Newton iterations when its base is held at its emitter. ngspice starts every VBIC device at its critical junction voltage (about 18 mA), and a lone npn13G2 with all four terminals on ground needs gmin stepping at 27 C, with self-heating on or off. The array's 46 dummies are such devices, so every operating point of the block fell back on gmin and source stepping, and those fail on the amplifier's output o1: with the core off, o1 hangs between two devices carrying leakage only, and source stepping stalled below 0.15 V of VDDA at every corner.
- From any start far from the solution, the loop's gain and the self-biased cells send Newton to NaN in the HBT temperature limiting.

The fixes, each from runs on this tree on 25 December 2026:

- The dummies are drawn but not netlisted (``pegref/primitives/npn_array.py``). Their terminals all sit on VSSA, so LVS drops them from the layout's netlist. ``signoff run signoff/primitives.toml`` still passes LVS on every cell without them in the schematic, and the matching check counts them in the extracted netlist, where they remain.
- Every bench but ``pd`` is a command bench, ``python -m pegref.analysis.seeded SEED BENCH``. The seed deck (``benches/bandgap/powerup.sp``, or ``powerup_core.sp`` for the loop) ramps VDDA in 10 us and settles to 70 us, with a 1 uA bench current into x from 12 to 17 us, so the seed is the on state whatever the block's start-up does. Every node voltage of its last point becomes a ``.nodeset`` of the bench deck. The nodesets only choose where Newton starts. The fallback stays off, so a failed operating point still voids the run. If an analysis fails, the bench deck runs again from the seed's last point, then with ``gminsteps=50`` and ``gminsteps=0`` from either start, and the log names the attempt that ran. The psr bench takes ``--source-first``, which moves ``gminsteps=0`` (source stepping alone) to the front, because at fast_hot 1.65 V every mismatch sample's operating point failed Newton with a NaN in the HBT temperature limiting, then dynamic and true gmin stepping, before source stepping converged. The trim bench takes it too: at fast_hot 27 C, where Newton misses some codes (finding B7), its run took 413 s with gmin stepping tried first and 148 s with source stepping first, and printed the same figures to the last digit. The other benches keep the default order. The cosim bench takes ``--default fclk_mhz=1.0``, which adds that parameter to the bench deck when signoff's header does not set it (a row without a clock in its ``at``), because a deck's own ``.param`` would override the header's. The driver also writes the project's root for ``$ROOT`` in both decks, as signoff does in a deck it runs itself. In a bandgap run of 26 December 2026 with ``--source-first`` on every seeded bench, the startup bench's operating point at fast_hot 3.3 V landed 11.6 uV from the one that gmin stepping finds, and its run from off read 0.079 mV of error against 0.0005 mV, so the two solving paths disagree there by more than the tolerance suggests (finding B6).
- The ``vdda`` sweep starts at the corner's own supply, where the seed was made, and runs to the other end of 1.65 to 3.3 V.
- The ``startup`` deck starts the run from off in power-down, with EN rising in 10 ns, and forces o1 to VDDA with the two buses. Without that, the transient's initial point at slow_cold 3.3 V did not converge.

The kick currents and the seed capacitor are in the seed decks only, and no bench deck holds them, so they choose where Newton starts and change no figure. Two runs show it: ``dcop`` read the same 1.045747 V at typical 3.3 V before and after the kicks went in, and ``loop`` the same 79.3081 degrees at fast_hot 1.65 V before and after the seed capacitor (both on the four-unit Miller capacitor of that day). In the bandgap run of 26 December 2026, 106 of the 107 seeded bench runs converged at their first attempt. The vdda sweep at slow_cold failed its first point from the seed's mean and ran from its last point, the second attempt. Without the dummies and from the seed, an operating point takes about 1 s, where it took 15 to 80 s of stepping before.
