Bias tree study: loop stability and string drift
================================================

The constant current of ``bias_tree`` is VREF across a resistor string. An
NMOS-input OTA drives a PMOS pass device whose source is at VDDA and whose
drain holds the top of the string at VREF, and a matched PMOS on the same gate
copies the current into the NMOS diode of the constant tree. Two review cases
asked whether this loop is stable without compensation and whether the string
can be made of rppd alone. We answered both with study decks on the kit's
device models, before the block is built. VREF and VDDA are ideal sources,
as is the OTA's 1 uA bias in the loop deck, and neither deck has layout
parasitics.

The decks are ``benches/studies/bias_loop_stability.sp`` and
``benches/studies/bias_string_drift.sp``. Each runs in well under a second
beside a copy of the kit's ngspice ``.spiceinit`` with ``PDK`` and
``PDK_ROOT`` set, which loads the OSDI models and puts the kit's model folder
on the source path.

Loop stability
--------------

The sketch follows "pegref-primitives architecture", section "Bias
distribution".

========== =============== ============== ===================================
device     kit model       W/L (um)       role
========== =============== ============== ===================================
xmb, xmt   sg13_hv_nmos    4/4            bias diode and 1 uA tail
xm1, xm2   sg13_hv_nmos    10/2           input pair, xm1 takes the string top
xm3, xm4   sg13_hv_pmos    2/2            mirror load, xm3 diode-connected
xmp        sg13_hv_pmos    20/2, ng = 2   pass device, drain at the string top
xmc        sg13_hv_pmos    20/2, ng = 2   matched copy on the pass gate
xmn        sg13_hv_nmos    10/2           diode of the constant tree
xs0 to xs9 rppd            2/80.21        string, 104 kohm at res_typ
xcc        cap_cmim        20/20          Miller capacitor, pass gate to string top
========== =============== ============== ===================================

The loop is broken between the string top and the gate of xm1. A 0 V source
there keeps the loop closed at DC, and a current source injects at the string
top. Two ac runs (voltage, then current injection) give the voltage and
current loop gains Tv and Ti, and the loop gain is
T = (Tv Ti - 1) / (Tv + Ti + 2). We checked this combination on a small
linear loop with loading on both sides of the break, where it matched the
analytic return ratio to rounding. As a second check, the closed-loop
response from VREF to the string top in a scratch copy of the deck
(uncompensated, tt, 27 C, 3.3 V) peaks by 13.8 dB, which agrees with a margin
near 11 degrees.

The extreme corners were run on copies of the deck with the three ``.lib``
lines and ``.temp`` replaced. In every run the string top sat between 1.0394
and 1.0398 V, and the pass gate at 1.65 V was between 0.66 V (slow_cold) and
0.86 V (fast_hot).

================ ====== ============ ======== ========= ========== ==========
corner           VDDA   capacitor    DC gain  unity     phase      gain
                 (V)                 (dB)     (MHz)     margin     margin
                                                        (deg)      (dB)
================ ====== ============ ======== ========= ========== ==========
tt, 27 C         3.3    none         67.2     21.3      10.7       4.5
tt, 27 C         1.65   none         62.8     20.6      11.1       4.5
ss, -40 C        3.3    none         68.5     24.8      4.5        2.0
ss, -40 C        1.65   none         63.3     24.0      4.8        2.0
ff, 125 C        3.3    none         65.2     16.7      19.9       7.8
ff, 125 C        1.65   none         61.3     16.2      20.4       7.9
tt, 27 C         3.3    20 x 20 um   67.2     2.46      74.1       15.7
tt, 27 C         1.65   20 x 20 um   62.8     2.40      74.3       15.9
ss, -40 C        3.3    20 x 20 um   68.5     2.67      73.4       15.0
ss, -40 C        1.65   20 x 20 um   63.3     2.58      73.7       15.2
ff, 125 C        3.3    20 x 20 um   65.2     2.11      75.2       16.8
ff, 125 C        1.65   20 x 20 um   61.3     2.07      75.3       16.9
tt, 27 C         3.3    one tenth    67.2     13.1      38.1       10.6
tt, 27 C         1.65   one tenth    62.8     12.7      38.4       10.7
ss, -40 C        3.3    one tenth    68.5     14.9      34.9       9.4
ss, -40 C        1.65   one tenth    63.3     14.4      35.3       9.5
ff, 125 C        3.3    one tenth    65.2     10.5      43.2       12.3
ff, 125 C        1.65   one tenth    61.3     10.2      43.5       12.4
================ ====== ============ ======== ========= ========== ==========

Every row comes from ``bias_loop_stability.sp``. The tt rows use mos_tt,
res_typ and cap_typ, the ss rows mos_ss, res_wcs and cap_wcs, and the ff rows
mos_ff, res_bcs and cap_bcs. "One tenth" is a 6.32 um square.

