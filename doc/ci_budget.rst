CI budget
=========

A CI run must end within 60 minutes on a machine with two cores, use at most 100 core-minutes in all, and keep its longest serial path under 45 minutes. This table is renewed whenever a block or a matrix point is added.

All times below were measured on this machine with every process pinned to two cores (``taskset -c 0,1``). Wall time is elapsed seconds, and CPU time is user plus system seconds from ``/usr/bin/time``.

Signoff checks
--------------

Each check was run alone with ``signoff run signoff/NAME.toml --only CHECK`` after ``make``, with the npn cells, the npn bench and the fault npn_ratio_halved in place.

================  ========  ==========  ==========  =================================================
configuration     check     wall (s)    CPU (s)     what it ran
================  ========  ==========  ==========  =================================================
primitives        lock      0.9         1.0         two locked limits files
primitives        drc       10.5        16.1        kit deck on both npn cells
primitives        lvs       1.8         2.3         Magic and Netgen on both npn cells
primitives        pex       2.0         2.4         Magic extraction of both npn cells
primitives        spec      10.8        18.0        npn bench: 3 corners and 40 mismatch samples
primitives        faults    22.4        30.3        npn_ratio_halved: rebuild, then npn_delta_vbe
bandgap           lock      0.7         0.8         two locked limits files
bandgap           drc       0.7         0.8         nothing to judge: no layout yet
bandgap           lvs       0.7         0.8         nothing to judge: no layout yet
bandgap           pex       0.7         0.8         nothing to judge: no layout yet
bandgap           spec      0.7         0.8         no bench yet, every row pending
bandgap           faults    0.6         0.7         no fault yet
================  ========  ==========  ==========  =================================================

Cost of one cell
----------------

We ran a one-cell configuration for each npn cell in the same way, to split the fixed start-up cost from the cost of the cell.

=============  ==========  ==========  ==========
cell           drc (s)     lvs (s)     pex (s)
=============  ==========  ==========  ==========
``npn_m4n24``  9.5         1.7         2.0
``npn_m1n8``   8.5         1.0         1.1
=============  ==========  ==========  ==========

About 8 s of a DRC run is the deck's own start-up, and the 150-device array adds about 1 s. A further cell of this size therefore costs about 1 s of DRC, 1 to 2 s of LVS and 1 to 2 s of extraction. A bench costs about 0.2 s for each corner or sample run on an operating point. The faults check rebuilds the project copy, so each further fault costs about one ``make`` and one row.

Whole run
---------

``.ci/run`` on a clean clone, with a copy of the shared folder beside it, an empty HOME and ``CI=true``, pinned to two cores:

==============  ==========
stage           wall (s)
==============  ==========
apt packages    1
tools           0
venv            8
make            4
make check      23
total           36
==============  ==========

The whole run took 51 s of CPU time (45.6 s user and 5.2 s system). That is 0.6 minutes of wall time and under 1 core-minute, against 45 minutes serial and 100 core-minutes. The budget leaves room for the remaining primitives, both blocks and their Monte Carlo rows, which will dominate once transient and temperature benches run on the extracted blocks.
