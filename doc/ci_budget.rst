CI budget
=========

A CI run must end within 60 minutes on a machine with two cores, use at most 100 core-minutes in all, and keep its longest serial path under 45 minutes. This table is renewed whenever a block or a matrix point is added.

All times below were measured on this machine with every process pinned to two cores (``taskset -c 0,1``). Wall time is elapsed seconds, and CPU time is user plus system seconds from ``/usr/bin/time``.

Signoff checks
--------------

Each check was run alone with ``signoff run signoff/NAME.toml --only CHECK`` after ``make``, with the five primitive cells (both npn arrays, both rppd arrays and ``primitive_tile``), the benches npn, rppd and rules, and the four faults in place.

================  ========  ==========  ==========  ============================================================
configuration     check     wall (s)    CPU (s)     what it ran
================  ========  ==========  ==========  ============================================================
primitives        lock      0.6         0.6         two locked limits files
primitives        drc       9.0         15.5        kit deck on the five cells
primitives        lvs       2.3         3.1         Magic and Netgen on the five cells
primitives        pex       2.4         3.1         Magic extraction of the five cells
primitives        spec      20.6        29.2        npn and rppd benches at 3 corners and 40 samples each, rules once
primitives        faults    67.1        128.9       four faults, each a full ``make`` in a copy and one check
bandgap           lock      0.6         0.7         two locked limits files
bandgap           drc       0.5         0.6         nothing to judge: no layout yet
bandgap           lvs       0.6         0.6         nothing to judge: no layout yet
bandgap           pex       0.5         0.6         nothing to judge: no layout yet
bandgap           spec      0.5         0.6         no bench yet, every row pending
bandgap           faults    0.5         0.6         no fault yet
================  ========  ==========  ==========  ============================================================

The faults check dominates. Every GDS depends on every pegref module in the Makefile, so each fault remakes all five cells, about 10 s of KLayout drawing on two cores, before its one check runs. At 67 s for four faults this is far inside the budget, and narrowing the dependencies to the modules a cell uses waits until a block makes it matter.

Cost of one cell
----------------

We ran a one-cell configuration for each npn cell in the same way, to split the fixed start-up cost from the cost of the cell. These figures come from the first step and were not measured again.

=============  ==========  ==========  ==========
cell           drc (s)     lvs (s)     pex (s)
=============  ==========  ==========  ==========
``npn_m4n24``  9.5         1.7         2.0
``npn_m1n8``   8.5         1.0         1.1
=============  ==========  ==========  ==========

About 8 s of a DRC run is the deck's own start-up, and the 150-device array adds about 1 s. A bench costs about 0.2 s for each corner or sample run on an operating point. The faults check rebuilds the project copy, so each further fault costs about one ``make`` and one check.

Whole run
---------

``.ci/run`` on a clean clone, with a copy of the shared folder beside it, an empty HOME and ``CI=true``, pinned to two cores. The venv is created inside the make stage.

==============  ==========
stage           wall (s)
==============  ==========
apt packages    2
tools           0
make            16
make check      79
total           96
==============  ==========

Inside make check the unit tests took 13 s and the two signoff configurations, run at the same time, 66 s. The whole run took 150 s of CPU time (133.8 s user and 15.9 s system). That is 1.6 minutes of wall time and 2.5 core-minutes, against 45 minutes serial and 100 core-minutes. The budget leaves room for the remaining primitives, both blocks and their Monte Carlo rows, which will dominate once transient and temperature benches run on the extracted blocks.
