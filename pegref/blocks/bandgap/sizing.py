import argparse
import datetime
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib

from pegref.analysis.temp import HIGH_C, LOW_C
from pegref.blocks.bandgap import netlist
from pegref.cells import MATRIX, cell, make, pass_tree_switches
from pegref.primitives.cmim_decap import unit_ff
from pegref.primitives.rppd_array import GRID as RPPD_GRID, RppdArray, segment_ohm

ROOT = pathlib.Path(__file__).resolve().parents[3]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"
LIMITS = ROOT / "signoff" / "bandgap.limits.toml"
PARAMETERS = pathlib.Path(__file__).with_name("parameters.py")
RATIOS = pathlib.Path(__file__).with_name("drawn_ratios.inc")
TRIM_TARGET = pathlib.Path(__file__).with_name("trim_target.inc")
BOLTZMANN_OVER_Q = 8.617333e-5  # V/K

# PLAN
RATIO = 24  # N
UNITS = 4  # M, also Q3
BRANCH_UA = 3.0  # at 27 C
TAP_FRACTION = 0.026  # of R1
TAPS = 16
MIDDLE_CODE = 8
BIAS_UA = 0.9
NULLING_GM = 1.6  # RZ gm6; at 2.5 the zero lands below the crossover and the margin reads 99 deg at 600 kHz
BIAS_WINDOW = 0.2
OFFSET_BUDGET_MV = 0.5
PAIR_SIGMA_MV = 0.75  # measured on 200 um2 per device in the primitives run (S1)
PAIR_SIGMA_AREA_UM2 = 200.0

# LIMITS OF THE SIZING
PHASE_MARGIN_MIN = 55.0
PHASE_MARGIN_TARGET = 60.0
SHRUNK_MARGIN_MAX = 40.0
SUPPLY_CURRENT_MAX_UA = 40.0
SUPPLY_CURRENT_TARGET_UA = 30.0
FORCED_AGREEMENT_MV = 1.0
SETTLING_MV = 10.0  # at 50 us after release
ZERO_SLOPE_CODES = (4.0, 12.0)
BOX_C = (LOW_C, HIGH_C)  # the drift rows' box
TAIL_HEADROOM_MIN_V = 0.1

# UNIT SIZES OF THE CELLS
RPPD_WIDTH_UM = 1.0
RPPD_LENGTH_UM = 10.5
MIRROR_PMOS = (4.0, 8.0)  # w, l of every upper-bus, load, beta-multiplier and switch PMOS
MIRROR_NMOS = (4.0, 10.0)
WEAK_PMOS = (0.3, 10.0)
WEAK_STACK = 9  # with the injector, ten units: two rows keep every device near a tie
UPPER_UNITS = 2  # units a device of mirror_bg_pmos (MP1, MP2, MP3, MPI)
LOAD_UNITS = 2  # units a device of mirror_load_pmos
SECOND_STAGE_UNITS = 2 * LOAD_UNITS  # twice the load current at the load's current density: no systematic offset
PASS_SWITCH = (1.0, 0.4)
PAIR_UNIT = (6.0, 5.0, 2)  # w, l, ng
MILLER_UNIT_UM = 30.0
MILLER_COUNTS = (2, 3, 4, 6, 8)  # units tried, fewest first
LOOP_POINTS = [("typical", 3.3), ("slow_cold", 1.65), ("slow_cold", 3.3), ("fast_hot", 1.65), ("fast_hot", 3.3)]


class SizingError(RuntimeError):
    """A device fact that could not be simulated or a sizing that misses a limit."""


# CORNERS
def corners(path=LIMITS):
    try:
        table = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the corners of {path}: {error}") from None
    found = {corner["name"]: corner for corner in table.get("corner", [])}
    for name in ("typical", "slow_cold", "fast_hot"):
        if name not in found:
            raise SizingError(f"{path} has no corner {name}")
    return found


def model_lines(corner, vdd=None):
    return [
        f".lib {MODELS}/cornerMOShv.lib mos_{corner['process']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {MODELS}/cornerRES.lib res_{corner['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{corner['cap']}",
        f".temp {corner['temp']}",
        f".param vdd={vdd if vdd is not None else corner['vdd']}",
        ".option reltol=1e-5",
    ]


# NGSPICE
def ngspice(title, lines, control, figures, files=()):
    """One ngspice run in a folder of its own; every name in figures must be printed as `name = value`."""
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on PATH")
    deck = [title, *lines, ".control", "set num_threads=1", "optran 1 1 1 0 10u 0", *control, ".endc", ".end"]
    with tempfile.TemporaryDirectory(prefix="bandgap_sizing_") as folder:
        shutil.copy(f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
        pathlib.Path(folder, "run.sp").write_text("\n".join(deck) + "\n")
        if os.environ.get("BANDGAP_SIZING_KEEP"):
            shutil.copytree(folder, pathlib.Path(os.environ["BANDGAP_SIZING_KEEP"]) / pathlib.Path(folder).name)
        environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT, OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=900)
        written = {name: pathlib.Path(folder, name).read_text() for name in files
                   if pathlib.Path(folder, name).is_file()}
    values = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", result.stdout, flags=re.M):
        try:
            values[name] = float(value)
        except ValueError:
            continue
    missing = [name for name in figures if name not in values or not math.isfinite(values[name])]
    missing += [name for name in files if name not in written]
    if result.returncode != 0 or missing:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise SizingError(f"{title}: ngspice returned {result.returncode}, no figure {', '.join(missing) or '-'}\n{tail}")
    values.update(written)
    return values


