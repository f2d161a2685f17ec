Own rule and matching measurements
==================================

``pegref.checks.rules`` measures one cell's GDS against its pin list and its extracted netlist, and prints the four figures of the rule and matching rows. Signoff runs it on ``primitive_tile`` as the ``command`` bench ``rules``, which sets ``$SIGNOFF_NETLIST`` to the extracted netlist of the bench's cell::

    .venv/bin/python -m pegref.checks.rules --gds build/gds/CELL.gds --pins build/pins/CELL.json [--netlist FILE]

``--netlist`` takes the place of ``$SIGNOFF_NETLIST`` for tests and hand runs. Every figure is printed as ``name = value`` on standard output, and the details behind each (worst location, the tightest space of every rule, each missing dummy and each ring with a gap) go to standard error, which signoff keeps in the run's log.

========================  =======================  ===========================  =======
figure                    row                      what it counts               limit
========================  =======================  ===========================  =======
``lu_b_worst_um``         latchup_distance         largest N+ to tie distance   <= 20
``wide_space_margin_um``  wide_metal_space         tightest wide-line margin    >= 0
``missing_dummies``       matching_structure       dummies missing              = 0
``ring_gaps``             guard_ring_structure     uncovered pieces of rings    = 0
========================  =======================  ===========================  =======

Inputs
------

The pin list must hold a list ``dummies`` of records {device, center_um, net} and a list ``rings`` of records {kind, net, inner_um, width_um}, all in the cell's coordinates in um. A pin list of ``primitive_tile`` carries the records of every cell it holds, moved into the tile. When the pin list names its ``cell``, that cell of the GDS is measured, otherwise the GDS must have exactly one top cell. The netlist must hold a subcircuit of the same name.

The command exits with status 2, prints no figure and says why on standard error when any input is missing or cannot be used:

- no GDS file, a file KLayout cannot read, a GDS with no top cell, or one without the pin list's cell
- no pin list, unreadable JSON, no list ``dummies`` or ``rings``, a record with a missing or non-numeric field, a dummy device with no known body layer, a ring kind other than ptap or ntap, or an ``inner_um`` that is not a box
- no netlist given, an unreadable netlist, a device line it cannot parse, a ``.subckt`` without ``.ends``, no subcircuit of the cell, or a subcircuit with no device in it
- a layout with no N+ active outside a well, N+ active with no substrate tie, or no wide line on any of the checked layers, because then the figure would be a pass that measured nothing

Empty ``dummies`` or ``rings`` lists are accepted (a cell may have neither), and the log then says that none were recorded.

LU.b distance
-------------

We take the layers as the kit's KLayout deck derives them for LU.b (layout rules, section 7.2, "Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie", 20 um):

- PWell is the cell's bounding box less PWell:block (46/21), NWell (31/0) and a 1 nm border along the edge of DigiSub (60/0).
- N+ active is Activ (1/0) less pSD (14/0) and less nSD:block (7/21), inside PWell.
- A substrate tie is Activ with pSD, inside PWell.

The figure is the largest Euclidean distance from any point of N+ active to the nearest tie. The deck itself sizes the ties in 0.5 um steps with octagon corners and flags only N+ shapes that touch none of the grown ties, so it neither measures a distance nor catches a shape that is partly out of reach. We measure the distance exactly instead.

The distance to the nearest tie edge, f(p), changes by no more than the distance moved, so over a box of half-diagonal r about a centre c it never exceeds f(c) + r. Each merged N+ polygon is cut into trapezoids. For each trapezoid we evaluate f at its vertices, then split its bounding box into quarters again and again. At every box we evaluate f exactly (point to segment, against every tie edge within reach) at the centre and the four corners, each moved onto the trapezoid, and keep the largest value found. A box is dropped when f(c) + r cannot beat that value by more than 1 nm, or when it misses the trapezoid. The search ends when no box is left, so the printed value is a distance that a real point of N+ active has, and the true worst is at most 1 nm above it. Maxima inside an edge or inside the active (where two or three ties are equally far) are found this way, not only those at vertices.

