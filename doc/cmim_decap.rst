cmim decoupling array
=====================

``pegref.primitives.cmim_decap`` draws a decoupling or compensation capacitor as an array of equal cap_cmim units. Every unit is the kit's cmim PCell. The bottom plates are joined into one Metal5 plate (BOT), the top plates into one TopMetal1 plate (TOP), and a ptap ring on VSSA closes the cell. A decap needs no matching, so the array has no dummies.

The size of an array is given as rows and columns of one unit size, or as a target capacitance. A target is turned into the nearest whole count of units at typical, and the count is laid out as the most nearly square grid that holds exactly that many units (a prime count gives a single row).

The drawn capacitance uses the kit model's own terms at 27 C: 1.5 fF/um2 of MIM area and 40 aF/um of perimeter. The corner libraries scale the area term only, by 0.9 at cap_bcs and 1.1 at cap_wcs, and the perimeter term stays at 40 aF/um in every corner. The model's temperature coefficients (3.6e-6 /K and 2e-9 /K2 about 27 C) move a cell by less than 0.04 % between -40 and 125 C.

Ports
-----

======  ==============================================================
port    description
======  ==============================================================
TOP     every top plate, on TopMetal1 (the model's PLUS terminal)
BOT     every bottom plate, on Metal5 (MINUS)
VSSA    ptap ring and substrate
======  ==============================================================

TOP is labelled on TopMetal1 0.15 um inside the top plate's left edge, BOT on the Metal5 border left of the array, clear of the top plate and of any MIM, and VSSA on the ring's Metal1. Each label has a 0.2 um pin box on its metal in the top cell. The netlist lists TOP first, as the LVS of the MIM expects.

Matrix
------

===============  ============  ===========  ==========  ==============  ==============  ==============
cell             unit (um)     units        MIM (um2)   C typical (pF)  C bcs (pF)      size (um)
===============  ============  ===========  ==========  ==============  ==============  ==============
``cmim_miller``  30 x 30       1 x 3        2700        4.064           3.659           94.96 x 33.76
``cmim_bias``    20 x 20       1 x 1        400         0.603           0.543           23.76 x 23.76
``cmim_large``   40 x 40       3 x 3        14400       21.658          19.498          124.96 x 124.96
===============  ============  ===========  ==========  ==============  ==============  ==============

``cmim_miller`` is given as a target of 4.06 pF in 30 x 30 um units, which rounds to three units (the bandgap sizing's choice). Three is prime, so they are drawn in one row. ``cmim_large`` is the density point. Its drawn density over the whole cell, ring included, is 1.387 fF/um2 at typical and 1.249 fF/um2 at cap_bcs. The two small cells lose more of their area to the ring and the plate borders (``cmim_bias`` draws 0.962 fF/um2 at cap_bcs), so only the large cell's density is judged.

Construction
------------

- Units are 0.6 um apart, MIM edge to MIM edge (MIM.b). The PCell draws Metal5 0.6 um around each MIM (MIM.c), so the bottom plates of neighbours overlap. A Metal5 rectangle over the whole array, 0.6 um past the outer MIM edges, makes BOT one shape.
- A TopMetal1 rectangle covers the whole array and reaches 0.06 um past the outer MIM edges. A small unit's own TopMetal1 overhangs its MIM by up to 0.06 um, and an overhang that stopped between two units would leave notches under TM1.a and TM1.b. For an array narrower than 1.64 um the rectangle is widened to that width (TM1.a). TopMetal1 over the array is exempt from the 30 um slit rule (Slt.c), and the strips in the 0.6 um gaps are narrow.
- The ring is drawn by ``pegref.primitives.guard_ring``, 0.5 um outside the Metal5 plate, with 0.6 um of active, pSD and Metal1. The cell's lower left corner is that of the ring's pSD.
- No PWell block is drawn, because Magic reads a MIM over a PWell block as a cap_rfcmim.

Refused parameter sets
----------------------

A set that cannot be drawn raises ``CmimDecapError`` before any file is written:

- a kit other than ihp-sg13g2, or a cell name that is not a plain identifier;
- a unit side below 1.14 um (MIM.a), above 1 mm (the PCell's largest), or off the 5 nm grid;
- a unit area below 1.3 um2 (MIM.f), so 1.14 x 1.14 um is refused and 1.14 x 1.145 um drawn, or above 5625 um2 (MIM.g), so 75 x 75 um is drawn and 75 x 75.005 um refused;
- rows or columns below 1 or not whole numbers, both a count and a target or neither, a target of 0 pF or less, and a target that rounds to no unit (below half a unit's capacitance);
- more than 256 units, or a ring that is not a ptap ring on VSSA.

We ran signoff's DRC, LVS and extraction on four arrays at the limits, all clean: one 1.14 x 1.145 um unit, 2 x 3 units of 1.145 x 1.14 um, one 75 x 75 um unit and two 1.14 x 200 um units. Single PCells just past the limits failed DRC as expected: 1.14 x 1.14 um failed MIM.f and TM1.a, 75 x 75.005 um failed MIM.g, and 1.135 x 2 um failed MIM.a and MIM.h (no Vmim fits).

Results
-------

The figures come from the primitives run, ``signoff run signoff/primitives.toml`` on this tree, which ended SIGNOFF PASS, with ``parasitics = "c"`` for these cells. All three cells are clean in DRC, and LVS matched every unit and the three ports.

===============  ==========  ================  ==================
cell             DRC         LVS               wiring (fF)
===============  ==========  ================  ==================
``cmim_miller``  clean       3 devices match   44.4
``cmim_bias``    clean       1 device matches  10.7
``cmim_large``   clean       9 devices match   163.6
===============  ==========  ================  ==================

Most of the wiring capacitance is BOT to the substrate, which the bench shorts. The bench drives TOP from a source at vdd with 1 V of ac at 1 MHz, holds BOT and the ring at ground, and reads C = imag(I) / (2 pi f). At 1 MHz the model's 55 mohm in series moves the reading by less than 1e-9. It prints ``density_ff_per_um2`` for ``cmim_large`` only, against decap_density (at least 1.0 fF/um2).

======================  ================  ================  ================
figure                  typical, 27 C     slow_cold, -40 C  fast_hot, 125 C
======================  ================  ================  ================
``miller_pf``           4.0798            4.4838            3.6762
``bias_pf``             0.6078            0.6676            0.5480
``large_pf``            21.6977           23.8522           19.5450
``density_ff_per_um2``  1.3895            1.5275            1.2517
======================  ================  ================  ================

decap_density met 1.2517 fF/um2 at fast_hot (cap_bcs) against its limit of 1.0 fF/um2, a margin of 0.25 fF/um2.

The fast_hot reading worked by hand: nine units of 40 x 40 um give 9 x (1.35 x 1600 + 0.04 x 160) = 19497.6 fF at cap_bcs. The temperature coefficients at 125 C add a factor of 1.000372, which gives 19504.9 fF. The extraction adds 22.4 fF from TOP to BOT and 17.7 fF from TOP to the substrate, both in parallel at this bench, so the cell reads 19544.9 fF. Over the cell's 124.96 x 124.96 = 15615.0 um2 this is 1.2517 fF/um2, as printed. The typical reading follows in the same way (21657.6 + 40.1 fF = 21697.7 fF).

The tests in ``tests/test_decap_bench.py`` run the bench on the schematic netlists at cap_typ, cap_bcs and cap_wcs and set every printed capacitance and the density against the same sum of area and perimeter terms to 1e-6. A large cell with half the unit width reads half the density, and a missing or garbled cell prints no density.
