from pegref.blocks.bandgap.parameters import CELLS as BANDGAP
from pegref.primitives.cmim_decap import CmimDecap
from pegref.primitives.mos_mirror import MosMirror
from pegref.primitives.mos_pair import MosPair
from pegref.primitives.npn_array import NpnArray
from pegref.primitives.rppd_array import RppdArray
from pegref.tile import PrimitiveTile

PRIMITIVES = {
    "npn_array": NpnArray, "rppd_array": RppdArray, "mos_mirror": MosMirror, "mos_pair": MosPair,
    "cmim_decap": CmimDecap,
    "tile": PrimitiveTile}


def pass_tree_switches(taps):
    """(gate, drain, source) of a binary pass tree from taps T0.. up to VREF; S<level> selects the odd side."""
    lower = [f"T{tap}" for tap in range(taps)]
    switches = []
    level = 0
    while len(lower) > 1:
        upper = ["VREF"] if len(lower) == 2 else [f"L{level + 1}_{node}" for node in range(len(lower) // 2)]
        for index, net in enumerate(lower):
            gate = f"S{level}" if index % 2 else f"S{level}B"
            switches.append((gate, upper[index // 2], net))
        lower = upper
        level += 1
    return switches


PASS_TREE_PORTS = [f"T{tap}" for tap in range(16)] + ["VREF"] + [
    f"S{level}{suffix}" for level in range(4) for suffix in ("", "B")]

MATRIX = {
    "npn_m4n24": ("npn_array", {"units": 4, "ratio": 24, "second_unit": True}),
    "npn_m1n8": ("npn_array", {"units": 1, "ratio": 8}),
    "rppd_bandgap": BANDGAP["rppd_bandgap"],
    "rppd_narrow": ("rppd_array", {
        "width_um": 0.5, "length_um": 5.0, "trim_width_um": 0.5, "taps": 2, "ladder": "RB",
        "groups": {"RA": 2, "RB": 2}}),
    "mirror_bg_pmos": BANDGAP["mirror_bg_pmos"],
    "mirror_bm_pmos": BANDGAP["mirror_bm_pmos"],
    "mirror_load_pmos": BANDGAP["mirror_load_pmos"],
    "mirror_bias_nmos": BANDGAP["mirror_bias_nmos"],
    "mirror_ptat_nmos": ("mos_mirror", {
        "device": "nmos", "w_um": 4.0, "l_um": 10.0, "units": 2, "reference": "PN",
        "outputs": {"IP0": 1, "IP1": 1, "IP2": 1, "IP3": 1}}),
    "mirror_const_nmos": ("mos_mirror", {
        "device": "nmos", "w_um": 4.0, "l_um": 10.0, "units": 2, "reference": "CN",
        "outputs": {"IC0": 1, "IC1": 1, "IC2": 1, "IC3": 1}}),
    "mirror_k4": ("mos_mirror", {
        "device": "nmos", "w_um": 4.0, "l_um": 10.0, "units": 2, "reference": "KD", "outputs": {"KO": 4}}),
    "pass_tree": BANDGAP["pass_tree"],
    "switch_pmos": BANDGAP["switch_pmos"],
    "switch_nmos": BANDGAP["switch_nmos"],
    "trim_pmos": BANDGAP["trim_pmos"],
    "trim_nmos": BANDGAP["trim_nmos"],
    "switch_weak_pmos": BANDGAP["switch_weak_pmos"],
    "pair_bg": BANDGAP["pair_bg"],
    "pair_min": ("mos_pair", {"w_um": 0.3, "l_um": 0.45, "units": 1}),
    "cmim_miller": BANDGAP["cmim_miller"],
    "cmim_bias": ("cmim_decap", {"width_um": 20.0, "length_um": 20.0, "rows": 1, "columns": 1}),
    "cmim_large": ("cmim_decap", {"width_um": 40.0, "length_um": 40.0, "rows": 3, "columns": 3}),
}
MATRIX["primitive_tile"] = ("tile", {"cells": list(MATRIX)})


def make(primitive, name, parameters):
    """Build a primitive from its parameter set, refusing one that cannot be drawn."""
    try:
        kind = PRIMITIVES[primitive]
    except KeyError:
        raise ValueError(f"no primitive {primitive!r}; known: {', '.join(sorted(PRIMITIVES))}") from None
    if primitive == "tile" and "cells" in parameters:
        parameters = {**parameters, "cells": tile_cells(parameters["cells"])}
    try:
        return kind(name=name, **parameters)
    except TypeError as error:
        raise ValueError(f"{primitive}: {error}") from None


def tile_cells(names):
    """Build the matrix cells a tile names, which stay names in its parameters so they pass through JSON."""
    if not isinstance(names, (list, tuple)) or not all(isinstance(name, str) for name in names):
        raise ValueError(f"tile: cells must be a list of cell names, not {names!r}")
    return [cell(name) for name in names]


def cell(name):
    try:
        primitive, parameters = MATRIX[name]
    except KeyError:
        raise KeyError(f"no cell {name!r}; known cells: {', '.join(sorted(MATRIX))}") from None
    return make(primitive, name, parameters)
