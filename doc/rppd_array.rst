rppd interdigitated array
=========================

``pegref.primitives.rppd_array`` draws the ratio-setting resistors of one block as a single row of straight rppd segments. Every group is a series chain of equal unit segments, and the groups are interleaved so that each group's centroid is the centre of the row. A matched run of trim segments sits at the centre, with a tap between each two, and continues the ladder group. Dummies close both ends of the row, and a ptap ring on VSSA closes the array.

Every segment is the kit's rppd PCell, unbent (b = 0). The trim segments have the unit's length and a larger width, so their heads carry the same share of their resistance as the unit's heads do. This keeps the tap ratios from moving with the rppd corner and with temperature, because the head resistance follows other coefficients than the body.

Ports
-----

=============  ==================================================================
port           description
=============  ==================================================================
``<G>A``       first end of group G
``<G>B``       second end of group G (not for the ladder group)
``T0`` to Tn   ladder taps; T0 joins the ladder group's second end, Tn is the top
``VSSA``       ptap ring, substrate and both ends of every dummy
=============  ==================================================================

Group ends are labelled on Metal2 at the left (A) and right (B) edges, taps on Metal3 at the top and bottom edges, and VSSA on the ring's Metal1. Every port wire ends 0.5 um outside the ring.

Matrix
------

================  ============  =========  =======================================  ====  ==============
cell              unit w x l    trim w     groups (segments)                        taps  size (um)
================  ============  =========  =======================================  ====  ==============
``rppd_bandgap``  1.0 x 10.5    3.88       R1 10, R2 44 (ladder), RL 24, RB 30,     16    264.6 x 44.2
                                           RZ 40
``rppd_narrow``   0.5 x 5.0     0.5        RA 2, RB 2 (ladder)                      2     11.5 x 23.1
================  ============  =========  =======================================  ====  ==============

Each array has two dummies at each end.

The bandgap's array follows the bandgap's sizing code. A unit segment is 2.768 kohm at typical and 27 C, so R1 is 27.7 kohm, the lift resistor RL 66.4 kohm, the beta-multiplier resistor RB 83.0 kohm and the nulling resistor RZ 110.7 kohm. The ladder runs 44 units (4.4 R1) from R2A to T0, then 15 trim segments of 0.719 kohm (0.0260 R1). Tap 8 sits 4.608 R1 above R2A, and the whole ladder is 4.790 R1. RL is half of the whole ladder, rounded to an even count, so that x sits level with t15 (finding H13 in the review table). The benches read these ratios from ``pegref/blocks/bandgap/drawn_ratios.inc``, which the sizing code writes.

The drawn resistance of a segment uses the kit model's own terms at res_typ and 27 C: 260 ohm per square, the width increased by 12 nm (6 nm in the subcircuit and 6 nm from the model's xw), and 35 ohm um of head resistance at each end. The test ``test_schematic_ratio_agrees_with_the_drawn_formula`` runs the bench on the schematic netlists, so the kit model itself is set against this formula, and R2 over R1 agreed to 1e-6.

Construction
------------

- Segments are 0.3 um apart, body to body, so the pSD, SalBlock and EXTBlock of neighbours merge. The kit allows 0.18 um (Gat.b) up to 0.36 um in this form, and from 0.82 um with separate implants. Every gap in the row is the same.
- The unit groups are placed by ``pegref.primitives.centroid.interleave``, which mirrors the left half of the row into the right. The trim run takes the centre, so every group count must be even.
- Chain links alternate between the north and the south channel above and below the row. Each group owns one 2 um Metal2 track in each channel, and every member of a group reaches its tracks through the same Metal1 stubs and Via1 arrays. The south channel lists the groups in the reverse order of the north one, so the two stubs of any member add up to the same length in every group.
- The ladder's last segment and the first trim segment meet on one more south track. The trim segments are joined by Metal1 straps at their pads, and each tap leaves on a Metal3 line.
- Dummy pads are strapped on Metal1 to the ring's sides.
- The ring is drawn by ``pegref.primitives.guard_ring``, 1 um outside the row and channels.

Wiring resistance
-----------------

