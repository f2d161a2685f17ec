CI budget
=========

A CI run must end within 60 minutes on a machine with two cores, use at most 100 core-minutes in all, and keep its longest serial path under 45 minutes. This table is renewed whenever a block or a matrix point is added.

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

The bandgap configuration runs six benches on the schematic (dcop with 40 mismatch samples, vdda, psr with 40 mismatch samples at fast_hot 1.65 V for the stretch row supply_rejection_mismatch, loop, startup, and pd at both supplies) and two faults. We did not time its checks alone with ``--only``. The times below are signoff's own figures from the whole run of the next section, where both configurations shared the two cores, so they overstate what each check costs alone.

================  ========  ==========  ==================================================================
configuration     check     wall (s)    what it ran
================  ========  ==========  ==================================================================
primitives        drc       84          kit deck on the 23 cells
primitives        lvs       101         Magic and Netgen on the 23 cells
primitives        pex       207         Magic extraction, 16 cells with wire resistance
primitives        spec      476         five benches at 3 corners and 40 samples each, rules once
primitives        faults    424         four faults, each a ``make`` in a copy and one check
bandgap           spec      1452        six benches, each but pd seeded by a supply ramp, 113 runs in all
bandgap           faults    214         compensation_shrunk and startup_removed, each on one row
================  ========  ==========  ==================================================================

From the run folders' file times, the bandgap benches' runs add up to 816 s for dcop (46 runs), 1012 s for psr (46), 670 s for startup (6), 239 s for loop (6), 135 s for vdda (3) and 21 s for pd (6). A seeded run costs its seed (a 70 us transient, about 5 s) and its bench, about 1 s for an operating point that Newton solves from the seed. The psr samples at fast_hot 1.65 V take about 22 s each, because every one of them needs source stepping (``doc/bandgap.rst``). Tried after failed gmin stepping, as in the first run of this landing, they took about 58 s each, and that run took 2800 s of wall time and 86.2 core-minutes. The startup bench's two 200 us transients cost about 110 s a run with ``trtol=1``.

Whole run
---------

``.ci/run`` on a clean clone at the commit that brought the supply rejection fix and its benches (5c641e7), with a copy of the shared folder beside it, an empty HOME and ``CI=true``, pinned to two cores. The venv is created inside the make stage.

==============  ==========
stage           wall (s)
==============  ==========
apt packages    4
tools           0
make            115
make check      2038
total           2157
==============  ==========

Inside make check the unit tests took 371 s and the two signoff configurations, run at the same time, 1667 s. The whole run took 3835.6 s of CPU time (3735.3 s user and 100.3 s system). That is 35.9 minutes of wall time and 63.9 core-minutes, against 60 minutes, 45 minutes serial and 100 core-minutes, so 9.1 minutes of the serial budget and 36.1 core-minutes remain. The temp bench's 40 samples of step 4 are not in it yet; the plan gives them about 25 core-minutes, which would leave about 11 core-minutes for steps 5 to 8 at schematic cost.
