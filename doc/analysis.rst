Point and smoothness checks of swept curves
===========================================

``pegref.analysis.sweep`` judges one swept curve of the bandgap: the swept value x, VREF and the two branch drops I1 R1 and I3 R1 at every point, all in V. A point counts only where branch 1 and branch 3 carry the same current, and the curve counts only when no step between neighbouring points is a hop to another operating point. ngspice accepts sweep points that are no solution and can return an unsettled transient state as an operating point (design review, H10 and H11), and a box method over such a sweep reads the hop as drift or line change (H5). From a curve that passes, the module gives the line change figure (largest minus smallest VREF) and the largest step, both in mV.

``pegref.analysis.vdda`` is the ``post`` command of the ``vdda`` bench. It reads the table that the bench writes with ``wrdata``, runs the checks and prints the figures only when every point is accepted and the curve is smooth::

    .venv/bin/python -m pegref.analysis.vdda "$SIGNOFF_DIR/vdda.dat"

===================  ==========================================  ===========
figure               what                                        row
===================  ==========================================  ===========
``vref_change_mv``   largest minus smallest VREF over the sweep  line_change
``largest_step_mv``  largest VREF step between neighbours        printed
===================  ==========================================  ===========

The figures go to standard output as ``name = value``. The details (point count, worst branch mismatch, where the largest step lies, the VREF range) go to standard error, every line starting with ``vdda:``, because signoff reads both streams as one log and a line of the form ``name = value`` would be taken as a figure.

=========  ====================================================================
exit       meaning
=========  ====================================================================
0          every point accepted, no hop, both figures printed
1          a point rejected or a hop found, each listed on standard error
2          a file that cannot be judged (see below), or no file named
=========  ====================================================================

The wrdata table
----------------

The bench ends its ``dc`` of VDDA with ``wrdata vdda.dat v(vdda) vref i1r1 i3r1``, in exactly this order, with neither ``wr_singlescale`` nor ``wr_vecnames`` set. ngspice 45 then writes one row for each point, and in every row each vector follows its own copy of the sweep scale, so a row holds eight numbers::

     1.6500000000e+00  1.6500000000e+00  1.6500000000e+00  1.0788957465e+00  1.6500000000e+00  5.1039721004e-02  1.6500000000e+00  5.0569506217e-02