Hand checks in ``tests/test_checks.py``:

- A tie 20 um and 20.01 um from the far edge of an N+ box reads 20.000 and 20.010.
- An N+ corner at (0, 0) with the tie corner at (4, 5) reads sqrt(41) = 6.403 um, where x alone gives 4 and y alone 5.
- An 8 x 1 um N+ box with ties above both ends, 4 um up, reads 4 sqrt(2) = 5.657 um at the middle of its lower edge, while every vertex lies 4 um or less from a tie.
- A 10 um wide N+ box between ties 1 um off each side reads 6 um on its middle line.

We do not look at whether a tie is contacted or connected, at isolated PWell regions, or at LU.a (P+ active in NWell to an NWell tie).

Wide-line space
---------------

The figure is the least, over every rule below that has a wide line in the cell, of the tightest space beside a wide line minus the rule's space.

======  ==========  ===================  =================  =======
rule    layer       line wider than      parallel run over  space
======  ==========  ===================  =================  =======
M1.e    Metal1      0.3 um               any                0.22 um
M1.f    Metal1      10 um                10 um              0.6 um
Mn.e    Metal2-5    0.39 um              1 um               0.24 um
Mn.f    Metal2-5    10 um                10 um              0.6 um
TM2.bR  TopMetal2   5 um                 50 um              5 um
======  ==========  ===================  =================  =======

The kit's layout rules set a run of 1 um for M1.e too. We apply 0.22 um to every space beside wide Metal1, corner to corner included, which is stricter. M1.f comes from the kit's layout rules as well.

For each rule the drawing layer (8/0, 10/0, 30/0, 50/0, 67/0, 134/0) is merged and opened by half the width (shrunk, then grown back), so what stays is every part wider than the threshold and a line exactly at it drops out. The wide parts' edges are clipped to the metal's own edges, so that the cuts the opening makes inside a polygon are not taken for a side of the line. KLayout's edge separation check then pairs these edges with every metal edge facing them, Euclidean, with a projection of at least the run plus 1 nm where the rule sets a run. Notches of one polygon count like spaces between two. The search reaches the rule plus 1 um. A rule whose wide lines have nothing within that reach reads a margin of 1 um.

We use the edge check because the polygon separation check with shielding, as the kit's deck calls it, misses the space between two wide lines. We take it that the wide layer's own edges, which lie on the metal's, shield the pair. We ran the kit's deck (table metal1) on two 1 um wide Metal1 bars 0.2 um apart over 3 um, and on a 1 um bar with a 0.2 um line at the same space. It flagged M1.e on the second and not on the first. The edge check has no shielding, so it sees every pair that a shielded check sees and more, and the least space can only come out lower.

Each rule is tested with a space 5 nm under it and one exactly at it (margins -0.005 and 0.000), with the line exactly at its width threshold and 5 nm over, and with the run exactly at its threshold and 5 nm over. Hand checks: a Metal1 corner 0.12 um across and 0.16 um up from a wide line reads 0.2 - 0.22 = -0.02 um, and a 0.5 um Metal2 line with neighbours 0.30 and 0.25 um away reads 0.01 um.

