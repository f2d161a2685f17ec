CI budget
=========

A CI run must end within 60 minutes on a machine with two cores, use at most 90 core-minutes in all, and keep its longest serial path under 45 minutes. This table is renewed whenever a block or a matrix point is added.

All times below were measured on this machine with every process pinned to two cores (``taskset -c 0,1``). Wall time is elapsed seconds, and CPU time is user plus system seconds from ``/usr/bin/time``.

Signoff checks
--------------

These times are from step 3 and were not measured again. Each check was run alone with ``signoff run signoff/NAME.toml --only CHECK`` after ``make``, with the 18 primitive cells (the npn, rppd, mirror, pair and cmim cells and ``primitive_tile``), the benches npn, rppd, mirror, pair, decap and rules, and the four faults in place. The ten MOS cells and the tile are extracted with wire resistance.

================  ========  ==========  ==========  ==================================================================
configuration     check     wall (s)    CPU (s)     what it ran
================  ========  ==========  ==========  ==================================================================
primitives        lock      0.8         0.7         two locked limits files
primitives        drc       12.0        21.4        kit deck on the 18 cells
primitives        lvs       5.5         7.6         Magic and Netgen on the 18 cells
primitives        pex       26.1        30.3        Magic extraction, 11 cells with wire resistance
primitives        spec      100.1       151.2       five benches at 3 corners and 40 samples each, rules once
primitives        faults    238.9       333.5       four faults, each a ``make`` in a copy and one check
bandgap           lock      0.6         0.7         two locked limits files
bandgap           drc       0.5         0.6         nothing to judge: no layout yet
bandgap           lvs       0.5         0.6         nothing to judge: no layout yet
bandgap           pex       0.6         0.7         nothing to judge: no layout yet
bandgap           spec      0.5         0.6         no bench yet, every row pending
bandgap           faults    0.5         0.6         no fault yet
================  ========  ==========  ==========  ==================================================================

The faults check still dominates. Each GDS now depends only on the modules that its primitive imports (``python -m pegref.views --deps`` writes ``build/gds.mk``), so a fault that patches the npn or rppd module redraws only those cells and the tile. What is left of a fault's time is its one check on every cell: a drc fault runs the kit deck on all 18 cells, and a structure fault extracts the tile with wire resistance before the rules bench runs. Before the dependencies were narrowed the same four faults took 263 s wall and 409 s of CPU.

The bandgap checks with ``--only`` end SIGNOFF FAIL, because a run that judges nothing fails. Their time is signoff's own start-up.

Cost of one cell
----------------

We ran a one-cell configuration for each npn cell in the same way, to split the fixed start-up cost from the cost of the cell. These figures come from the first step and were not measured again.

=============  ==========  ==========  ==========
cell           drc (s)     lvs (s)     pex (s)
=============  ==========  ==========  ==========
``npn_m4n24``  9.5         1.7         2.0
``npn_m1n8``   8.5         1.0         1.1
=============  ==========  ==========  ==========

About 8 s of a DRC run is the deck's own start-up. A bench costs about 0.2 s for each corner or sample run on an operating point (measured in the first step). The pair bench repeats its operating point up to 13 times a run, and we did not time it alone. The faults check rebuilds the project copy, so each further fault costs the cells its patch touches and one check.

Bandgap on the schematic
------------------------

The bandgap configuration runs nine benches on the schematic (dcop with 40 mismatch samples, vdda, psr with 40 mismatch samples at fast_hot 1.65 V for the stretch row supply_rejection_mismatch, loop, startup, pd at both supplies, temp at three corners and 40 samples, trim at three corners, and cosim at three corners and at both clocks and supplies) and seven faults. We did not time its checks alone with ``--only``. The times below are signoff's own figures from the whole run of the next section, where both configurations shared the two cores, so they overstate what each check costs alone.

