# pegref-primitives

pegref is a Python library of IHP SG13G2 layout primitives and of the blocks built only from them. The primitives are a 1:N common-centroid npn13G2 array, an interdigitated rppd array with dummies and trim taps, sg13_hv mirrors and a differential pair, ptap and ntap rings and cap_cmim decoupling. The blocks are a bandgap reference (`bandgap`) and a bias tree (`bias_tree`), with the trim and sequencer RTL co-simulated in ngspice.

Every cell is drawn from Python with the kit's SG13_dev PCells in KLayout, and its netlist and pin list are written by separate code from the same parameters, so LVS compares two independent views. Each primitive and block is proven by its own ngspice bench over corners and mismatch, and must be clean in DRC and LVS and still in specification after extraction.

## Status

Every primitive is drawn at the plan's points, and with `primitive_tile` the 18 cells pass DRC, LVS and extraction in `signoff run signoff/primitives.toml`. The MOS cells and the tile are extracted with wire resistance, the others with capacitance only. Every primitive row and the project's own rule and matching rows pass there at three corners and 40 mismatch samples, four faults are caught, and the run ends SIGNOFF PASS. The bandgap is sized (`python -m pegref.blocks.bandgap.sizing`), netlisted from the primitives alone and proven on its schematic: in `signoff run signoff/bandgap.toml` its operating point, supply current, phase margin, supply rejection, line change, start-up and power-down rows and the project's own rows for the power-down current at 1.65 V and IPTAT's line change are met on the schematic at three corners and both supplies, and so are its drift at three corners and over 40 mismatch samples after a one-temperature trim, the agreement of the drift's extrema with a numpy reduction of the raw file, and its trim range and steps; seven faults are caught (`doc/bandgap.rst`, `doc/controller.rst`). The stretch row of supply rejection over 40 mismatch samples is printed and missed by one sample, and the project's drift target of 12 ppm/C is missed in 20 of the 40 samples. The enable sequencer and trim register (`rtl/bandgap_ctrl.v`) pass their Icarus testbench, and in ngspice through `d_cosim` they raise READY 78 clock periods after the request, with VREF within 0.05 mV of its operating point, at three corners, both ends of the clock range and both supplies on the schematic (`doc/controller.rst`). The bandgap's layout and the bias tree are not built yet, so that run ends OPEN. Everything not built yet is listed, with its reason, in `signoff/pending`, which CI prints on every run.

| cell | what it is |
|---|---|
| `npn_m4n24` | the bandgap's array: Q1 (4 units), Q2 (96) and Q3 (4) in one centroid, 104 devices and 46 dummies (drawn, not netlisted) |
| `npn_m1n8` | one unit against 8 in a 3 x 3 core, 9 devices and 16 dummies (drawn, not netlisted) |
| `rppd_bandgap` | the bandgap's resistors: R1, the ladder R2 with 16 taps, RL, RB and RZ interleaved in one row of 1 x 10.5 um segments; the benches read its ratios from `pegref/blocks/bandgap/drawn_ratios.inc` |
| `rppd_narrow` | the narrowest legal segment (0.5 um) in a small array of two groups and two taps |
| `mirror_bg_pmos` | the bandgap's upper bus: MP1, MP2, MP3 and the IPTAT source, 2 units of sg13_hv_pmos 4/8 each |
| `mirror_bm_pmos`, `mirror_load_pmos` | the amplifier's beta-multiplier mirror and first-stage load, 1:1 |
| `mirror_bias_nmos` | the amplifier's bias line: diode BN, the beta-multiplier device (K = 4) and the tail and second-stage sinks (K = 2) |
| `mirror_ptat_nmos`, `mirror_const_nmos` | the bias tree's NMOS mirrors, a diode against four outputs |
| `mirror_k4` | K = 4 against one diode, the extreme point |
| `pass_tree` | the bandgap's 16-way binary pass tree, 30 sg13_hv_pmos switches with their n-well on NW |
| `pair_bg` | the bandgap's input pair, cross-coupled, 480 um2 per device |
| `pair_min` | the smallest legal pair |
| `cmim_miller`, `cmim_bias` | the Miller capacitor (4.06 pF) and the bias loop capacitor (20 x 20 um) |
| `cmim_large` | a 21.7 pF decap, the density point |
| `switch_pmos`, `switch_nmos`, `switch_weak_pmos` | the bandgap's second stage, enable switches and start-up devices, in rows |
| `trim_pmos`, `trim_nmos` | the bandgap's trim inverters |
| `primitive_tile` | every cell above side by side, their rings joined on VSSA |