# DEVICE FACTS
def hbt_facts(corner, unit_a):
    """VBE of one npn13G2 at the unit current, and the slopes of VBE (PTAT bias) and delta VBE (1:N)."""
    lines = model_lines(corner, 3.3) + [
        "vdda vdda 0 3.3",
        f"bunit vdda q1 i = {unit_a} * (temper + 273.15) / 300.15",
        f"bratio vdda qn i = {unit_a / RATIO} * (temper + 273.15) / 300.15",
        "xq1 q1 q1 0 0 npn13G2 Nx=1 le=0.9u we=0.07u",
        "xqn qn qn 0 0 npn13G2 Nx=1 le=0.9u we=0.07u",
    ]
    control = [
        f"dc temp {corner['temp'] - 10} {corner['temp'] + 10} 10",
        "let vbe = v(q1)",
        "let dvbe = v(q1) - v(qn)",
        "let vbe_v = vbe[1]",
        "let vbe_slope = (vbe[2] - vbe[0]) / 20",
        "let dvbe_v = dvbe[1]",
        "let dvbe_slope = (dvbe[2] - dvbe[0]) / 20",
        *[f"print {name}" for name in ("vbe_v", "vbe_slope", "dvbe_v", "dvbe_slope")],
    ]
    return ngspice("npn13G2 unit and 1:N facts", lines, control, ["vbe_v", "vbe_slope", "dvbe_v", "dvbe_slope"])


def mos_facts(corner, vdd):
    """VGS of a bias NMOS unit and VSG of an upper-bus PMOS unit, each diode-connected at its current."""
    nmos_w, nmos_l = MIRROR_NMOS
    pmos_w, pmos_l = MIRROR_PMOS
    lines = model_lines(corner, vdd) + [
        "vdda vdda 0 {vdd}",
        f"ibias vdda n {BIAS_UA / 2}u",
        f"xn n n 0 0 sg13_hv_nmos w={nmos_w}u l={nmos_l}u",
        f"ibus p 0 {BRANCH_UA / 2}u",
        f"xp p p vdda vdda sg13_hv_pmos w={pmos_w}u l={pmos_l}u",
    ]
    control = ["op", "let vgs_n = v(n)", "let vsg_p = v(vdda) - v(p)", "print vgs_n", "print vsg_p"]
    return ngspice("hv unit diodes", lines, control, ["vgs_n", "vsg_p"])


def rppd_facts(corner, trim_width_um):
    """rppd of two lengths at the unit width and one trim segment, 1 V across each."""
    long_um = 2 * RPPD_LENGTH_UM
    lines = model_lines(corner, 3.3) + [
        "va a 0 1", "vb b 0 1", "vc c 0 1",
        f"xa a 0 0 rppd w={RPPD_WIDTH_UM}u l={RPPD_LENGTH_UM}u b=0 ps=0.18u",
        f"xb b 0 0 rppd w={RPPD_WIDTH_UM}u l={long_um}u b=0 ps=0.18u",
        f"xc c 0 0 rppd w={trim_width_um}u l={RPPD_LENGTH_UM}u b=0 ps=0.18u",
    ]
    control = ["op", "let unit_ohm = -1 / i(va)", "let long_ohm = -1 / i(vb)", "let trim_ohm = -1 / i(vc)",
               "print unit_ohm", "print long_ohm", "print trim_ohm"]
    values = ngspice("rppd segments", lines, control, ["unit_ohm", "long_ohm", "trim_ohm"])
    per_um = (values["long_ohm"] - values["unit_ohm"]) / RPPD_LENGTH_UM
    squares = RPPD_LENGTH_UM / RPPD_WIDTH_UM
    values["sheet_ohm"] = per_um * RPPD_LENGTH_UM / squares
    values["end_ohm"] = (values["unit_ohm"] - per_um * RPPD_LENGTH_UM) / 2
    return values


def even(value, least=2):
    return max(least, 2 * round(value / 2))