We do not look at 45-degree rules (M1.g, M1.i and kin), minimum space and width (the kit's DRC covers them), TopMetal1, the metal pin, filler or slit datatypes, or inductor regions, which TM2.bR exempts.

Dummies
-------

For every dummy record the GDS must hold the device's body layer over the recorded centre (a 2 nm probe box must lie inside the merged layer):

============  ================  =========================================
device        body layer        centre
============  ================  =========================================
npn13G2       EmWind (33/0)     the PCell origin, the emitter's middle
rppd          PolyRes (128/0)   middle of the w x l body box
sg13_hv_nmos  GatPoly (5/0)     middle of one gate finger over the active
sg13_hv_pmos  GatPoly (5/0)     middle of one gate finger over the active
============  ================  =========================================

The netlist is flattened from the cell's subcircuit, with nets inside a subcircuit named by their instance path and ports taken from the parent. Parasitic R, C and L lines with a value are skipped, and an X line whose model is no subcircuit of the file is a device. A device counts as a dummy of its model when every terminal lies on one net. That net is compared with the record's net by its last path element, with the pieces that resistance extraction writes as NET__<suffix> taken as NET, and models and nets are compared without case (Magic writes npn13g2, the pin list npn13G2). For each model and net, the netlist misses as many dummies as the pin list records beyond those it finds.

``missing_dummies`` is the larger of the two views' counts. One dummy removed from the GDS alone or from the netlist alone reads 1, and one removed from both (which an extraction of the changed GDS gives) still reads 1 rather than 2. LVS drops shorted dummies before it compares, so this figure is the only place their loss shows.

We do not check a dummy's size or orientation, that its terminals reach the ring, or that no other device shares its centre.

Rings
-----

Each ring record is an annulus between ``inner_um`` and ``inner_um`` grown by ``width_um``. A point of it is covered where the tap active and Metal1 both lie:

=====  =================================================
kind   tap active
=====  =================================================
ptap   Activ and pSD, outside NWell
ntap   Activ and nSD inside NWell, outside pSD
=====  =================================================

``ring_gaps`` counts the merged pieces of the annulus less the covered part, summed over the rings. A ring cut once reads 1, a ring with nothing drawn reads 1, and a ring drawn narrower than recorded reads 1 (the outer strip). We do not look at contacts, the ring's net, or whether the ring touches anything inside it.

Results
-------

Run on ``build/`` after ``make``, with the netlists of the primitives run (``signoff run signoff/primitives.toml`` on this tree, SIGNOFF PASS), whose rules bench judged the tile's row with the same figures. The tile and the MOS cells are extracted with wire resistance, the npn arrays with capacitance only.

====================  =============  ====================  ===============  =========
cell                  lu_b_worst_um  wide_space_margin_um  missing_dummies  ring_gaps
====================  =============  ====================  ===============  =========
``npn_m4n24``         2.1000         0.0150                0                0
``npn_m1n8``          2.1000         0.0150                0                0
``mirror_bias_nmos``  14.9500        see below             0                0
``mirror_k4``         13.1500        see below             0                0
``pair_bg``           10.7500        see below             0                0
``pair_min``          6.3500         see below             0                0
``primitive_tile``    14.9500        0.0150                0                0
====================  =============  ====================  ===============  =========

Margins against the rows: 5.05 um under the 20 um of latchup_distance, and 0.015 um over the 0 of wide_metal_space. The tile holds 256 dummies (120 sg13_hv_nmos, 66 sg13_hv_pmos, 62 npn13G2 and 8 rppd) and 21 rings. mirror_ptat_nmos and mirror_const_nmos read as mirror_bias_nmos. The MOS cells draw no Metal line wide enough for a wide-line rule, so their margin is the search distance and only the tile's figure is given.

The tile's LU.b worst lies in the middle row of the NMOS mirrors, 14.95 um from their ptap ring, and the npn arrays' worst is 2.1 um on the lower edge of a PCell's collector active. The tightest wide-line space is inside the kit's npn13G2 PCell: its 0.7 um wide emitter Metal1 lies 0.235 um above its own base strip, over a run of 0.7 um. The kit's M1.e, with its 1 um run, would not look at that space, but ours does. In the tile the tightest Metal2 space is 0.6 um between the rppd arrays' channel tracks (rule 0.24 um).

The rppd arrays, the PMOS cells and the decaps hold no N+ active outside a well, so the command refuses them (LU.b would measure nothing) and they are measured only inside the tile. As probes we erased, in copies of the tile's GDS, the PolyRes body of one rppd dummy and the gate poly of one sg13_hv_pmos dummy of ``mirror_bg_pmos``, and ``missing_dummies`` read 1 each time.