The review's estimate holds. Without a capacitor the loop has 11 degrees at
tt and under 5 degrees at slow_cold. The OTA's output (the pass and copy
gates) and the string top form two poles of similar frequency, and the pass
device adds a gain near 7 between them (70 uS into 104 kohm in the tt,
3.3 V operating point). A cap_cmim of 20 x 20 um (about
0.6 pF at cap_typ) from the pass gate to the string top splits them and gives
73 to 75 degrees at all three corners and both supplies, with the unity-gain
frequency at 2.1 to 2.7 MHz. A scratch sweep of the side (tt, 27 C, 3.3 V) reached
50 degrees at 9 um (51.9 degrees), so the 20 um square leaves room for the
string's routing capacitance after layout. At one tenth of its area the margin
falls to 35 to 43 degrees, so a shrunk capacitor would fail a 50 degree
limit at every corner run here.

The sketch leaves out the EN switches, the four constant outputs and a tail
taken from the bias tree itself. A tail that follows IPTAT was not simulated.
It is smaller when cold, where the uncompensated margin is lowest, and it
lowers the OTA's gm there.

Rule for the bias_tree step:

- The constant-current loop is compensated by a cap_cmim Miller capacitor
  from the pass gate to the string top, 20 x 20 um in the first sizing.
- The core view ``bias_tree_core`` leaves one strap open between the string
  top and the OTA's feedback input, at pins BLO and BLI, and the
  ``bias_loop`` bench (two ac runs) probes the loop there.
- The specification row bias_phase_margin holds the phase margin to at
  least 50 degrees at every corner, at VDDA of 1.65 and 3.3 V.
- The fault bias_compensation_shrunk draws the capacitor at one tenth of its
  area and must fail spec:bias_phase_margin.

String drift without rhigh
--------------------------

The string is ten rppd segments of 2 x 80.21 um (104 kohm at res_typ and
27 C), held at 1.04 V by an ideal source, swept by ``dc temp -40 125 1``.
Drift is by the box method, (max - min) / (current at 27 C x 165 C).

The PTAT sink draws from the string top, so the pass device carries the
string current plus the sink. For each sink value the segments are lengthened
by 10 uA / (10 uA - sink), which keeps the total at 10.00 uA at 27 C and
res_typ. The deck has two sinks. The ideal sink is proportional to absolute
temperature and does not change with the res corner. The tracking sink
copies the bandgap's IPTAT as a PTAT voltage (VT ln 24) over an rppd R1 of
4.0 uA, so it follows the rppd corner and the rppd temperature coefficient as
the bandgap's IPTAT does. The deck reaches res_wcs and res_bcs by setting
``rsh_rppd`` to the value of those library sections. We compared that with
runs on the real ``res_wcs`` and ``res_bcs`` sections, which gave the same
figures.

====================== ========== ========== ========== ==========
sink at 27 C           res_typ    res_wcs    res_bcs    sink kind
====================== ========== ========== ========== ==========
none                   176.7      177.1      176.3
0.40 uA                38.6       28.6       50.0       ideal
0.45 uA                25.6       16.6       36.4       ideal
0.50 uA                15.0       22.4       24.8       ideal
0.40 uA                46.3       46.6       46.0       tracking
0.45 uA                33.5       33.7       33.2       tracking
0.50 uA                22.7       22.9       22.5       tracking
0.525 uA               18.2       18.3       17.9       tracking
0.55 uA                18.9       18.7       19.1       tracking
====================== ========== ========== ========== ==========

Drift in ppm/C, all from ``bias_string_drift.sp`` at the res corner named in
the column.

The rppd string alone drifts by about 177 ppm/C, more than the review's
150 ppm/C estimate, because the kit's rppd model carries 170 ppm/K with a
positive second-order term. Its current falls from 10.09 uA at -40 C to
9.80 uA at 125 C (res_typ). A sink of 0.45 uA cuts the drift to 26 ppm/C
(ideal) or 33 ppm/C (tracking). The best ideal sink at res_typ is near
0.50 uA (15.0 ppm/C), and the best tracking sink is near 0.525 uA, about
5.3 % of the output, with 17.9 to 18.3 ppm/C at every res corner. What is
left is the curvature of rppd, which a linear PTAT term cannot remove.

Only the tracking sink keeps its cancellation across the res corners. A sink
that does not scale with the sheet resistance gives 16.6 to 36.4 ppm/C at
0.45 uA. The corners also move the constant current itself. With the tracking
sink of 0.525 uA it is 9.09 uA at res_wcs and 11.11 uA at res_bcs (27 C),
against the specification's 8.5 to 11.5 uA for constant_current. That leaves
about 3.5 % at res_bcs for the mirror ratios and the VREF error.

Rule for the bias_tree step:

- The constant-current string is rppd only.
- One more NMOS output of the IPTAT mirror sinks about 5.3 % of the constant
  current from the string top (0.525 uA of 10 uA at 27 C), and the string is
  sized for the rest.
- The sink is taken from the bandgap's IPTAT, never from a separate PTAT
  source, so that it follows the rppd corner.
- The sizing code picks the sink from the simulated IPTAT slope, because
  that slope is not exactly k/q ln N.
- On the schematic, the box drift of every constant output must stay below
  30 ppm/C at typical, slow_cold and fast_hot. That leaves most of the
  100 ppm/C constant_drift limit for mismatch and layout.