# SIZING
def size(facts, amplifier=None):
    """Every parameter set of the bandgap's cells from the device facts and, once the first transistor-level
    runs are in, the amplifier's own figures; with the reasons of the table."""
    amplifier = amplifier or {}
    table = []
    typical = facts["typical"]
    unit_ohm = typical["rppd"]["unit_ohm"]
    dvbe = typical["hbt"]["dvbe_v"]
    thermal = BOLTZMANN_OVER_Q * 300.15

    # CORE
    r1_units = even(dvbe / (BRANCH_UA * 1e-6) / unit_ohm)
    r1 = r1_units * unit_ohm
    branch = dvbe / r1
    table.append(("N, M", f"{RATIO}, {UNITS}", "lower R2/R1 and offset gain, HBT mismatch inside the trim range"))
    table.append(("R1", f"{r1 / 1e3:.2f} kohm ({r1_units} units)",
                  f"VT ln {RATIO} / I: {thermal * math.log(RATIO) * 1e3:.2f} mV kT/q, {dvbe * 1e3:.2f} mV simulated"))
    table.append(("branch current", f"{branch * 1e6:.3f} uA at 27 C", "delta VBE over R1"))
    # TRIM
    trim_ratio_target = TAP_FRACTION * r1_units
    length = round(RPPD_LENGTH_UM * 1000)
    unit_model = segment_ohm(round(RPPD_WIDTH_UM * 1000), length)
    widths = range(round(RPPD_WIDTH_UM * 1000), 20_000, RPPD_GRID)
    trim_nm = min(widths, key=lambda width: abs(segment_ohm(width, length) / unit_model - trim_ratio_target))
    trim_width = trim_nm / 1000
    trim_ratio = segment_ohm(trim_nm, length) / unit_model
    step_mv = dvbe * trim_ratio / r1_units * 1e3
    table.append(("trim tap", f"{trim_width} um wide, {trim_ratio * unit_ohm:.0f} ohm, {trim_ratio / r1_units:.4f} R1",
                  f"{step_mv:.2f} mV steps, {step_mv * (TAPS - 1):.1f} mV range"))

    # LADDER
    hbt = typical["hbt"]
    ratio = -hbt["vbe_slope"] / hbt["dvbe_slope"]
    r2_units = even(ratio * r1_units - MIDDLE_CODE * trim_ratio)
    middle = (r2_units + MIDDLE_CODE * trim_ratio) / r1_units
    table.append(("R2", f"{r2_units * unit_ohm / 1e3:.1f} kohm ({r2_units} units), tap 8 at {middle:.3f} R1",
                  f"zero slope at {ratio:.3f} R1 from the simulated slopes"))

    # LIFT
    # Q1 and Q3 carry one current, so with 2 RL equal to the ladder above Q3 node x sits level with t15 at every
    # corner, and MP3 sees MP1's drain voltage, which the loop holds against VDDA (H13).
    rl_units = even((r2_units + (TAPS - 1) * trim_ratio) / 2)
    table.append(("RL", f"{rl_units * unit_ohm / 1e3:.1f} kohm ({rl_units} units)",
                  f"2 RL level with R2 and 15 taps, {2 * branch * rl_units * unit_ohm:.3f} V lift at 27 C"))

    # BIAS AND AMPLIFIER
    drawn = MATRIX["rppd_bandgap"][1]["groups"]
    rb_units = amplifier.get("rb_units", drawn["RB"])
    rz_units = amplifier.get("rz_units", drawn["RZ"])
    bias = f"{amplifier['bias_ua']:.2f} uA in BN at 27 C" if "bias_ua" in amplifier else "as drawn, not run yet"
    table.append(("RB", f"{rb_units * unit_ohm / 1e3:.1f} kohm ({rb_units} units)",
                  f"beta-multiplier within {BIAS_WINDOW:.0%} of {BIAS_UA} uA: {bias}"))
    area = PAIR_SIGMA_AREA_UM2 * (PAIR_SIGMA_MV / OFFSET_BUDGET_MV) ** 2
    pair_w, pair_l, pair_ng = PAIR_UNIT
    pair_units = math.ceil(area / (pair_w * pair_l) / 4)
    pair_area = 4 * pair_units * pair_w * pair_l
    sigma = PAIR_SIGMA_MV * math.sqrt(PAIR_SIGMA_AREA_UM2 / pair_area)
    table.append(("input pair", f"{4 * pair_units} units of {pair_w} x {pair_l} um, {pair_area:.0f} um2 a device",
                  f"sigma(Vos) {sigma:.2f} mV from {PAIR_SIGMA_MV} mV at {PAIR_SIGMA_AREA_UM2:.0f} um2"))
    gm6 = f"{NULLING_GM} / gm6, gm6 {amplifier['gm6_us']:.2f} uS" if "gm6_us" in amplifier else "as drawn"
    table.append(("RZ", f"{rz_units * unit_ohm / 1e3:.1f} kohm ({rz_units} units)", f"nulling resistor {gm6}"))
    drawn_pf = MATRIX["cmim_miller"][1]["target_pf"]
    miller_units = amplifier.get("miller_units", round(drawn_pf * 1e3 / unit_ff(MILLER_UNIT_UM, MILLER_UNIT_UM)))
    miller_pf = miller_units * unit_ff(MILLER_UNIT_UM, MILLER_UNIT_UM) / 1e3
    margin = (f"fewest units with {PHASE_MARGIN_TARGET:g} deg at every point, worst {amplifier['worst_margin_deg']:.1f} deg"
              if "worst_margin_deg" in amplifier else "as drawn")
    table.append(("Miller capacitor", f"{miller_pf:.2f} pF ({miller_units} units of {MILLER_UNIT_UM} um)", margin))
    table.append(("second stage", f"{SECOND_STAGE_UNITS} units of {MIRROR_PMOS[0]} x {MIRROR_PMOS[1]} um",
                  "the load's current density at the SINK current (2 x BN), so no systematic offset"))
    table.append(("start-up", f"sense unit on the bus against a BN unit, injector {WEAK_PMOS[0]} x {WEAK_PMOS[1]} um",
                  f"bias start-up pulled up by {WEAK_STACK} weak units in series"))

    pmos_w, pmos_l = MIRROR_PMOS
    nmos_w, nmos_l = MIRROR_NMOS
    weak_w, weak_l = WEAK_PMOS
    stack = ["VDDA"] + [f"W{index}" for index in range(1, WEAK_STACK)] + ["KICK"]
    selects = [name for bit in range(4) for name in (f"S{bit}", f"S{bit}B")]
    trims = [f"TRIM{bit}" for bit in range(4)]
    inverters_p = [switch for bit in range(4) for switch in ((f"TRIM{bit}", f"S{bit}", "VDDA"),
                                                              (f"S{bit}", f"S{bit}B", "VDDA"))]
    inverters_n = [switch for bit in range(4) for switch in ((f"TRIM{bit}", f"S{bit}", "VSS"),
                                                              (f"S{bit}", f"S{bit}B", "VSS"))]
    cells = {
        "rppd_bandgap": ("rppd_array", {
            "width_um": RPPD_WIDTH_UM, "length_um": RPPD_LENGTH_UM, "trim_width_um": trim_width, "taps": TAPS,
            "ladder": "R2", "groups": {"R1": r1_units, "R2": r2_units, "RL": rl_units, "RB": rb_units,
                                       "RZ": rz_units}}),
        "mirror_bg_pmos": ("mos_mirror", {
            "device": "pmos", "w_um": pmos_w, "l_um": pmos_l, "units": UPPER_UNITS, "reference": "MP1",
            "gate": "BUS", "outputs": {"MP2": 1, "MP3": 1, "MPI": 1}}),
        "mirror_bm_pmos": ("mos_mirror", {
            "device": "pmos", "w_um": pmos_w, "l_um": pmos_l, "units": 2, "reference": "PD", "outputs": {"PO": 1}}),
        "mirror_load_pmos": ("mos_mirror", {
            "device": "pmos", "w_um": pmos_w, "l_um": pmos_l, "units": LOAD_UNITS, "reference": "LD",
            "outputs": {"LO": 1}}),
        "mirror_bias_nmos": ("mos_mirror", {
            "device": "nmos", "w_um": nmos_w, "l_um": nmos_l, "units": 2, "rows": 2, "reference": "BN",
            "outputs": {"BM": 4, "TAIL": 2, "SINK": 2}, "sources": {"BM": "BMS"}}),
        "pass_tree": ("mos_mirror", {
            "device": "pmos", "w_um": PASS_SWITCH[0], "l_um": PASS_SWITCH[1], "well": "NW",
            "switches": pass_tree_switches(TAPS),
            "switch_ports": [f"T{tap}" for tap in range(TAPS)] + ["VREF"] + selects}),
        "switch_pmos": ("mos_mirror", {
            "device": "pmos", "w_um": pmos_w, "l_um": pmos_l, "well": "NW",
            "switches": [("O1", "AMP", "VDDA")] * SECOND_STAGE_UNITS
            + [("EN", net, "VDDA") for net in ("AMP", "PD", "O1", "SENSE")]
            + [("BUS", "SENSE", "VDDA"), ("EN", "ENB", "VDDA")],
            "switch_ports": ["AMP", "BUS", "O1", "PD", "SENSE", "EN", "ENB", "VDDA"]}),
        "trim_pmos": ("mos_mirror", {
            "device": "pmos", "w_um": pmos_w, "l_um": pmos_l, "well": "NW", "switches": inverters_p,
            "switch_ports": [*trims, *selects, "VDDA"]}),
        "switch_nmos": ("mos_mirror", {
            "device": "nmos", "w_um": nmos_w, "l_um": nmos_l,
            "switches": [("ENB", "BN", "VSS"), ("ENB", "KICK", "VSS"), ("EN", "ENB", "VSS"), ("BN", "SENSE", "VSS")]
            + [("BN", "KICK", "VSS")] * 3 + [("KICK", "PD", "BN")],
            "switch_ports": ["BN", "PD", "SENSE", "KICK", "EN", "ENB", "VSS"]}),
        "trim_nmos": ("mos_mirror", {
            "device": "nmos", "w_um": nmos_w, "l_um": nmos_l, "switches": inverters_n,
            "switch_ports": [*trims, *selects, "VSS"]}),
        "switch_weak_pmos": ("mos_mirror", {
            "device": "pmos", "w_um": weak_w, "l_um": weak_l, "well": "NW",
            "switches": [("SENSE", "X", "VDDA")] + [("ENB", stack[index + 1], stack[index])
                                                     for index in range(WEAK_STACK)],
            "switch_ports": ["SENSE", "X", "ENB", "KICK", "VDDA"]}),
        "pair_bg": ("mos_pair", {"w_um": pair_w, "l_um": pair_l, "ng": pair_ng, "units": pair_units}),
        "cmim_miller": ("cmim_decap", {"width_um": MILLER_UNIT_UM, "length_um": MILLER_UNIT_UM,
                                       "target_pf": round(miller_pf, 2)}),
    }
    return cells, table


