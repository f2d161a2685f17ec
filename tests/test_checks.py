import json
import math
import os
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from pegref.checks import latchup, matching, netlist, wide_space
from pegref.checks.layout import CheckError, load
from pegref.kit import (
    ACTIV, EMWIND, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NSD, NSD_BLOCK, NWELL, POLYRES, PSD, TOPMETAL2)

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "checks"


# DRAWING
def box(x1, y1, x2, y2):
    return db.Box(*(round(value * 1000) for value in (x1, y1, x2, y2)))


def polygon(*points):
    return db.Polygon([db.Point(round(x * 1000), round(y * 1000)) for x, y in points])


def write_gds(path, shapes, name="small"):
    """shapes: a list of (layer, shape) in drawing order."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for spec, shape in shapes:
        cell.shapes(layout.layer(*spec)).insert(shape)
    layout.write(str(path))
    return path


def drawn(tmp_path, shapes, name="small"):
    return load(write_gds(tmp_path / f"{name}.gds", shapes, name))


def tie(x1, y1, x2, y2):
    return [(ACTIV, box(x1, y1, x2, y2)), (PSD, box(x1, y1, x2, y2))]


def ring(x1, y1, x2, y2, width, layers):
    outer = db.Region(box(x1 - width, y1 - width, x2 + width, y2 + width)) - db.Region(box(x1, y1, x2, y2))
    return [(layer, shape) for layer in layers for shape in outer.each()]


# LU.b
def lu_b(tmp_path, shapes):
    return latchup.lu_b(*drawn(tmp_path, shapes)).distance_um


@pytest.mark.parametrize("gap, expected", [(20.0, 20.0), (20.01, 20.01)])
def test_tie_at_the_limit_and_just_past(tmp_path, gap, expected):
    # the far edge of the N+ box (x = 0) sets the distance
    shapes = [(ACTIV, box(0, 0, 1, 1))] + tie(gap, 0, gap + 1, 1)
    assert lu_b(tmp_path, shapes) == pytest.approx(expected, abs=0.005)


def test_diagonal_corner_is_euclidean(tmp_path):
    # N+ corner (0, 0) to tie corner (4, 5): sqrt(16 + 25), where x alone gives 4 and y alone 5
    shapes = [(ACTIV, box(0, 0, 1, 1))] + tie(4, 5, 6, 7)
    assert lu_b(tmp_path, shapes) == pytest.approx(math.sqrt(41), abs=0.001)


def test_worst_point_inside_an_edge(tmp_path):
    # ties above both ends: (4, 0) is sqrt(4^2 + 4^2) from either corner (0, 4) and (8, 4),
    # while every vertex of the N+ box lies 4 um or less from a tie
    shapes = [(ACTIV, box(0, 0, 8, 1))] + tie(-1, 4, 0, 5) + tie(8, 4, 9, 5)
    assert lu_b(tmp_path, shapes) == pytest.approx(4 * math.sqrt(2), abs=0.001)


def test_worst_point_inside_the_active(tmp_path):
    # ties left and right of a tall N+ box: the middle line is (10 + 1 + 1) / 2 from both
    shapes = [(ACTIV, box(0, -5, 10, 5))] + tie(-2, -5, -1, 5) + tie(11, -5, 12, 5)
    assert lu_b(tmp_path, shapes) == pytest.approx(6.0, abs=0.001)


def test_slanted_active(tmp_path):
    # a right triangle between ties at x = -2 and x = 10: the line x = 4 is 6 um from both
    shapes = [(ACTIV, polygon((0, 0), (8, 0), (0, 8)))] + tie(-3, -10, -2, 20) + tie(10, -10, 11, 20)
    assert lu_b(tmp_path, shapes) == pytest.approx(6.0, abs=0.001)


@pytest.mark.parametrize("order", ["near first", "far first"])
@pytest.mark.parametrize("side", [1, -1])
def test_farther_of_two_actives_wins(tmp_path, order, side):
    # far edges at 5.5 and 7.5 um from the middle, tie edges at 0.5 um: 5 and 7 um
    near = (ACTIV, box(side * 5 - 0.5, 0, side * 5 + 0.5, 1))
    far = (ACTIV, box(-side * 7 - 0.5, 0, -side * 7 + 0.5, 1))
    actives = [near, far] if order == "near first" else [far, near]
    assert lu_b(tmp_path, actives + tie(-0.5, 0, 0.5, 1)) == pytest.approx(7.0, abs=0.001)


def test_active_in_a_well_or_under_psd_or_nsd_block_is_not_n_plus(tmp_path):
    shapes = tie(0, 0, 1, 1) + [
        (ACTIV, box(3, 0, 4, 1)),  # 3 um, the one that counts
        (ACTIV, box(30, 0, 31, 1)), (NWELL, box(29, -1, 32, 2)),
        (ACTIV, box(40, 0, 41, 1)), (PSD, box(40, 0, 41, 1)),
        (ACTIV, box(50, 0, 51, 1)), (NSD_BLOCK, box(50, 0, 51, 1)),
    ]
    assert lu_b(tmp_path, shapes) == pytest.approx(3.0, abs=0.001)


def test_tie_inside_a_well_does_not_count(tmp_path):
    shapes = [(ACTIV, box(0, 0, 1, 1))] + tie(2, 0, 3, 1) + [(NWELL, box(1.5, -1, 3.5, 2))] + tie(10, 0, 11, 1)
    assert lu_b(tmp_path, shapes) == pytest.approx(10.0, abs=0.001)


def test_no_tie_or_no_n_plus_is_refused(tmp_path):
    with pytest.raises(CheckError, match="no substrate tie"):
        lu_b(tmp_path, [(ACTIV, box(0, 0, 1, 1))])
    with pytest.raises(CheckError, match="no N\\+ active"):
        lu_b(tmp_path, tie(0, 0, 1, 1))


# WIDE-LINE SPACE
RULE = {rule.name: rule for rule in wide_space.RULES}


def rule_case(rule, width, run, space):
    """A wide line of the given width and a 0.3 um neighbour above it with the given run and space."""
    length = max(3.0, run + 2.0)
    return [(rule.spec, box(0, 0, length, width)), (rule.spec, box(1, width + space, 1 + run, width + space + 0.3))]


def margin_of(tmp_path, rule, shapes):
    reading = wide_space.measure(*drawn(tmp_path, shapes), rule)
    return None if reading is None else reading.margin_um


@pytest.mark.parametrize("name", list(RULE))
@pytest.mark.parametrize("under, expected", [(0.005, -0.005), (0.0, 0.0)])
def test_space_just_under_and_at_each_rule(tmp_path, name, under, expected):
    rule = RULE[name]
    run = rule.run_um + 0.005 if rule.run_um else 1.0
    shapes = rule_case(rule, rule.width_um + 0.005, run, rule.space_um - under)
    assert margin_of(tmp_path, rule, shapes) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("name", list(RULE))
def test_line_exactly_at_the_width_threshold_is_not_wide(tmp_path, name):
    rule = RULE[name]
    shapes = rule_case(rule, rule.width_um, rule.run_um + 1.0, rule.space_um - 0.005)
    assert margin_of(tmp_path, rule, shapes) is None


@pytest.mark.parametrize("name", [name for name in RULE if RULE[name].run_um])
def test_run_exactly_at_the_threshold_does_not_count(tmp_path, name):
    rule = RULE[name]
    shapes = rule_case(rule, rule.width_um + 0.005, rule.run_um, rule.space_um - 0.005)
    assert margin_of(tmp_path, rule, shapes) == wide_space.SEARCH_UM


def test_metal1_counts_any_run_and_corners(tmp_path):
    # corner (2, 0.5) of the wide line to corner (2.12, 0.66) of a small square: sqrt(0.12^2 + 0.16^2) = 0.2
    shapes = [(METAL1, box(0, 0, 2, 0.5)), (METAL1, box(2.12, 0.66, 2.42, 0.96))]
    assert margin_of(tmp_path, RULE["M1.e"], shapes) == pytest.approx(0.2 - 0.22, abs=1e-6)


def test_hand_calculated_space_on_metal2(tmp_path):
    # 0.5 um wide line with neighbours 0.30 um below and 0.25 um above over 2 um: 0.25 - 0.24
    shapes = [(METAL2, box(0, 0, 3, 0.5)), (METAL2, box(0.5, -0.6, 2.5, -0.3)), (METAL2, box(0.5, 0.75, 2.5, 1.05))]
    assert margin_of(tmp_path, RULE["M2.e"], shapes) == pytest.approx(0.01, abs=1e-6)


def test_two_wide_lines_facing_each_other(tmp_path):
    shapes = [(METAL2, box(0, 0, 3, 0.5)), (METAL2, box(0, 0.735, 3, 1.235))]
    assert margin_of(tmp_path, RULE["M2.e"], shapes) == pytest.approx(-0.005, abs=1e-6)


def test_notch_of_one_polygon_counts(tmp_path):
    # a C of two 1 um arms with a 0.2 um slot between them, all one polygon
    shape = polygon((0, 0), (3, 0), (3, 1), (1, 1), (1, 1.2), (3, 1.2), (3, 2.2), (0, 2.2))
    assert margin_of(tmp_path, RULE["M1.e"], [(METAL1, shape)]) == pytest.approx(-0.02, abs=1e-6)


def test_far_neighbour_reads_the_search_distance(tmp_path):
    shapes = [(METAL3, box(0, 0, 3, 0.5)), (METAL3, box(0, 2.5, 3, 2.8))]
    assert margin_of(tmp_path, RULE["M3.e"], shapes) == wide_space.SEARCH_UM


def neighbour(side, gap):
    """A 0.3 um line above (side 1) or below (side -1) the line y = -0.25 to 0.25, gap away."""
    near = 0.25 + gap
    return (METAL4, box(0.5, near, 2.5, near + 0.3) if side > 0 else box(0.5, -near - 0.3, 2.5, -near))


@pytest.mark.parametrize("order", ["tight first", "loose first"])
@pytest.mark.parametrize("side", [1, -1])
def test_tighter_of_two_spaces_wins(tmp_path, order, side):
    line = (METAL4, box(0, -0.25, 3, 0.25))
    tight, loose = neighbour(side, 0.25), neighbour(-side, 0.3)
    neighbours = [tight, loose] if order == "tight first" else [loose, tight]
    assert margin_of(tmp_path, RULE["M4.e"], [line] + neighbours) == pytest.approx(0.25 - 0.24, abs=1e-6)


@pytest.mark.parametrize("tight_layer, loose_layer", [(METAL2, METAL5), (METAL5, METAL2)])
def test_tighter_of_two_layers_wins(tmp_path, tight_layer, loose_layer):
    shapes = [
        (loose_layer, box(0, 0, 3, 0.5)), (loose_layer, box(0.5, 0.8, 2.5, 1.1)),  # 0.30: margin 0.06
        (tight_layer, box(0, 0, 3, 0.5)), (tight_layer, box(0.5, 0.75, 2.5, 1.05)),  # 0.25: margin 0.01
    ]
    worst, readings = wide_space.margin(*drawn(tmp_path, shapes))
    assert worst.margin_um == pytest.approx(0.01, abs=1e-6)
    assert worst.rule.spec == tight_layer
    assert len(readings) == 2


def test_wide_and_long_line_takes_the_larger_rule(tmp_path):
    # 10.005 um wide, 10.005 um run at 0.5 um: 0.5 - 0.6 beats 0.5 - 0.24
    shapes = rule_case(RULE["M3.f"], 10.005, 10.005, 0.5)
    worst, _ = wide_space.margin(*drawn(tmp_path, shapes))
    assert (worst.rule.name, worst.margin_um) == ("M3.f", pytest.approx(-0.1, abs=1e-6))


def test_no_wide_line_is_refused(tmp_path):
    shapes = [(METAL1, box(0, 0, 5, 0.3)), (METAL2, box(0, 0, 5, 0.39)), (TOPMETAL2, box(0, 0, 60, 5))]
    with pytest.raises(CheckError, match="no wide line"):
        wide_space.margin(*drawn(tmp_path, shapes))


# DUMMIES
DUMMIES = [
    {"device": "npn13G2", "center_um": [2.0, 2.0], "net": "VSSA"},
    {"device": "npn13G2", "center_um": [8.0, 2.0], "net": "VSSA"},
    {"device": "rppd", "center_um": [12.25, 2.0], "net": "VSSA"},
    {"device": "sg13_hv_pmos", "center_um": [14.5, 2.0], "net": "VDDA"},
]


def dummy_bodies(skip=None):
    bodies = [(EMWIND, box(1.965, 1.55, 2.035, 2.45)), (EMWIND, box(7.965, 1.55, 8.035, 2.45)),
              (POLYRES, box(12.0, 1.0, 12.5, 3.0)),  # rppd body 0.5 x 2 from (12, 1)
              (GATPOLY, box(14.25, 1.0, 14.75, 3.0))]  # gate finger of an sg13_hv_pmos
    return [body for index, body in enumerate(bodies) if index != skip]


def pins_file(tmp_path, dummies=DUMMIES, rings=(), cell="small", drop=()):
    record = {"cell": cell, "dummies": list(dummies), "rings": list(rings)}
    for key in drop:
        record.pop(key)
    path = tmp_path / "small.json"
    path.write_text(json.dumps(record))
    return path


def missing(tmp_path, shapes, netlist_case):
    layout, cell = drawn(tmp_path, shapes)
    pins = matching.read_pins(pins_file(tmp_path))
    devices = netlist.read(CASES / netlist_case, cell.name)
    in_layout = matching.absent_in_layout(layout, cell, pins.dummies)
    in_netlist = matching.absent_in_netlist(devices, pins.dummies)
    return len(in_layout), sum(in_netlist.values())


def test_every_dummy_present(tmp_path):
    assert missing(tmp_path, dummy_bodies(), "dummies_flat.spice") == (0, 0)


@pytest.mark.parametrize("skip", [0, 1, 2, 3])
def test_dummy_removed_from_the_layout_only(tmp_path, skip):
    assert missing(tmp_path, dummy_bodies(skip), "dummies_flat.spice") == (1, 0)


def test_dummy_lost_in_the_netlist_only(tmp_path):
    assert missing(tmp_path, dummy_bodies(), "dummies_one_lost.spice") == (0, 1)


def test_net_pieces_of_resistance_extraction_are_one_net(tmp_path):
    assert missing(tmp_path, dummy_bodies(), "dummies_rc.spice") == (0, 0)


def test_mos_dummy_on_the_wrong_net_is_lost(tmp_path):
    assert missing(tmp_path, dummy_bodies(), "dummies_mos_wrong_net.spice") == (0, 1)


def test_nested_netlist_and_model_case(tmp_path):
    assert missing(tmp_path, dummy_bodies(), "dummies_nested.spice") == (0, 0)


def test_body_off_centre_is_absent(tmp_path):
    shapes = dummy_bodies(0) + [(EMWIND, box(2.1, 1.55, 2.17, 2.45))]
    assert missing(tmp_path, shapes, "dummies_flat.spice") == (1, 0)


@pytest.mark.parametrize("case, words", [
    ("no_devices.spice", "no device"),
    ("garbled.spice", "cannot read"),
    ("unclosed.spice", "no .ends"),
])
def test_bad_netlists_are_refused(case, words):
    with pytest.raises(CheckError, match=words):
        netlist.read(CASES / case, "small")


def test_netlist_without_the_cell_is_refused():
    with pytest.raises(CheckError, match="no subcircuit other"):
        netlist.read(CASES / "dummies_flat.spice", "other")


# RINGS
PTAP = [ACTIV, PSD, METAL1]
RING_RECORD = {"kind": "ptap", "net": "VSSA", "inner_um": [0, 0, 10, 6], "width_um": 0.6}


def gaps(tmp_path, shapes, record=RING_RECORD):
    layout, cell = drawn(tmp_path, shapes)
    pins = matching.read_pins(pins_file(tmp_path, dummies=[], rings=[record]))
    return matching.ring_gaps(layout, cell, pins.rings)


def cut(shapes, layer, window):
    """The shapes with window taken out of one layer."""
    result = []
    for spec, shape in shapes:
        if spec == layer:
            result += [(spec, piece) for piece in (db.Region(shape) - db.Region(window)).each()]
        else:
            result.append((spec, shape))
    return result


def test_whole_ring_has_no_gap(tmp_path):
    assert gaps(tmp_path, ring(0, 0, 10, 6, 0.6, PTAP)) == [0]


def test_metal_cut_once_is_one_gap(tmp_path):
    shapes = cut(ring(0, 0, 10, 6, 0.6, PTAP), METAL1, box(4, -1, 4.5, 0.5))
    assert gaps(tmp_path, shapes) == [1]


def test_active_cut_on_two_sides_is_two_gaps(tmp_path):
    shapes = cut(cut(ring(0, 0, 10, 6, 0.6, PTAP), ACTIV, box(4, -1, 4.5, 0.5)), ACTIV, box(-1, 3, 0.5, 3.3))
    assert gaps(tmp_path, shapes) == [2]


def test_missing_ring_is_one_gap(tmp_path):
    assert gaps(tmp_path, [(METAL1, box(20, 20, 21, 21))]) == [1]


def test_ptap_ring_needs_its_implant(tmp_path):
    assert gaps(tmp_path, ring(0, 0, 10, 6, 0.6, [ACTIV, METAL1])) == [1]


def test_ntap_ring_needs_its_well(tmp_path):
    record = dict(RING_RECORD, kind="ntap", net="VDDA")
    shapes = ring(0, 0, 10, 6, 0.6, [ACTIV, NSD, METAL1])
    assert gaps(tmp_path, shapes, record) == [1]
    assert gaps(tmp_path, shapes + ring(0.3, 0.3, 9.7, 5.7, 1.2, [NWELL]), record) == [0]


def test_narrow_ring_leaves_a_gap(tmp_path):
    assert gaps(tmp_path, ring(0, 0, 10, 6, 0.5, PTAP)) == [1]


# ENTRY POINT
def small_cell(tmp_path, without=None):
    """A ptap ring (tie and wide Metal1) around one N+ box and the four dummy bodies."""
    shapes = ring(0, 0, 16, 6, 0.6, PTAP) + [(ACTIV, box(4, 2.5, 5, 3.5))] + dummy_bodies()
    if without is not None:
        shapes = [shape for shape in shapes if shape[0] != without]
    return write_gds(tmp_path / "small.gds", shapes)


def run_rules(tmp_path, gds, pins, netlist_path, signoff_netlist=None):
    arguments = [sys.executable, "-m", "pegref.checks.rules", "--gds", str(gds), "--pins", str(pins)]
    if netlist_path is not None:
        arguments += ["--netlist", str(netlist_path)]
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if signoff_netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(signoff_netlist)
    return subprocess.run(arguments, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "lu_b_worst_um", "wide_space_margin_um", "missing_dummies", "ring_gaps"]
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_small_cell_figures(tmp_path):
    gds = small_cell(tmp_path)
    pins = pins_file(tmp_path, rings=[dict(RING_RECORD, inner_um=[0, 0, 16, 6])])
    values = figures(run_rules(tmp_path, gds, pins, CASES / "dummies_flat.spice"))
    # the N+ box's middle line y = 3 is 3 um from both long sides of the ring and 4 um or more from its ends
    assert values["lu_b_worst_um"] == pytest.approx(3.0, abs=0.001)
    assert values["wide_space_margin_um"] == wide_space.SEARCH_UM
    assert values["missing_dummies"] == 0
    assert values["ring_gaps"] == 0


def test_netlist_from_signoff_environment(tmp_path):
    gds = small_cell(tmp_path)
    pins = pins_file(tmp_path, rings=[dict(RING_RECORD, inner_um=[0, 0, 16, 6])])
    values = figures(run_rules(tmp_path, gds, pins, None, CASES / "dummies_one_lost.spice"))
    assert values["missing_dummies"] == 1


def test_dummy_lost_in_both_views_counts_once(tmp_path):
    gds = write_gds(tmp_path / "small.gds",
                    ring(0, 0, 16, 6, 0.6, PTAP) + [(ACTIV, box(4, 2.5, 5, 3.5))] + dummy_bodies(1))
    pins = pins_file(tmp_path, rings=[dict(RING_RECORD, inner_um=[0, 0, 16, 6])])
    assert figures(run_rules(tmp_path, gds, pins, CASES / "dummies_one_lost.spice"))["missing_dummies"] == 1


def refused(result, words):
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr


def test_missing_gds(tmp_path):
    pins = pins_file(tmp_path)
    refused(run_rules(tmp_path, tmp_path / "none.gds", pins, CASES / "dummies_flat.spice"), "no GDS file")


def test_garbled_gds(tmp_path):
    gds = tmp_path / "small.gds"
    gds.write_bytes(b"\x00\x06\x00\x02not a stream file at all")
    refused(run_rules(tmp_path, gds, pins_file(tmp_path), CASES / "dummies_flat.spice"), "cannot read GDS")


def test_gds_without_top_cell(tmp_path):
    gds = tmp_path / "small.gds"
    layout = db.Layout()
    layout.write(str(gds))
    refused(run_rules(tmp_path, gds, pins_file(tmp_path), CASES / "dummies_flat.spice"), "no top cell")


def test_gds_without_the_pin_list_cell(tmp_path):
    pins = pins_file(tmp_path, cell="other")
    refused(run_rules(tmp_path, small_cell(tmp_path), pins, CASES / "dummies_flat.spice"), "no cell other")


def test_missing_pin_list(tmp_path):
    refused(run_rules(tmp_path, small_cell(tmp_path), tmp_path / "none.json", CASES / "dummies_flat.spice"),
            "cannot read pin list")


@pytest.mark.parametrize("key", ["dummies", "rings"])
def test_pin_list_without_a_key(tmp_path, key):
    pins = pins_file(tmp_path, drop=[key])
    refused(run_rules(tmp_path, small_cell(tmp_path), pins, CASES / "dummies_flat.spice"), f"no list '{key}'")


@pytest.mark.parametrize("text, words", [
    ("{\"dummies\": [], \"rings\": [", "cannot read pin list"),
    ("[]", "not a JSON object"),
    ("{\"dummies\": [{\"device\": \"npn13G2\", \"center_um\": [1], \"net\": \"VSSA\"}], \"rings\": []}",
     "center_um"),
    ("{\"dummies\": [{\"device\": \"nfet\", \"center_um\": [1, 2], \"net\": \"VSSA\"}], \"rings\": []}",
     "no body layer"),
    ("{\"dummies\": [], \"rings\": [{\"kind\": \"ptap\", \"net\": \"VSSA\", \"inner_um\": [5, 0, 1, 6], "
     "\"width_um\": 0.6}]}", "not a box"),
    ("{\"dummies\": [], \"rings\": [{\"kind\": \"pwell\", \"net\": \"VSSA\", \"inner_um\": [0, 0, 1, 6], "
     "\"width_um\": 0.6}]}", "kind"),
])
def test_garbled_pin_list(tmp_path, text, words):
    pins = tmp_path / "small.json"
    pins.write_text(text)
    refused(run_rules(tmp_path, small_cell(tmp_path), pins, CASES / "dummies_flat.spice"), words)


def test_no_netlist_given(tmp_path):
    refused(run_rules(tmp_path, small_cell(tmp_path), pins_file(tmp_path), None), "no netlist")


def test_unreadable_netlist(tmp_path):
    refused(run_rules(tmp_path, small_cell(tmp_path), pins_file(tmp_path), tmp_path), "cannot read netlist")


@pytest.mark.parametrize("case", ["no_devices.spice", "garbled.spice"])
def test_netlist_without_devices_or_garbled(tmp_path, case):
    result = run_rules(tmp_path, small_cell(tmp_path), pins_file(tmp_path), CASES / case)
    assert result.returncode != 0 and result.stdout == ""


def test_layout_without_tie_is_refused(tmp_path):
    refused(run_rules(tmp_path, small_cell(tmp_path, without=PSD), pins_file(tmp_path), CASES / "dummies_flat.spice"),
            "no substrate tie")


def test_layout_without_wide_line_is_refused(tmp_path):
    refused(run_rules(tmp_path, small_cell(tmp_path, without=METAL1), pins_file(tmp_path),
                      CASES / "dummies_flat.spice"), "no wide line")


# BUILT NPN ARRAY
def as_extracted(schematic, pins, path, drop=0):
    """The schematic netlist plus one shorted device per recorded dummy, as the extraction holds them; the first
    drop dummies are left out."""
    record = json.loads(pins.read_text())
    device = record["device"]
    lines = [f"xdummy_r{dummy['row']}c{dummy['column']} {' '.join([dummy['net']] * 4)} {dummy['device']} Nx=1 "
             f"le={device['le_um']}u we={device['we_um']}u" for dummy in record["dummies"][drop:]]
    text = schematic.read_text()
    end = f".ends {record['cell']}\n"
    assert text.count(end) == 1
    path.write_text(text.replace(end, "\n".join([*lines, end])))
    return path


@pytest.mark.parametrize("dropped", [0, 1])
def test_drawn_npn_array(tmp_path, dropped):
    from pegref.views import build

    schematic, pins, gds = build("npn_array", "npn_m1n8", {"units": 1, "ratio": 8}, build=tmp_path)
    assert "VSSA VSSA VSSA VSSA" not in schematic.read_text()
    extracted = as_extracted(schematic, pins, tmp_path / "extracted.spice", drop=dropped)
    values = figures(run_rules(tmp_path, gds, pins, extracted))
    # collector strip of the PCell (y 0.98 to 1.28 about the device) to its own ring at y 3.08
    assert values["lu_b_worst_um"] == pytest.approx(2.1, abs=0.001)
    assert values["missing_dummies"] == dropped
    assert values["ring_gaps"] == 0
    assert values["wide_space_margin_um"] >= 0