================  ========  ==========  ==================================================================
configuration     check     wall (s)    what it ran
================  ========  ==========  ==================================================================
primitives        drc       46          kit deck on the 23 cells
primitives        lvs       66          Magic and Netgen on the 23 cells
primitives        pex       136         Magic extraction, 16 cells with wire resistance
primitives        spec      285         five benches at 3 corners and 40 samples each, rules once
primitives        faults    249         four faults, each a ``make`` in a copy and one check
bandgap           spec      1522        nine benches, each but pd seeded by a supply ramp, 174 runs in all
bandgap           faults    528         seven faults: five on one row each, two by their own tests
================  ========  ==========  ==================================================================

From the run folders' file times, the bandgap benches' runs add up to 1272 s for temp (43 runs), 597 s for psr (46), 403 s for cosim (15), 321 s for dcop (46), 171 s for trim (3), 167 s for startup (6), 45 s for loop (6), 40 s for vdda (3) and 15 s for pd (6). A cosim run costs its seed, two operating points and a transient of about 85 clock periods, about 27 s. The faults check grew from 318 s to 528 s with the fault ready_count_short, which builds the controller's library again in its copy and runs the 12 points of sequencer_clock_error. A temp run costs its seed (about 5 s), the bridge to 27 C, three or four operating points of the trim search (about 2 s each without stepping) and the curve at 5 C steps (about 5 to 10 s). A curve at 1 C steps took 14.6 s against 4.8 s at 5 C at typical (``doc/studies/temp_step.txt``), which over 43 runs would add about 7 core-minutes, for extrema that agree within 0.07 uV, so the bench keeps 5 C. The trim run at fast_hot takes most of the trim bench's time, because Newton misses some codes there (finding B7); with source stepping tried first it took 148 s against 413 s with gmin stepping first. The psr samples at fast_hot 1.65 V need source stepping (``doc/bandgap.rst``).

Whole run
---------

``.ci/run`` on a clean clone at the commit that brought the controller and the cosim bench (a8a504d), with a copy of the shared folder beside it, an empty HOME and ``CI=true``, pinned to two cores, with nothing else running on the machine. The venv is created inside the make stage, which also builds the controller's library (about 7 s).

==============  ==========
stage           wall (s)
==============  ==========
apt packages    3
tools           0
make            87
make check      2279
total           2369
==============  ==========

Inside make check the RTL testbench and the unit tests took 228 s and the two signoff configurations, run at the same time, 2051 s. The whole run took 4328.7 s of CPU time (4219.8 s user and 108.9 s system). That is 39.5 minutes of wall time and 72.1 core-minutes, against 60 minutes, 45 minutes serial and 90 core-minutes, so 5.5 minutes of the serial budget and 17.9 core-minutes remain for steps 5, 7 and 8. The signoff stage ends with the bandgap configuration, which is the serial path, so the extracted bandgap of step 5 cannot land at this cost without a cheaper temp bench, which the cost table of that step must show. An earlier run of the same commit beside a ``make && make check`` of a second clone on the other six cores took 43.6 minutes and 80.1 core-minutes. The run before the controller, at the temp and trim landing (00e10a0), took 35.3 minutes and 63.4 core-minutes.

The decap note fix (e1aa3b3) changed documents only and adds no cost. Its ``.ci/run`` on a clean clone, set up and pinned as above and alone on the machine, still took 53.0 minutes and 96.9 core-minutes (5683.5 s user and 131.0 s system) on 27 December 2026. Inside it make took 91 s, the RTL testbench and the unit tests 332 s and the signoff stage 2754 s, with 2083 s for the bandgap spec check and 670 s for its faults. The code is that of 4907444, which ran in 76.0 core-minutes on the machine of the controller landing, so the machine of that run ran the same work about 27 % slower. The 90 core-minute budget is missed there by 6.9 core-minutes, and the whole run, which is the serial path as in the table above, is over the 45 minutes by 8.0 minutes. Both stay on ``signoff/pending`` until a cheaper bandgap configuration brings them back under.