# TRANSISTOR-LEVEL RUNS
def bench_lines(point, name, overrides=None, code=MIDDLE_CODE, ramp=False, enable=None):
    """Supplies, code, IPTAT terminated by a diode-connected NMOS as a bias tree input, and the block.
    EN and the code bits are tied to VDDA or VSSA, so a supply ramp takes them along."""
    block = netlist.BandgapBlock(name, core=name == "bandgap_core", overrides=overrides or {})
    nmos_w, nmos_l = MIRROR_NMOS
    loop = " lpo lpi" if block.core else ""
    bits = " ".join("vdda" if (code >> bit) & 1 else "0" for bit in (3, 2, 1, 0))
    supply = "pwl(0 0 10u {vdd})" if ramp else "{vdd}"
    lines = model_lines(point["corner"], point["vdd"]) + [
        block.netlist(),
        f"vdda vdda 0 {supply}",
        f"xdut vdda 0 vref iptat {'en' if enable else 'vdda'} {bits}{loop} {name}",
        f"xterm iptat iptat 0 0 sg13_hv_nmos w={nmos_w}u l={nmos_l}u",
        "cload vref 0 5p",
    ]
    if enable:
        lines.append(f"ven en 0 pwl(0 0 {enable}u 0 {enable + 0.01}u {{vdd}})")
    if block.core:
        lines.append("vprobe lpi lpo dc 0 ac 1")
        lines.append("iprobe 0 lpi dc 0 ac 0")
    return lines


def seed(point, overrides=None, code=MIDDLE_CODE, stop_us=70):
    """Every node voltage at the end of a run after a 10 us supply ramp, the start of each operating point.
    ngspice finds no operating point of this block from scratch at the cold corner, while the ramp settles
    at every corner."""
    lines = bench_lines(point, "bandgap", overrides, code, ramp=True)
    control = [f"tran 1u {stop_us}u", "set wr_vecnames", "set wr_singlescale", "wrdata seed.txt all"]
    text = ngspice(f"supply ramp at {point['name']}", lines, control, [], files=["seed.txt"])["seed.txt"]
    rows = [line.split() for line in text.splitlines() if line.strip()]
    names, last = rows[0], rows[-1]
    nodes = {}
    for name, value in zip(names[1:], last[1:]):
        match = re.fullmatch(r"v\((.*)\)", name) or re.fullmatch(r"([^()#]*)", name)
        if match and "#" not in name and not name.startswith("n.") and name != "time":
            nodes[match.group(1)] = float(value)
    if "vref" not in nodes or "xdut.bus" not in nodes:
        raise SizingError(f"supply ramp at {point['name']}: no VREF or upper bus in the seed")
    return nodes


