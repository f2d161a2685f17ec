Thick-oxide MOS mirrors and the pass tree
=========================================

``pegref.primitives.mos_mirror`` draws a 1:K current mirror of unit sg13_hv_nmos or sg13_hv_pmos devices in common centroid. A reference group of n units is mirrored to output groups of K n units each, with a whole K of at least 1 per output. Every unit is one instance of the kit's nmosHV or pmosHV PCell with the same w, l and ng, so the ratio is set by unit count alone. The reference is diode-connected, or its gate is a port of its own when an amplifier drives the gate line (the upper bus of the bandgap).

The same class draws switch rows: single units with their own gate, drain and source nets, in the same rows, dummies and rings. The 16-way pass tree of the bandgap is drawn this way.

The rows, dummies, rings and wiring are shared with the differential pair and live in ``pegref.primitives.mos_rows``. Group assignment comes from ``pegref.primitives.centroid``.

Ports
-----

Ports are written in this order: the gate port (only when the reference is not a diode), the reference drain, the output drains, the own source ports, the switch ports, the well net (PMOS only) and VSSA.

==============  ==========================================================================
port            description
==============  ==========================================================================
gate port       gate of every mirror unit (``BUS`` in mirror_bg_pmos)
reference       drain of the reference group, also its gate when it is a diode
outputs         drain of each output group
source ports    own source of a group (``BMS`` for BM in mirror_bias_nmos)
switch ports    switch nets that leave the cell (taps, VREF and selects of the pass tree)
well net        PMOS only: n-well, ntap ring, group sources and every dummy terminal
VSSA            ptap ring, and for NMOS the group sources and every dummy terminal
==============  ==========================================================================

Group sources sit on the ring net (VSSA for NMOS, the well net for PMOS) unless a source port is named for them. Ports on trunks are labelled on Metal4 with a pin box, and the ring nets on their ring's Metal1, all in the top cell.

Matrix
------

===================  ======  ==========  =====  ==========================  =====  =======  ============
cell                 device  w x l (um)  units  groups                      core   dummies  size (um)
===================  ======  ==========  =====  ==========================  =====  =======  ============
mirror_bg_pmos       pmos    4 x 8       2      MP1, MP2, MP3, MPI (K = 1)  2 x 4  16       67.3 x 37.9
mirror_bm_pmos       pmos    4 x 8       2      PD, PO (K = 1)              2 x 2  12       47.1 x 35.5
mirror_load_pmos     pmos    4 x 8       2      LD, LO (K = 1)              2 x 2  12       47.1 x 35.5
mirror_bias_nmos     nmos    4 x 10      2      BN, BM 4, TAIL 2, SINK 2    2 x 9  26       130.3 x 34.9
mirror_ptat_nmos     nmos    4 x 10      2      PN, IP0 to IP3 (K = 1)      2 x 5  18       85.6 x 34.9
mirror_const_nmos    nmos    4 x 10      2      CN, IC0 to IC3 (K = 1)      2 x 5  18       85.6 x 34.9
mirror_k4            nmos    4 x 10      2      KD, KO 4                    2 x 5  18       83.8 x 31.3
pass_tree            pmos    1 x 0.4     1      30 switches                 5 x 6  26       45.3 x 63.4
switch_pmos          pmos    4 x 8       1      10 switches                 2 x 5  18       78.3 x 38.5
trim_pmos            pmos    4 x 8       1      8 switches                  2 x 4  16       72.1 x 42.7
switch_nmos          nmos    4 x 10      1      8 switches                  2 x 4  16       75.6 x 36.1
trim_nmos            nmos    4 x 10      1      8 switches                  2 x 4  16       79.2 x 38.5
switch_weak_pmos     pmos    0.3 x 10    1      10 switches                 2 x 5  18       95.3 x 26.1
===================  ======  ==========  =====  ==========================  =====  =======  ============