See `doc/npn_array.rst`, `doc/rppd_array.rst`, `doc/mos_mirror.rst`, `doc/mos_pair.rst` and `doc/cmim_decap.rst` for the primitives, `doc/rules.rst` for the own rule and matching measurements, `doc/design_review.rst` for the review findings and `doc/ci_budget.rst` for the cost of CI. `doc/controller.rst` describes the controller and its cosim bench, `doc/bias_tree.rst` holds the rules that the bias tree must meet, and `doc/studies/` the sketch simulations behind them and the bandgap's own studies (the startup bench's step control, the upper sources at their knee, the temp bench's step, the trim code swept at fast_hot, the terms of the drift over mismatch, the clock edges of the cosim bench), whose decks and scripts are in `benches/studies/`.

## Use

On a machine with the tools below, two commands do everything, from a fresh clone on:

```
make          # the venv, every layout, netlist and pin list and the controller's cosim library into build/
make check    # the RTL testbench and the unit tests, then signoff run on signoff/primitives.toml and signoff/bandgap.toml
```

The first `make` creates `.venv` and installs the Python packages that `pyproject.toml` lists (klayout, numpy, spicelib and pytest) into it, and every later call uses that venv's Python. pegref itself is not installed, because signoff runs `make` in a copy of the tree with its faults planted, and that copy must import its own `pegref`. `make check` is the test command, and `.ci/run` installs the apt packages and then calls `make` and `make check`.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction, benches over corners and mismatch, faults |
| KLayout 0.30 | drawing, with the kit's PCells loaded through KLAYOUT_PATH |
| ngspice 45 | every bench, and its `vlnggen` script, which builds the controller's `d_cosim` library |
| Icarus Verilog 13 | the controller's testbench |
| Verilator 5 and g++ | the lint of the RTL, and the library that `vlnggen` builds |
| Magic and Netgen | extraction and LVS, run by signoff |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`) |
| Python 3.11 with its venv module | the library, and the `.venv` that make creates |
| pytest, klayout, numpy, spicelib (Python packages) | the unit tests, the own checks and the reading of ngspice's binary raw files, installed into `.venv` by make |
| GNU make, rsync | the build and the lock copy |

Only a `SIGNOFF PASS` line from `signoff run` is a sign-off. OPEN means that everything that failed is on the pending list, so an OPEN cell is not signed off.

The lab document that the specification started from ("How to Design Bandgap Circuits", Lab02 Specifications) names a process that is not installed here, so IHP SG13G2, the kit on this machine, stands in for it. Every tool that the plan names is on this machine's image, and make installs the Python packages.

## Layout of the repository

| path | holds |
|---|---|
| `pegref/primitives/` | one module for each primitive, and `centroid.py`, the group assignment they share |
| `pegref/checks/` | the own rule and matching measurements, run by signoff as the `rules` bench |
| `pegref/analysis/` | the point and smoothness checks of swept bandgap curves, the post commands of the `vdda` and `temp` benches, the `temp` bench's driver (`tempbench.py`), the trim choice and search, and `seeded.py`, which runs a bandgap bench from a settled power-up (`doc/analysis.rst`, `doc/bandgap.rst`) |
| `pegref/blocks/bandgap/` | the bandgap's sizing code, the parameters and drawn-ratio include it writes, and its netlist from the primitives |
| `pegref/tile.py` | `primitive_tile`, every matrix cell side by side |
| `pegref/cells.py` | the cells of the matrix and their parameters |
| `pegref/views.py` | netlist and pin list writer, and the call that draws a cell in KLayout |
| `scripts/` | the KLayout entry point |
| `benches/` | ngspice decks, one folder for each block |
| `rtl/` | the bandgap's controller in Verilog |
| `signoff/` | configurations, the locked limits copied from the lock, and the pending list |
| `tests/` | pytest, and the controller's testbench in `tests/rtl/`; `tests/cases/` holds own inputs and fault patches |
| `doc/` | design notes, the review table and the CI budget |

The locked limits are copied with `rsync -rl --exclude pending ../shared/lock/ .` and are never edited here.