class Seeds:
    """Seeds of every point, made when first asked for. An operating point that fails from one seed is tried
    from the next (a ramp that ends a few microseconds later): from a full .nodeset of the settled state, ngspice
    45 still fails some of these operating points in its first gmin step with a NaN in the HBT's self-heating,
    and which ones changes with the last digits of the seed."""

    STOPS_US = (70, 76, 83)

    def __init__(self, overrides):
        self.overrides = overrides
        self.found = {}

    def get(self, point, index):
        key = (point["name"], index)
        if key not in self.found:
            self.found[key] = seed(point, self.overrides, stop_us=self.STOPS_US[index])
        return self.found[key]

    def run(self, point, action):
        """action(nodes) from each seed in turn until one runs."""
        errors = []
        for index in range(len(self.STOPS_US)):
            try:
                return action(self.get(point, index))
            except SizingError as error:
                errors.append(str(error).splitlines()[0])
        raise SizingError("; ".join(errors))


def nodeset(nodes, core=False):
    items = []
    for node, value in nodes.items():
        if core and node == "xdut.bus":
            items += [f"v(lpo)={value:.6g}", f"v(lpi)={value:.6g}"]
        elif node != "vdda":
            items.append(f"v({node})={value:.6g}")
    return [".nodeset " + " ".join(items[start:start + 6]) for start in range(0, len(items), 6)]


def operating_point(point, cells, nodes, code=MIDDLE_CODE, overrides=None):
    """VREF, IDDA, branch currents and the amplifier's state from one op started at the seed."""
    groups = cells["rppd_bandgap"][1]["groups"]
    ratios = {name: value for name, value, _ in drawn_ratios(cells)}
    lines = bench_lines(point, "bandgap", overrides, code=code) + nodeset(nodes)
    control = [
        "op",
        "let vref_v = v(vref)",
        "let idda_ua = -i(vdda) * 1e6",
        "let i2r1_mv = (v(xdut.y) - v(xdut.c2)) * 1e3",
        f"let i1r1_mv = v(xdut.l) * 1e3 / {ratios['bandgap_rl_over_r1']} - i2r1_mv",
        f"let i3r1_mv = (v(xdut.t15) - v(xdut.c3)) * 1e3 / {ratios['bandgap_ladder_over_r1']}",
        "let bus_v = v(xdut.bus)", "let bn_v = v(xdut.bn)", "let x_v = v(xdut.x)", "let tail_v = v(xdut.tail)",
        "let o1_v = v(xdut.o1)", "let sense_v = v(xdut.sense)", "let kick_v = v(xdut.kick)",
        f"let bias_ua = v(xdut.bms) * 1e6 / {groups['RB'] * point['rppd']['unit_ohm']}",
        *[f"let t{tap}_v = v(xdut.t{tap})" for tap in range(TAPS)],
    ]
    names = ["vref_v", "idda_ua", "i1r1_mv", "i2r1_mv", "i3r1_mv", "bus_v", "bn_v", "x_v", "tail_v", "o1_v",
             "sense_v", "kick_v", "bias_ua"] + [f"t{tap}_v" for tap in range(TAPS)]
    stage = [line.split()[0] for line in cell("switch_pmos").netlist().splitlines()
             if line.startswith("x") and line.split()[1:3] == ["AMP", "O1"]]
    gm = " + ".join(f"@n.xdut.xswitch_p.{device}.nsg13_hv_pmos[gm]" for device in stage)
    control += [f"let gm6_us = ({gm}) * 1e6"]
    names.append("gm6_us")

    # START-UP CURRENTS
    # The kick pull-up's top unit hangs from VDDA on ENB, and the core injector drives x while sense is low.
    weak = [line.split() for line in cell("switch_weak_pmos").netlist().splitlines() if line.startswith("xsw")]
    top = next(fields[0] for fields in weak if fields[2] == "ENB" and fields[3] == "VDDA")
    injector = next(fields[0] for fields in weak if fields[1] == "X")
    control += [f"let kick_ua = @n.xdut.xweak.{top}.nsg13_hv_pmos[ids] * 1e6",
                f"let injector_ua = @n.xdut.xweak.{injector}.nsg13_hv_pmos[ids] * 1e6"]
    names += ["kick_ua", "injector_ua"]
    control += [f"print {name}" for name in names]
    return ngspice(f"bandgap op at {point['name']}", lines, control, names)


def phase_margin(point, nodes, overrides=None):
    """Loop gain of bandgap_core by a voltage and a current injection at LPO/LPI, combined as
    T = (Tv Ti - 1) / (2 + Tv + Ti), and its phase margin at the first unity crossing."""
    lines = bench_lines(point, "bandgap_core", overrides) + nodeset(nodes, core=True)
    control = [
        "op",
        "ac dec 20 10 100meg",
        "let tv = -v(lpo) / v(lpi)",
        "alter @vprobe[acmag] = 0",
        "alter @iprobe[acmag] = 1",
        "ac dec 20 10 100meg",
        "let ti = i(vprobe) / (1 - i(vprobe))",
        "let gain = (ac1.tv * ti - 1) / (2 + ac1.tv + ti)",
        "let gain_db = db(gain)",
        "let gain_deg = 180 / pi * cph(gain)",
        "meas ac unity_hz when gain_db=0 fall=1",
        "meas ac unity_deg find gain_deg when gain_db=0 fall=1",
        "let dc_gain_db = gain_db[0]",
        "let dc_deg = gain_deg[0]",
        "let phase_margin_deg = 180 + unity_deg",
        "print phase_margin_deg", "print unity_hz", "print dc_gain_db", "print dc_deg",
    ]
    return ngspice(f"loop at {point['name']}", lines, control,
                   ["phase_margin_deg", "unity_hz", "dc_gain_db", "dc_deg"])