The columns are scale, VDDA, scale, VREF, scale, I1 R1, scale, I3 R1. We read VDDA from the second column, and the four scale columns of a row must be the same text, since they come from one scale. The digits follow ``numdgt`` (10 in signoff's runs, 8 by default).

The command refuses, with exit status 2 and a message on standard error:

- a missing file, an empty one, or one that is not ASCII text
- a row of other than eight columns (``wr_singlescale`` gives five, another set of vectors six or ten)
- a field that is not a plain decimal number (a header of vector names, ``nan``, ``inf``, a unit)
- scale columns that differ within a row, or a blank line inside the table (a second block)
- fewer than 3 points, an x that is not strictly monotonic, or one that is not evenly spaced
- a sweep whose ends lie more than one step from 1.65 V and 3.3 V

A sweep from 3.3 down to 1.65 V is accepted.

Point check
-----------

A point is accepted when both branch drops are at least ``BRANCH_FLOOR_V`` and they lie within ``BRANCH_TOLERANCE`` of each other, measured as \|I1 R1 - I3 R1\| over the larger of the two.

=====================  ======  ===========================================================================
constant               value   reason
=====================  ======  ===========================================================================
``BRANCH_TOLERANCE``   5 %     The mirror rows allow 3 % between groups, which a mismatch sample may use. An accepted nominal point agrees within about 0.1 %, and the transient fallback of H11 read 19.6 against 2.23 uA (89 % apart).
``BRANCH_FLOOR_V``     20 mV   Each drop is close to VT ln 24, which is 64 to 109 mV from -40 to 125 C. A core held off reads microvolts, and two tiny drops can agree by chance.
=====================  ======  ===========================================================================

Smoothness
----------

The rule works on the second differences of VREF, s_j = v_(j+2) - 2 v_(j+1) + v_j, on an even grid. A smooth curve bends one way over several points, so its neighbouring second differences have the same sign, or they are both small near an inflection. A hop of height H at one step makes the two second differences around that step +H and -H. A single point off the curve makes +H, -2H, +H, and a sweep that alternates between two operating points flips the sign at every point.

- Inside the curve, a step is a hop when the two second differences around it have opposite signs and both exceed ``HOP_FLOOR_V``.
- At either end only one second difference sees the last step. It is a hop when that second difference exceeds ``HOP_FLOOR_V`` plus ``END_GROWTH`` times its inner neighbour.
- With exactly 3 points there is one second difference, and it must stay under ``HOP_FLOOR_V``.

A straight line and a parabola of any curvature pass, because their second differences are equal. A hop riding on a curved stretch is found once its height exceeds the local second difference plus the floor.

==================  ======  ============================================================================
constant            value   reason
==================  ======  ============================================================================
``HOP_FLOOR_V``     0.5 mV  Points solved by different methods scattered by 40 to 90 uV at reltol 1e-3 and by about 3 uV at 1e-5 (H11), so solver noise stays under it. A 10 mV hop is twenty times larger.
``END_GROWTH``      4       A real bend at the end of a sweep grows towards the end, so its last second difference exceeds the one before. A bend that grows by more than four times per step is not resolved by the sweep and cannot be told from a hop.
==================  ======  ============================================================================

The sweep must resolve its bends. The supply bend we test (VREF rising by 4 mV near 1.65 V with a 50 mV length, as the tail leaves saturation) passes at 10 and 50 mV steps. The same rise over a 20 mV length at 50 mV steps is flagged, so the ``vdda`` bench should step VDDA by 10 mV. A curve that bends sharply inside, with second differences above the floor on both sides of an inflection, is also flagged, and the remedy is again a finer step.

Tests
-----

``tests/test_sweep.py`` covers the module and ``tests/test_vdda_post.py`` the command, 171 cases in all, which pass.

- Smooth curves pass: VREF over -40 to 125 C at 1 degree with steps under 60 uV and second differences near 2 uV (seeded scatter of 1 uV), a straight line, parabolas of both signs and up to 0.5 V/V^2, and the supply bend at 10 and 50 mV steps (at 10 mV also falling, and swept downwards).
- A single hop of 0.45 V and of 10 mV, up and down, as a level shift and as one point off, at the first, second, middle and last step, fails at both grid steps, as do a 10 mV hop in the temperature curve and a sweep alternating by 387 mV.
- Each limit is tested just past and just inside: a reversal at 1.001 and 0.999 times the floor (both signs), each end at 1.001 and 0.999 times the floor plus four times a 1 mV neighbour, three points at the floor (both orders), the branch tolerance at 1.002 and 0.998 times 5 % with either branch the larger, and the branch floor at 0.999 and 1.001 times 20 mV with either branch the lower.
- The largest step at the start and at the end, and the extrema in either order, give the expected figures.
- A transient fallback point (19.6 against 2.23 uA) at either end and in either branch is rejected, a 3 % mismatch is accepted, and a core that is off or a reversed branch rejects every point.
- Through the command: every refused input listed above, a hop and branches apart (exit 1, nothing on standard output), and ends one step off (accepted) or two steps off (refused).

The table in ``tests/cases/analysis/wrdata_vdda.dat`` was written by ngspice 45 from the deck beside it, ``wrdata_vdda.sp``, in which diodes and resistors stand in for the bandgap. A test runs the deck again and compares the output with the committed table byte for byte, and another runs the command on it.

The ``vdda`` bench of the bandgap runs the command at every corner (``doc/bandgap.rst``).

Temperature curve
=================

``pegref.analysis.temp`` is the ``post`` command of the ``temp`` bench. It reads the bench's binary raw file with spicelib's raw reader (``spicelib.RawRead``), runs the point checks and the hop rules of ``pegref.analysis.sweep`` over the whole curve, finds the extrema of VREF from -40 to 125 C again with numpy and compares them with the ones that the control script wrote::

    .venv/bin/python -m pegref.analysis.temp "$SIGNOFF_DIR/temp.raw" "$SIGNOFF_DIR/extrema.txt"

====================  ==============================================================  ================================
figure                what                                                            row
====================  ==============================================================  ================================
``numpy_drift_ppm``   box drift over -40 to 125 C, in ppm/C, from numpy               printed
``numpy_gap_uv``      the larger of \|numpy max - script max\| and \|numpy min -      extrema_agreement
                      script min\|, in uV
``largest_step_mv``   largest VREF step between neighbouring points of the curve      printed
====================  ==============================================================  ================================

The drift rows read ``drift_ppm``, which the bench's control script prints (see the driver below); the command's ``numpy_drift_ppm`` is the same box drift worked again from the raw file, printed beside it. The drift is (max - min) / (VREF at 27 C x 165 C) x 1e6, with the extrema taken over the points from -40 to 125 C. We use VREF at 27 C as the reference because the plan's Benches section defines the box method that way, and it is also the nominal VREF of the lab document's Test Bench 2, whose specifications hold at 27 C unless stated otherwise. A chain stepped from -40 C by more than one degree has no point at 27 C, so VREF is then interpolated linearly between the two points around it. The detail log says which of the two was used.

The figures, the exit status and the detail lines follow the ``vdda`` command. Every detail line on standard error starts with ``temp:``, and spicelib's own warnings are passed on with the prefix ``temp: spicelib:``.

The raw file and the extrema file
---------------------------------

In our tests spicelib 1.6.4 reads both kinds of file that ngspice 45 writes with ``write`` and returns the same doubles that the file holds. One is the plot of a ``dc temp`` sweep, whose scale is ``temp-sweep``. The other is a curve assembled from single operating points, given a scale vector named ``temp`` with ``setscale`` and written back. The command needs exactly one real plot with one of these scales and the vectors ``vref``, ``i1r1`` and ``i3r1``, and ignores any other vectors. spicelib ignores bytes after the last plot, so the command also checks that the file is exactly as long as its header announces.

``extrema.txt`` holds exactly two lines of the form ``name = value``, ``vref_max_v`` and ``vref_min_v`` in V, as ngspice's ``print`` writes them. The order does not matter and blank lines are skipped.

Both ends of the interval, -40 and 125 C, must be points of the curve (within 1e-6 C). A curve that starts above -40 C or ends below 125 C, or whose grid steps past either end, is refused rather than clipped, because ngspice's own measures clip such an interval without a word (design review, H12). A curve that reaches past the interval is accepted, its outer points are checked for hops and branch agreement, and they are left out of the extrema.

The command exits with status 2, and prints no figure, on:

- a missing or empty raw file, one that spicelib cannot read, one with other than one plot, an ASCII raw file, complex vectors, or a length or vector count that differs from the header
- a scale other than ``temp-sweep`` or ``temp``, or a missing ``vref``, ``i1r1`` or ``i3r1``
- any of the unusable curves of ``pegref.analysis.sweep`` (a value that is not finite, a scale that is not strictly monotonic or not evenly spaced, fewer than 3 points)
- an interval that does not lie inside the curve, or VREF at 27 C that is not positive
- a missing, empty or non-ASCII extrema file, a line of another form, a value that is not a plain decimal number, a missing, repeated or unknown name

It exits with status 1, and prints no figure, when a point is rejected or a hop is found.

The temp bench's driver
=======================

``pegref.analysis.tempbench`` is the ``temp`` bench, run by signoff as a command bench once for each corner and sample::

    .venv/bin/python -m pegref.analysis.tempbench benches/bandgap/powerup.sp benches/bandgap/temp_point.sp \
        benches/bandgap/temp.sp benches/bandgap/temp_measure.sp --step 5 --post '...python -m pegref.analysis.temp ...'

A single operating point of the bandgap at another temperature than its start needs gmin or source stepping, if it converges at all, while a ``dc temp`` sweep carries each point on to the next (design review, H11). So every stage is one ngspice run that starts from a ``.nodeset`` of the stage before it, through ``pegref.analysis.seeded`` (every stepping option in turn, the fallback off):

1. seed: ``powerup.sp`` at the corner's temperature, as for every seeded bench;
2. bridge: ``temp_point.sp`` at code 8, a ``dc temp`` from the corner's temperature to 27 C in equal steps of at most 5 C. ngspice passes a control variable into the ``dc`` line with six significant digits, so the step is one whose six digits add up to the span (4.1875 C from -40 C, -4.9 C from 125 C);
3. search: ``temp_point.sp`` at 27 C at each code that the bisection asks for, each started from the bridge's last point;
4. curve: ``temp.sp`` at the chosen code, two ``dc temp`` sweeps from 25 C, up to 125 C and down to -40 C, at ``--step`` (1, 2.5 or 5 C, each of which puts both ends and 25 C on the grid), written with ``wrdata``;
5. join: the two halves must hold exactly the points of their grids and agree at 25 C within 10 uV; they are joined into one ascending curve and written as an ASCII raw file with the scale ``temp-sweep`` and the plot name of a dc sweep, so that ngspice's ``meas dc`` takes it;
6. measure: ``temp_measure.sp`` loads that file, writes ``vecmax`` and ``vecmin`` of VREF to ``extrema.txt``, takes ``meas dc ... max`` and ``min`` from -40 to 125 C, finds VREF at both ends and at 27 C, prints ``drift_ppm`` only when both ends lie inside the box (a ``from``/``to`` past the curve makes a ``find at=`` fail, H12), and writes the curve again as a binary raw file;
7. post: the numpy reduction above on that binary file.

=====================  ==================================================================  ===================================
figure                 what                                                                row
=====================  ==================================================================  ===================================
``drift_ppm``          (box max - box min) / (VREF at 27 C x 165 C) x 1e6, from ``meas``    drift, drift_mismatch
``trim_code``          the code chosen at 27 C                                             printed
``vref_trimmed_v``     VREF at 27 C at that code, V                                        printed
=====================  ==================================================================  ===================================

ngspice 45 keeps a ``meas`` result to seven significant digits, as its log prints it (``box_max_v`` reads 1.043636e+00 V where ``vecmax`` gives 1.043636214 V in the typical run of the bench), and ``drift_ppm`` is worked from those, so it differs from ``numpy_drift_ppm`` by up to about 0.006 ppm/C (8.1594 against 8.1622 ppm/C in that run). ``test_measure_deck_keeps_seven_digits`` pins this on a curve whose values have more digits. The extrema that the post command compares come from ``vecmax`` and ``vecmin``, printed with 12 digits.

The driver exits non-zero, and prints no figure, when a stage fails under every stepping option, when a stage's output holds an ngspice line starting with ``Error``, when a figure it reads is missing, repeated or not a number, when the bridge or a search point does not end at 27 C or its branches part by more than 5 %, when a half of the curve is missing, garbled, off its grid or disagrees with the other at 25 C, or when the post command fails. It logs each stage's time and the number of analyses that needed gmin or source stepping on standard error, every line starting with ``tempbench:``.

The trim search
---------------

``pegref.analysis.trim.bisect`` finds the code nearest the trim target with at most five operating points instead of 16. VREF rises with the code by construction (the taps lie in series on one branch), so a binary search over 0 to 16 finds the lowest code at or above the target; that code and the one below are the candidates, both always read, and of two equally near (within 1 nV) the lower is kept, as in ``choose``. Two codes read whose VREF do not rise with the code, or a value that is not finite, stop the search with an error, so a broken ladder voids the run rather than picking a code. The target is ``bandgap_trim_target_v`` of ``pegref/blocks/bandgap/trim_target.inc``, which the sizing run writes: VREF at 27 C at the fractional code where the typical design at 3.3 V has VREF equal at -40 and 125 C (zero slope over the box), linear between the taps around it. The production rule this stands for is a one-temperature trim to a fixed voltage, so every sample and corner is trimmed to the same target.

Tests of the driver and the search
----------------------------------

``tests/test_tempbench.py`` (116 cases) and ``tests/test_trim_bisect.py`` (150 cases) pass.

- The bridge step, for 83 corner temperatures from -55 to 150 C, holds six digits and reaches 27 C exactly, and a corner at 27 C is a single point.
- Printed figures: each name read once; a missing, repeated or garbled one and an ngspice error line fail.
- The join: both halves at each of the three steps give one ascending curve; a short half, a point off the grid, halves that start apart at 25 C, and a missing, empty or garbled table fail.
- The measure deck runs in ngspice 45 on curves of known shape: its drift matches a hand calculation from the curve's points at three peak positions (curves whose values are exact in seven digits), and on a curve with more digits it matches the hand calculation from the values rounded to seven digits, it writes the curve back unchanged, an interval that reaches past the curve (box to 150 C or from -60 C) prints no drift, and a missing vector or a missing curve file fails.
- A step off the grid and a run outside signoff are refused.
- The search, against the nearest code of a full scan, on rising ladders with the target below, above, between and on every tap, at ties within and past 1 nV in both orders, with at most five reads; a falling or flat pair of codes read and a value that is not finite fail.
- ``tests/test_temp_faults.py`` (4 cases) applies the patches of the faults measure_out_of_interval and missing_vector to copies of the decks and runs them in ngspice 45, the curve deck on a stand-in of resistors and diodes (``tests/cases/tempbench/standin.inc``): each patched deck makes the driver refuse its stage, and each deck without the patch runs. The faults' own commands in ``signoff/bandgap.toml`` are its two tests of the unpatched decks.

Trim figures and trim choice
============================

``pegref.analysis.trim`` takes VREF at each of the 16 trim codes at 27 C. It gives the figures of the ``trim`` rows and picks the code that the production rule would program. As a command it reads ``vref_code0`` to ``vref_code15`` as ``name = value`` lines, each exactly once and in any order, and prints the figures::

    .venv/bin/python -m pegref.analysis.trim "$SIGNOFF_DIR/trim.txt" [--target 1.042] [--monotonic]

=================  ===============================================================  ==============
figure             what                                                             row
=================  ===============================================================  ==============
``range_mv``       VREF at code 15 minus VREF at code 0                             trim_range
``max_step_mv``    largest step between neighbouring codes                          trim_step
``min_step_mv``    smallest step between neighbouring codes                         trim_monotonic
``trim_code``      the chosen code, printed only with ``--target``                  printed
=================  ===============================================================  ==============

Steps are signed in the ladder's direction, which is upwards when code 15 lies at or above code 0. A step against that direction is negative and fails trim_monotonic. Note that a ladder falling from code 0 to code 15 gives a negative ``range_mv``, because the row defines the range as code 15 minus code 0.

The choice is the code whose VREF lies nearest the target. Two codes whose distances from the target differ by at most 1 nV count as equally near, and the lower code is picked. The tolerance keeps a tie written in decimal (1.040 and 1.042 V around 1.041 V) a tie after binary rounding. With ``--monotonic`` (``monotonic=True`` in ``choose``) a ladder with a flat or reversed step is refused. Without it the choice is made on any ladder, and the figures are always printed, so that a reversed step reaches the row as a negative ``min_step_mv``. Fewer or more than 16 values, a value that is not finite, a missing or garbled file and a repeated or unknown name exit with status 2.

Tests of the temperature curve and the trim
===========================================

``tests/test_temp_analysis.py`` (113 cases) and ``tests/test_trim_choice.py`` (62 cases) pass.

- Two decks in ``tests/cases/temp/``, in which diodes at 10 uA stand in for the bandgap's branches, are run by ngspice 45 inside the tests, because raw files are not committed. ``diode_sweep.sp`` is a ``dc temp`` sweep at 1 C steps, and ``diode_chain.sp`` assembles 34 single points at 5 C steps into a plot with the scale ``temp``. The command passes on both, and its drift equals the one computed from the file's own doubles (read without spicelib). spicelib returns exactly those doubles, and an ASCII raw file from the same deck is refused.
- The synthetic raw files of the other tests are written in the layout of ngspice 45, and a test compares the writer's output with both decks' files byte for byte, apart from the date line.
- One drift figure is worked by hand in the test from six VREF points that ngspice printed for the sweep deck at 33 C steps (15.6388 ppm/C, with VREF at 27 C interpolated between 26 and 59 C). Another test runs the deck at those steps and compares the file with the printed points.
- Six skewed curves, with the maximum at the cold end, at the hot end or inside, and the minimum likewise, in both sweep directions, give the expected drift and extrema. Swapped script extrema give a gap of max - min, and the gap is the larger of the two differences in either order.
- A hop of 10 mV or 0.45 V at the first, middle and last step fails. The hop floor (1.001 and 0.999 times, both signs), the branch tolerance (1.002 and 0.998 times, either branch the larger) and the branch floor (0.999 and 1.001 times) are each tested just past and just inside through the command, as is a transient fallback point at either end.
- Six curves that do not reach -40 or 125 C as a point fail, and four that hold both ends (at 1, 0.5 and 5 C steps, two reaching past them) pass.
- Every refused input listed above is tested, including truncated and padded files, headers with a wrong point or vector count, two plots and a scale of another analysis.
- The trim choice is tested for the nearest code with the nearer code on either side, an exact tie, a decimal tie in both ladder directions, the tie tolerance at 1.2 and 0.8 times, targets past the ladder, and refused ladders. The figures are tested with the largest and smallest step at either end, with a reversed step at the start, middle and end, and on a falling ladder.

The ``temp`` and ``trim`` benches of the bandgap run both commands at every corner and, for ``temp``, over 40 mismatch samples (``doc/bandgap.rst``, Temperature and trim).
