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

We have not run the checks on a bandgap sweep, because the bandgap netlist and its ``vdda`` bench are not built yet.