def settling(point, nodes, state, overrides=None, stop_us=61):
    """VREF on a transient from a forced state. From off, EN rises 1 us into the run, after the power-down
    operating point (upper bus, PD and o1 at VDDA, bias line at VSSA). From on, the upper bus is held at
    VSSA and the bias line at VDDA by .ic (no uic), every other node started from the running state."""
    if state == "off":
        off = {node: 0.0 for node in nodes if node.endswith(".t")}
        off.update({f"xdut.{net}": point["vdd"] for net in ("bus", "pd", "o1", "load", "zero", "sense", "enb")})
        off.update({f"xdut.{net}": 0.0 for net in ("bn", "kick", "tail", "x", "y", "l", "c2", "c3")})
        lines = bench_lines(point, "bandgap", overrides, enable=1) + nodeset(off)
    else:
        lines = bench_lines(point, "bandgap", overrides) + nodeset(
            {node: value for node, value in nodes.items() if node not in ("xdut.bus", "xdut.bn")}) + [
            f".ic v(xdut.bus)=0 v(xdut.bn)={point['vdd']}"]
    # trtol=1 as in the startup bench: the default stopped the run from off at slow_cold 1.65 V (H14)
    lines.append(".option trtol=1")
    control = [
        f"tran 0.2u {stop_us}u",
        "meas tran vref_start find v(vref) at=0.5u",
        "meas tran vref_50us find v(vref) at=51u",
        f"meas tran vref_end find v(vref) at={stop_us}u",
        "print vref_start", "print vref_50us", "print vref_end",
    ]
    return ngspice(f"settling from {state} at {point['name']}", lines, control,
                   ["vref_start", "vref_50us", "vref_end"])


def device_facts(trim_width_um=3.86):
    facts = {}
    for name, corner in corners().items():
        facts[name] = {"hbt": hbt_facts(corner, BRANCH_UA * 1e-6 / UNITS),
                       "mos": mos_facts(corner, corner["vdd"]),
                       "rppd": rppd_facts(corner, trim_width_um)}
    return facts


def points(facts, cells):
    """Corner and supply of every transistor-level run, with the facts of its corner."""
    table = corners()
    found = {}
    for name, vdd in LOOP_POINTS:
        found[(name, vdd)] = {"name": f"{name} {vdd} V", "corner": table[name], "vdd": vdd, **facts[name]}
    return found