The arrays are extracted with ``parasitics = "c"``, so the bench sees no wire resistance. The test ``test_wiring_adds_little_to_any_tap_ratio`` adds it up by hand from the drawn geometry, at the high metal corner of the kit's extraction rules (Metal1 0.135 and Metal2 0.103 ohm per square, 20 ohm for each Via1). In the bandgap's array the stubs and links add 0.28 to 0.31 % to each group, most of it the same for every unit, so it cancels in the ratios. What is left moves the tap ratios by 0.028 % at T0 up to 0.0504 % at T15, because the trim segments carry almost no wire and the ten R1 segments carry the longest Metal2 links. The test holds it under 0.05 %, which the array missed by 0.0004 % once RL went from 18 to 24 units and the row grew by 44 um, so the test stands as a listed miss. The shift is a quarter of rppd_ratio's 0.1 %, and the trim corrects a ratio error of this size. The poly contact bars are left out of this sum.

Refused parameter sets
----------------------

A set that cannot be drawn raises ``RppdArrayError`` before any file is written:

- a kit other than ihp-sg13g2;
- a width or length below 0.5 um, where the PCell silently draws 0.5 um, above 1 mm, or off the 5 nm grid, where the PCell draws shapes off grid;
- fewer than two taps, or a tap count that is not a whole number;
- a group count below 1, an odd group count, or more than one odd count (no interleaving fits);
- a ladder that is not one of the groups, a group name that is not an upper-case identifier or that reads like a tap, and groups whose nets repeat (a group VSS would end on VSSA);
- fewer than one or more than four dummies at each end.

We drew single PCells and ran the kit's DRC deck through signoff on each. Widths of 0.5, 0.505, 0.51, 0.555, 0.8, 3.86, 5.2, 5.5, 10 and 20 um and lengths of 0.5 and 0.505 um were clean. A width of 0.495 um failed Sal.c, 0.501 um failed the 5 nm grid checks, and a length of 0.495 um was drawn as 0.5 um. Three 1 x 10 um segments at spacings of 0.3, 0.82 and 1.0 um were clean, 0.5 and 0.8 um failed pSD.b, EXTB.b, EXTB.c or Sal.b, and 0.15 um failed Gat.b.

Results
-------

From ``signoff run signoff/primitives.toml`` on this tree, bench ``benches/primitives/rppd.sp``, on the extracted netlists. The bench drives 3 uA through R1 and through the ladder from T15 to R2A, and prints as ``ratio_error_pct`` the worst of the 16 tap ratios against their drawn ratios. Tap 15 is the whole ladder, so R2 over R1 is among them.

===========================  ================  ================  ================  ======================
figure                       typical, 27 C     slow_cold, -40 C  fast_hot, 125 C   40 samples at typical
===========================  ================  ================  ================  ======================
``ratio_error_pct``          4.9e-5 %          9.5e-5 %          6.7e-5 %          0.0045 to 0.645 %
``r2_over_r1``               4.790             4.790             4.790             4.769 to 4.821
``rl_error_pct``             1.8e-5 %          2.0e-5 %          1.7e-5 %          0.0013 to 0.684 %
``rb_error_pct``             2.6e-5 %          2.8e-5 %          2.4e-5 %          0.0040 to 0.638 %
``rz_error_pct``             3.9e-5 %          4.2e-5 %          3.5e-5 %          0.0007 to 0.690 %
``narrow_ratio_error_pct``   1.2e-6 %          1.3e-6 %          1.1e-6 %          0.047 to 2.65 %
===========================  ================  ================  ================  ======================

Only ``ratio_error_pct`` of the bandgap's array is judged. rppd_ratio met 9.5e-5 % against its limit of 0.1 % (margin 0.0999 %), and rppd_ratio_mismatch met 0.645 % at its worst sample against 1.0 % (margin 0.355 %). With RL at 24 units the row holds six more segments, so the samples draw other values than before, when the worst read 0.371 %. The other figures are printed for this note. The corners move the tap ratios by less than 1e-4 %, as expected with the heads' share equal in unit and trim segments. Under mismatch the narrow array, with two segments of 2.5 um2 a group against ten and more of 10.5 um2 in the bandgap's, spreads several times wider, and its worst sample (2.65 %) would not meet the 1 % of rppd_ratio_mismatch.

The fault ``resistor_spacing_cut`` draws the segments 0.15 um apart and must fail drc.
