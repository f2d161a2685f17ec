Bias tree
=========

``bias_tree`` takes IPTAT and VREF from the bandgap. IPTAT feeds an NMOS diode that is mirrored to four cascoded sink outputs IP[3:0] of 5 uA at 27 C. The constant current is VREF across a resistor string, held by an NMOS-input OTA that drives a PMOS pass device from VDDA. A matched PMOS on the pass gate copies that current into the NMOS diode of the constant tree, which is mirrored to four sink outputs IC[3:0] of 10 uA. EN gates both trees. The block is not drawn yet (step 7), and every one of its rows is on the pending list.

Rules from the second review
----------------------------

The study "Bias tree study: loop stability and string drift" gives the runs behind these rules.

- The constant-current loop is compensated by a cap_cmim Miller capacitor from the pass gate to the string top, 20 x 20 um in the first sizing. Without it the sketch loop had 11 degrees of phase margin at typical and under 5 degrees at slow_cold.
- ``bias_tree_core`` is ``bias_tree`` with the strap between the string top and the OTA's feedback input left open, and brings both ends out as pins BLO and BLI. The ``bias_loop`` bench probes the loop between them with two ac runs (Tian). The specification row bias_phase_margin holds the margin to at least 50 degrees at every corner, at VDDA of 1.65 and 3.3 V.
- The fault bias_compensation_shrunk draws the capacitor at one tenth of its area and must fail spec:bias_phase_margin. In the sketch that gave 35 to 43 degrees.
- The string is rppd only, because the blocks are made from the primitives alone and no primitive draws rhigh. Alone it drifts by about 177 ppm/C.
- One more NMOS output of the IPTAT mirror sinks about 5.3 % of the constant current from the string top (0.525 uA of 10 uA at 27 C), and the string is sized for the rest. The sink is taken from the bandgap's IPTAT so that it follows the rppd corner, and the sizing code picks its value from the simulated IPTAT slope.
- On the schematic the box drift of every constant output stays below 30 ppm/C at every corner.
