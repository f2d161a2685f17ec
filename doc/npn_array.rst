npn13G2 common-centroid array
==============================

``pegref.primitives.npn_array`` draws M unit npn13G2 devices (group Q1) against M N devices (Q2) in one common-centroid core, with an optional second unit group of M devices (Q3) in the same centroid. Every device is the kit's npn13G2 PCell at its one characterised size, a 0.07 x 0.9 um emitter with Nx = 1. The core sits inside a full ring of dummies and a closed ptap ring on VSSA.

We match by instance count and placement, not by emitter size. The kit's mismatch model draws each instance's area with 10 % sigma whatever its emitter, so one device carries about 2.6 mV of VBE sigma and only more devices average it down.

Ports
-----

Every device is diode-connected: its base is strapped to its collector inside the array.

=========  ==================================================
port       description
=========  ==================================================
C1, E1     Q1 collector and base, Q1 emitter
C2, E2     Q2 collector and base, Q2 emitter
C3, E3     Q3 collector and base, Q3 emitter (only with Q3)
VSSA       substrate, ptap ring and every dummy terminal
=========  ==================================================

Group pins are labelled on Metal4 and VSSA on the ring's Metal1, all in the top cell.

Matrix
------

=============  ===  ==  ===  ==========  =======  ===========
cell           M    N   Q3   core        dummies  size (um)
=============  ===  ==  ===  ==========  =======  ===========
``npn_m4n24``  4    24  yes  8 x 13      46       90.7 x 65.8
``npn_m1n8``   1    8   no   3 x 3       16       32.7 x 34.7
=============  ===  ==  ===  ==========  =======  ===========

The core is the most nearly square grid that holds every device, and at most twice as wide as it is tall. Unit devices take the sites nearest the centre in point-symmetric pairs, so each group's centroid is the grid centre. With Q3 the pairs alternate Q1, Q3, Q3, Q1. An odd M needs the centre site, which only a grid of odd rows and columns has, and which two unit groups cannot share. The bandgap core, with rows from bottom to top (1 is Q1, 3 is Q3, 2 is Q2)::

    2222222222222
    2222222222222
    2222221222222
    2222231322222
    2222231322222
    2222221222222
    2222222222222
    2222222222222

Construction
------------

- Sites are 5.8 um by 6.21 um, so neighbouring PCells share their p+ substrate rings. The PCell draws those rings without contacts, and we cover every shared ring with a contacted Metal1 grid tied to the outer ptap ring, so no N+ active lies more than about 3 um from a substrate tie.
- Each device carries the same local wiring: a Metal1 strap from collector to base on its right, a Via1 and Metal2 stub up to its group's collector track, and a Via2 from its emitter plate to its group's emitter track.
- Every core row carries one Metal3 track for each net. Each track ends on a Metal4 trunk over the left dummy column and on its mirror over the right one, so every device of a group sees the same path.
- Dummies keep the collector-to-base strap and add an emitter-to-base strap and a strap to the substrate grid, so all four terminals sit on VSSA.
- The ring is drawn by ``pegref.primitives.guard_ring``: 0.6 um of active, pSD and Metal1 with contacts at 0.7 um, 0.8 um outside the shared rings.

Refused parameter sets
----------------------

A set that cannot be drawn raises ``NpnArrayError`` before any file is written: a kit other than ihp-sg13g2, M below 1, N below 2, a count with no grid of aspect 2 or less, an odd M without a centre site or with Q3, more than 400 devices, and any emitter length but 0.9 um.

We drew single PCells at other lengths and ran the kit's full DRC deck on each. Below 0.9 um four of the eight emitter Via1 fall off the emitter metal (V1.c1 and M2.c1 fail). Above 0.9 um the deck is clean, but the emitter core separates from the collector active, and the model is characterised at 0.9 um only (its parameters scale with Nx alone). The deck's own emitter length rule (npn13G2.a) selected no edge at any length we drew, so the library's refusal is the only guard.

Results
-------

From ``signoff run signoff/primitives.toml`` on this tree, bench ``benches/primitives/npn.sp``, extracted netlists with parasitic capacitance. The N group and the unit group each carry 4 uA (bandgap point) or 1 uA (second point).

===========  ===========  ============  ===========  ==================
corner       temperature  npn_m4n24     npn_m1n8     hand ratio (m4n24)
===========  ===========  ============  ===========  ==================
typical      27 C         84.14 mV      55.06 mV     84.14 / 82.20
slow_cold    -40 C        64.65 mV      42.31 mV     64.65 / 63.85
fast_hot     125 C        113.50 mV     74.25 mV     113.50 / 109.04
===========  ===========  ============  ===========  ==================

The printed ``dvbe_ratio`` (delta VBE over kT/q ln N) lies from 1.0124 to 1.0409 for both cells, inside the 0.97 to 1.05 of npn_delta_vbe. The last column divides the simulated delta VBE by kT/q ln 24 worked by hand, and agrees with the printed ratio to four digits.

For npn_delta_vbe_mismatch the bench prints ``dvbe_mv``, the sample's delta VBE less that of two mismatch-free kit devices at the same current densities (``mm_ok=0``). In the corner runs, which carry no mismatch, it read below 1e-7 mV, so the reference matches the extracted array. Over the 40 typical samples its sigma was 1.53 mV and its 3 sigma bounds -4.53 and 4.66 mV, against a limit of 5.0 mV. The hand estimate 2.6 mV x sqrt(1/4 + 1/96) gives 1.33 mV sigma, within the spread that 40 samples allow.

The fault ``npn_ratio_halved`` draws and netlists the bandgap array with N = 12 under the same name, and npn_delta_vbe fails it at 0.79.