Every unit has ng = 1. The bandgap's cells (mirror_bg_pmos, mirror_bm_pmos, mirror_load_pmos, mirror_bias_nmos, the pass tree and the five switch cells) take their parameters from ``pegref/blocks/bandgap/parameters.py``, which the bandgap sizing writes (see the bandgap note). The switch cells hold the bandgap's second stage, EN switches, start-up devices and trim inverters, at most 12 units each, so that two rows keep every device within 20 um of a tie (three rows of NMOS units read 27.65 um in a trial run). ``mos_mirror`` refuses a switch on a ring net, so their PMOS wells are a port of their own (NW) and the NMOS sources a port VSS, both tied to VDDA and VSSA in the block. We chose the unit sizes with short ngspice runs of the kit models (cornerMOShv.lib, mos_tt and mos_tt_mismatch) on the written netlists, at the unit currents of the plan: 3 uA per upper-bus group, 0.9 uA in BN and KD, 5 uA per PTAT output and 10 uA per constant output.

- The kit draws delvto with 7 mV (nmos) or 4.5 mV (pmos) over sqrt(W L) per instance. At a fixed current and in strong inversion the current mismatch then falls with L and not with W, so the NMOS units take the kit's longest gate, 10 um. Their width sets VGS: 4 um gives 0.81 V at 0.9 uA in the bias diode at ss and -40 C, against 0.89 V at 2 um.
- The upper-bus units (4 x 8 um) leave the drains room: at ss, -40 C and 1.65 V the diode sits at 0.45 V and an output held at 1.1 V carries 0.24 % less current than one at the diode's voltage.
- The pass-tree switches carry no DC current, so they are small (1 x 0.4 um, the kit's shortest PMOS gate).

Mirror groups fill a grid of exactly their unit count, the most nearly square one (at most three times as wide as tall) unless the matrix gives the rows. mirror_bias_nmos has two rows, so that every N+ active lies within 20 um of the ring. The largest group fills the sites left over and every other group takes point-symmetric pairs nearest the centre, so every centroid is the grid centre. Only one group may be odd, and it then needs the centre site of a grid with odd rows and columns. The bias line, top row first::

    BM   BM   TAIL SINK BN   TAIL SINK BM   BM
    BM   BM   SINK TAIL BN   SINK TAIL BM   BM

The pass tree joins taps 2k (gate S0B) and 2k+1 (gate S0) at level 0, and so on up to level 3, whose two switches join the last inner nodes to VREF. Each switch has its drain towards VREF. The 14 inner nodes (L1_0 to L3_1) are nets of the cell, not ports. The switches fill rows of six, from the bottom.

Construction
------------

- Each site holds one PCell instance. Sites have the same pitch in a row (the active plus 0.5 um), and every row has one dummy at each end, with one dummy row below and one above the core.
- Each unit takes the same path. A poly extension above the active carries a gate contact and a Via1, and a Metal2 stub rises to the unit's gate track in the channel above. Each source and drain contact column has a Metal1 landing below the active with a Via1, and a Metal2 stub falls to its net's track in the channel below.
- A channel holds the gate tracks of the row below it and then the source and drain tracks of the row above it, each a 0.3 um Metal3 track at a 0.6 um pitch. The two sets never share a track, which keeps the rising and falling stubs 0.31 um apart.
- Every net but the dummies' one has a Metal4 trunk left of the core, joined to each of its tracks with a Via3. Tracks of the dummy net run across the core to both sides of the inner ring and drop through Via2 and Via1 onto its Metal1.
- One ThickGateOx box covers every device, and for PMOS one pSD box covers every device, so neighbouring PCells leave no slivers.
- Dummies keep every terminal on the dummy net, which LVS drops with them.

Rings
-----

An NMOS cell sits in a ptap ring on VSSA 1 um outside everything it draws. A PMOS cell has its n-well over the core, the dummies and the trunks, closed by an ntap ring on the well net (VDDA, or NW for the pass tree), and a ptap ring on VSSA 1.2 um outside the well. Both are drawn by ``pegref.primitives.guard_ring``, 0.6 um of active with contacts at 0.7 um. The ntap ring has nSD over its active and 0.31 um of n-well around it. The pin list records both rings, the ptap ring first, because the tile joins its cells' outer rings on VSSA.

Refused parameter sets
----------------------

A set that cannot be drawn raises ``MosMirrorError`` before any file is written:

- a kit other than ihp-sg13g2;
- w below 0.3 um per finger (the PCell draws narrower fingers without contacts), l below 0.45 um (nmos) or 0.4 um (pmos), either above 10 um, more than 20 fingers;
- a finger width off the 5 nm grid, or l off the 10 nm grid (the gate contact would fall off the grid);
- K or the unit count below 1 or not a whole number;
- a count that no centroid fits: more than one odd group, an odd group without a centre site, rows that do not divide the count, a grid wider than three times its height;
- a net named twice (an output named as the reference, a source port or gate port named as a group, a group on a ring net, a switch on a mirror net);
- more than 400 sites, dummies included.

Results
-------

The figures come from the primitives run, ``signoff run signoff/primitives.toml`` on this tree, which ended SIGNOFF PASS. Every mirror and the pass tree passed DRC with no violation, LVS with every device and port matched, and extraction with wire resistance (``parasitics = "rc"``).

=================  ==========  =================  =========
cell               wiring      LVS devices        LU.b
=================  ==========  =================  =========
mirror_bg_pmos     162.0 fF    24                 no N+
mirror_bm_pmos     73.3 fF     16                 no N+
mirror_load_pmos   73.3 fF     16                 no N+
mirror_bias_nmos   400.5 fF    44                 14.95 um
mirror_ptat_nmos   251.6 fF    28                 14.95 um
mirror_const_nmos  251.6 fF    28                 14.95 um
mirror_k4          164.8 fF    28                 13.15 um
pass_tree          446.3 fF    56                 no N+
=================  ==========  =================  =========

LU.b is the rules command (``python -m pegref.checks.rules``) on each NMOS cell with the rc netlist of the same run. It found no missing dummy and no ring gap in any of them. In ``primitive_tile`` the worst LU.b of the run is 14.95 um, in the NMOS mirrors, against 20 um.

``benches/primitives/mirror.sp`` feeds each reference as a diode and holds every output at the reference's drain voltage. It prints ``ratio_error_pct`` for mirror_bg_pmos and mirror_bias_nmos, which mirror_ratio and mirror_ratio_mismatch judge, and the other cells under names of their own. The systematic column is the largest of typical, slow_cold and fast_hot. The sample columns are the 40 mismatch samples at typical, worst over every output of a cell.

=================  =======  ===============  ==========  ============  ============
cell               current  systematic       40 samples  sigma         worst of 40
=================  =======  ===============  ==========  ============  ============
mirror_bg_pmos     3 uA     0.0028 %         judged      0.21 %        1.01 %
mirror_bias_nmos   0.9 uA   0.0043 %         judged      0.45 %        2.23 %
mirror_ptat_nmos   5 uA     0.019 %          note        0.31 %        1.92 %
mirror_const_nmos  10 uA    0.019 %          note        0.24 %        1.17 %
mirror_k4          0.9 uA   0.0026 %         note        0.54 %        2.29 %
mirror_bm_pmos     0.9 uA   below 0.001 %    note        0.33 %        1.18 %
mirror_load_pmos   3 uA     below 0.001 %    note        0.23 %        0.91 %
=================  =======  ===============  ==========  ============  ============

The sigma column is the spread of the worst output's error over the samples, not of one output. mirror_ratio passed at 0.0043 % against 0.5 % (margin 0.496 %) and mirror_ratio_mismatch at 2.23 % against 3 % (margin 0.77 %), both on mirror_bias_nmos. That cell has the least margin, because at 0.9 uA in BN the kit's longest gate leaves about 0.9 % sigma on each K = 2 output (finding S2 of the review table). A larger BN current would lower it.

One ratio is compared with a hand count in ``tests/test_mirror_bench.py``: mirror_k4 and the BM and TAIL outputs of mirror_bias_nmos must read K from the summed W/L of the written netlist, within 1e-5, so a factor of 2 or an exchanged K fails.