# PARAMETERS MODULE
def write_parameters(cells, path=PARAMETERS):
    lines = ["# Written by python -m pegref.blocks.bandgap.sizing; rerun it instead of editing this file.",
             "CELLS = {"]
    for name, (primitive, parameters) in cells.items():
        lines.append(f"    {name!r}: ({primitive!r}, {{")
        for key, value in parameters.items():
            if isinstance(value, list) and len(repr(value)) > 80:
                lines.append(f"        {key!r}: [")
                lines += [f"            {item!r}," for item in value]
                lines.append("        ],")
            else:
                lines.append(f"        {key!r}: {value!r},")
        lines.append("    }),")
    lines.append("}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return path


# DRAWN RATIOS INCLUDE
def drawn_ratios(cells):
    """(name, value, words) of every rppd ratio that a bench needs, from the drawn arrays' model terms."""
    bandgap = RppdArray(name="rppd_bandgap", **cells["rppd_bandgap"][1])
    narrow = RppdArray(name="rppd_narrow", **MATRIX["rppd_narrow"][1])
    r1 = bandgap.group_ohms()["R1"]
    ratios = [
        ("bandgap_r2_over_r1", bandgap.group_ohms()["R2"] / r1, "R2 below tap 0"),
        ("bandgap_tap_over_r1", bandgap.trim_ohm() / r1, "one trim segment"),
        ("bandgap_ladder_over_r1", bandgap.tap_ohms()[TAPS - 1] / r1, "R2 and 15 trim segments, up to t15"),
        ("bandgap_rl_over_r1", bandgap.group_ohms()["RL"] / r1, "lift resistor"),
        ("bandgap_rb_over_r1", bandgap.group_ohms()["RB"] / r1, "beta-multiplier resistor"),
        ("bandgap_rz_over_r1", bandgap.group_ohms()["RZ"] / r1, "nulling resistor"),
    ]
    ra = narrow.group_ohms()["RA"]
    ratios += [
        ("narrow_rb_over_ra", narrow.group_ohms()["RB"] / ra, "rppd_narrow: its ladder below tap 0"),
        ("narrow_tap_over_ra", narrow.trim_ohm() / ra, "rppd_narrow: one trim segment"),
    ]
    return ratios


def write_ratios(cells, path=RATIOS):
    lines = ["* Written by python -m pegref.blocks.bandgap.sizing; rerun it instead of editing this file.",
             "* Drawn resistance ratios of the rppd arrays, from the kit model's terms at res_typ and 27 C."]
    for name, value, words in drawn_ratios(cells):
        lines += [f"* {words}", f".param {name} = {value:.9g}", f".csparam {name} = {{{name}}}"]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return path


# CHECKS
def shrunk_miller(parameters):
    """The Miller capacitor at one tenth: every unit's side over sqrt(10), on the grid."""
    count = round(parameters["target_pf"] * 1000 / unit_ff(parameters["width_um"], parameters["length_um"]))
    side = round(parameters["width_um"] / math.sqrt(10) * 200) / 200
    rows = max(divisor for divisor in range(1, count + 1) if count % divisor == 0 and divisor ** 2 <= count)
    return {"width_um": side, "length_um": side, "rows": rows, "columns": count // rows}


def judge(results):
    """Every miss of a sizing limit, as text; an empty list passes."""
    misses = []
    for key, figures in results["points"].items():
        name = f"{key[0]} {key[1]} V"
        if figures["phase_margin_deg"] < PHASE_MARGIN_MIN:
            misses.append(f"{name}: phase margin {figures['phase_margin_deg']:.1f} deg below {PHASE_MARGIN_MIN}")
        if figures["shrunk_margin_deg"] >= SHRUNK_MARGIN_MAX:
            misses.append(f"{name}: {figures['shrunk_margin_deg']:.1f} deg with the Miller capacitor at one tenth, "
                          f"not below {SHRUNK_MARGIN_MAX}")
        for state in ("off", "on"):
            error = abs(figures[f"vref_from_{state}_mv"])
            if error > FORCED_AGREEMENT_MV:
                misses.append(f"{name}: the op from the forced {state} state lands {error:.3f} mV from the op")
            error = abs(figures[f"settle_{state}_mv"])
            if error > SETTLING_MV:
                misses.append(f"{name}: VREF is {error:.2f} mV from the op 50 us after release from {state}")
        spread = max(figures[branch] for branch in ("i1r1_mv", "i2r1_mv", "i3r1_mv")) - min(
            figures[branch] for branch in ("i1r1_mv", "i2r1_mv", "i3r1_mv"))
        if spread > 0.01 * figures["i2r1_mv"]:
            misses.append(f"{name}: branch currents differ by {spread:.3f} mV of I R1")
        if figures["tail_v"] - figures["tail_floor_v"] < TAIL_HEADROOM_MIN_V:
            misses.append(f"{name}: tail at {figures['tail_v']:.3f} V has under {TAIL_HEADROOM_MIN_V} V of headroom")
    hot = results["points"][("fast_hot", 3.3)]["idda_ua"]
    if hot > SUPPLY_CURRENT_MAX_UA:
        misses.append(f"supply current {hot:.2f} uA at fast_hot 3.3 V above {SUPPLY_CURRENT_MAX_UA}")
    low, high = ZERO_SLOPE_CODES
    if not low <= results["zero_slope_code"] <= high:
        misses.append(f"zero slope at code {results['zero_slope_code']:.2f}, outside {low} to {high}")
    return misses


def overrides_of(cells):
    return {name: parameters for name, (_, parameters) in cells.items()}


def size_amplifier(facts):
    """RB from the bias current, RZ from gm6 and the Miller capacitor from the loop, on the transistor level.
    The operating point does not depend on RZ or the capacitor, so one seed a point serves every trial."""
    amplifier = {}
    for _ in range(3):
        cells, _ = size(facts, amplifier)
        point = points(facts, cells)[("typical", 3.3)]
        overrides = overrides_of(cells)
        figures = Seeds(overrides).run(point, lambda nodes: operating_point(point, cells, nodes, overrides=overrides))
        amplifier.update(gm6_us=figures["gm6_us"], bias_ua=figures["bias_ua"])
        if abs(figures["bias_ua"] / BIAS_UA - 1) <= BIAS_WINDOW:
            break
        drawn = cells["rppd_bandgap"][1]["groups"]["RB"]
        amplifier["rb_units"] = even(drawn * (figures["bias_ua"] / BIAS_UA) ** (2 / 3))
    else:
        raise SizingError(f"the bias current stays at {figures['bias_ua']:.2f} uA, outside {BIAS_WINDOW:.0%} of {BIAS_UA}")
    unit_ohm = facts["typical"]["rppd"]["unit_ohm"]
    amplifier["rz_units"] = even(NULLING_GM / (amplifier["gm6_us"] * 1e-6) / unit_ohm)

    for units in MILLER_COUNTS:
        amplifier["miller_units"] = units
        cells, _ = size(facts, amplifier)
        trial = overrides_of(cells)
        seeds = Seeds(trial)
        margins = [seeds.run(point, lambda nodes: phase_margin(point, nodes, trial))["phase_margin_deg"]
                   for point in points(facts, cells).values()]
        print(f"Miller capacitor of {units} units: worst phase margin {min(margins):.1f} deg", flush=True)
        if min(margins) >= PHASE_MARGIN_TARGET:
            amplifier["worst_margin_deg"] = min(margins)
            return amplifier
    raise SizingError(f"no Miller capacitor of {MILLER_COUNTS} units reaches {PHASE_MARGIN_TARGET} deg")


def check(facts, cells):
    """The transistor-level runs on netlists drawn from the sized cells."""
    overrides = overrides_of(cells)
    seeds = Seeds(overrides)
    shrunk = dict(overrides, cmim_miller=shrunk_miller(cells["cmim_miller"][1]))
    results = {"points": {}}
    for key, point in points(facts, cells).items():
        figures = seeds.run(point, lambda nodes: operating_point(point, cells, nodes, overrides=overrides))
        figures["phase_margin_deg"] = seeds.run(point, lambda nodes: phase_margin(point, nodes, overrides))[
            "phase_margin_deg"]
        figures["shrunk_margin_deg"] = seeds.run(point, lambda nodes: phase_margin(point, nodes, shrunk))[
            "phase_margin_deg"]
        figures["tail_floor_v"] = 0.0
        # An operating point started from a nodeset with the buses moved found no solution at slow_cold 1.65 V,
        # so the state that each forced transient comes to rest in stands for the operating point from it.
        for state in ("off", "on"):
            settled = seeds.run(point, lambda nodes: settling(point, nodes, state, overrides))
            figures[f"settle_{state}_mv"] = (settled["vref_50us"] - figures["vref_v"]) * 1e3
            figures[f"settle_{state}_end_mv"] = (settled["vref_end"] - figures["vref_v"]) * 1e3
            figures[f"vref_from_{state}_mv"] = figures[f"settle_{state}_end_mv"]
        results["points"][key] = figures
        print(f"ran {point['name']}", flush=True)

    # ZERO SLOPE OVER THE BOX AT TYPICAL
    # VREF bends down at both ends, so the box drift is least where VREF is equal at -40 and 125 C (zero slope
    # over the box), not where the slope at 27 C is zero; the first sizing took the slope from 17 to 37 C, which
    # put the target 1.1 mV low, about half a code (finding B8 in doc/design_review.rst).
    slopes = []
    for temp in BOX_C:
        corner = dict(corners()["typical"], temp=temp)
        point = dict(points(facts, cells)[("typical", 3.3)], corner=corner, name=f"typical {temp:g} C")
        figures = seeds.run(point, lambda nodes: operating_point(point, cells, nodes, overrides=overrides))
        slopes.append([figures[f"t{tap}_v"] for tap in range(TAPS)])
    per_code = [(slopes[1][tap] - slopes[0][tap]) / (BOX_C[1] - BOX_C[0]) for tap in range(TAPS)]
    step = (per_code[-1] - per_code[0]) / (TAPS - 1)
    results["zero_slope_code"] = -per_code[0] / step
    results["tap_slopes_uv"] = [value * 1e6 for value in per_code]
    taps = [results["points"][("typical", 3.3)][f"t{tap}_v"] for tap in range(TAPS)]
    results["trim_target_v"] = trim_target(taps, results["zero_slope_code"])
    return results


def trim_target(taps, code):
    """VREF at 27 C at a fractional code: linear between the two taps around it.

    VREF is the selected tap, so the tap voltages of one operating point give VREF at every code. A code outside
    0 to 15 has no tap on both sides and is refused."""
    if not 0 <= code <= TAPS - 1:
        raise SizingError(f"zero slope at code {code:.2f}, outside the taps 0 to {TAPS - 1}, so no trim target")
    low = min(int(math.floor(code)), TAPS - 2)
    return taps[low] + (code - low) * (taps[low + 1] - taps[low])


def write_trim_target(results, path=TRIM_TARGET):
    lines = ["* Written by python -m pegref.blocks.bandgap.sizing (a full run, not --no-check); rerun it instead of "
             "editing this file.",
             f"* VREF at 27 C at code {results['zero_slope_code']:.4f}, where the typical design at 3.3 V has zero "
             "slope over -40 to 125 C (VREF equal at both ends), linear between the two taps around it.",
             "* The temp bench's trim search keeps the code nearest this voltage.",
             f".param bandgap_trim_target_v = {results['trim_target_v']:.9g}",
             ".csparam bandgap_trim_target_v = {bandgap_trim_target_v}"]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return path


# REPORT
def print_table(table):
    width = max(len(row[0]) for row in table)
    value_width = max(len(row[1]) for row in table)
    for quantity, value, reason in table:
        print(f"{quantity:<{width}}  {value:<{value_width}}  {reason}")


def print_results(results):
    print(f"{'point':<16} {'VREF V':>9} {'IDDA uA':>8} {'PM deg':>7} {'PM C/10':>8} {'op off':>8} {'op on':>8} "
          f"{'off 50us':>9} {'on 50us':>8} {'tail V':>7} {'bias uA':>8} {'gm6 uS':>7} {'kick uA':>8} {'inj uA':>8}")
    for key, figures in results["points"].items():
        print(f"{key[0] + ' ' + str(key[1]):<16} {figures['vref_v']:>9.5f} {figures['idda_ua']:>8.2f} "
              f"{figures['phase_margin_deg']:>7.1f} {figures['shrunk_margin_deg']:>8.1f} "
              f"{figures['vref_from_off_mv']:>8.4f} {figures['vref_from_on_mv']:>8.4f} "
              f"{figures['settle_off_mv']:>9.4f} {figures['settle_on_mv']:>8.4f} "
              f"{figures['tail_v']:>7.3f} {figures['bias_ua']:>8.3f} {figures['gm6_us']:>7.2f} "
              f"{figures['kick_ua']:>8.4f} {figures['injector_ua']:>8.5f}")
    print("op off/on: VREF where the transient from the forced state comes to rest, minus the op, mV")
    print("off/on 50us: VREF 50 us after EN rises (off) or after the forced state is released (on), minus the op, mV")
    print("kick, inj: current of the kick pull-up from VDDA and of the core injector into x, at the op, uA")
    print(f"zero slope over -40 to 125 C at code {results['zero_slope_code']:.2f} at typical")
    print(f"trim target {results['trim_target_v']:.6f} V (VREF at 27 C at that code)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the bandgap and prove it on the transistor-level netlist.")
    parser.add_argument("--no-check", action="store_true", help="size and write the parameters only")
    args = parser.parse_args(argv)
    print(f"bandgap sizing, {datetime.date.today().isoformat()}")
    try:
        facts = device_facts()
        if args.no_check:
            cells, table = size(facts)
        else:
            amplifier = size_amplifier(facts)
            cells, table = size(facts, amplifier)
    except SizingError as error:
        print(f"SIZING ERROR {error}")
        return 1
    print_table(table)
    write_parameters(cells)
    write_ratios(cells)
    print(f"wrote {PARAMETERS.relative_to(ROOT)} and {RATIOS.relative_to(ROOT)}")
    if args.no_check:
        return 0
    try:
        results = check(facts, cells)
    except SizingError as error:
        print(f"SIZING ERROR {error}")
        return 1
    print_results(results)
    write_trim_target(results)
    print(f"wrote {TRIM_TARGET.relative_to(ROOT)}")
    misses = judge(results)
    for miss in misses:
        print(f"MISS {miss}")
    print("SIZING FAIL" if misses else "SIZING PASS")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
