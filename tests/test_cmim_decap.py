import json
import shutil

import pytest

from pegref.cells import MATRIX, cell
from pegref.primitives import cmim_decap
from pegref.primitives.cmim_decap import MAX_UNITS, CmimDecap, CmimDecapError, unit_ff
from pegref.primitives.guard_ring import GuardRing
from pegref.views import build

DECAP_CELLS = sorted(name for name, (kind, _) in MATRIX.items() if kind == "cmim_decap")
GOOD = {"width_um": 20.0, "length_um": 20.0, "rows": 2, "columns": 3}


def changed(**parameters):
    return {**GOOD, **parameters}


def by_target(target_pf, **parameters):
    return {"width_um": 20.0, "length_um": 20.0, "target_pf": target_pf, **parameters}


# REFUSALS
REFUSED = [
    ("narrow", changed(width_um=1.135, length_um=2.0), "below the kit's 1.14"),
    ("short", changed(width_um=2.0, length_um=1.135), "below the kit's 1.14"),
    ("small area", changed(width_um=1.14, length_um=1.14), "below the kit's 1.3 um2"),
    ("large area", changed(width_um=75.0, length_um=75.005), "above the 5625 um2"),
    ("large area turned", changed(width_um=75.005, length_um=75.0), "above the 5625 um2"),
    ("long side", changed(width_um=1.14, length_um=1000.005), "above the kit's 1 mm"),
    ("off grid", changed(width_um=20.001), "off the 5 nm grid"),
    ("width as text", changed(width_um="20u"), "number of um"),
    ("no rows", changed(rows=0), "at least 1"),
    ("no columns", changed(columns=0), "at least 1"),
    ("fractional rows", changed(rows=2.0), "whole number"),
    ("boolean columns", changed(columns=True), "whole number"),
    ("too many units", changed(rows=MAX_UNITS + 1, columns=1), f"at most {MAX_UNITS}"),
    ("target under half a unit", by_target(0.30), "count of 0"),
    ("zero target", by_target(0), "above 0"),
    ("negative target", by_target(-5.0), "above 0"),
    ("target too large", by_target(0.6032 * (MAX_UNITS + 1)), f"at most {MAX_UNITS}"),
    ("target as text", by_target("5p"), "number of pF"),
    ("target and rows", by_target(5.0, rows=2), "not both"),
    ("no count", {"width_um": 20.0, "length_um": 20.0}, "rows and columns"),
    ("other kit", changed(kit_name="nokit"), "nokit"),
    ("ring on another net", changed(ring=GuardRing(net="VDDA")), "ptap ring on VSSA"),
    ("unknown parameter", changed(guard=1), "guard"),
]


@pytest.mark.parametrize("label, parameters, words", REFUSED, ids=[case[0] for case in REFUSED])
def test_refused_set_writes_nothing(tmp_path, label, parameters, words):
    with pytest.raises(ValueError, match=words):
        build("cmim_decap", "refused", parameters, build=tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_refusal_is_a_cmim_decap_error():
    with pytest.raises(CmimDecapError):
        CmimDecap(name="refused", **changed(kit_name="nokit"))
    with pytest.raises(CmimDecapError, match="identifier"):
        CmimDecap(name="cmim large", **GOOD)


def test_limits_themselves_are_accepted():
    assert CmimDecap(name="edge", **changed(width_um=1.14, length_um=1.145)).units == 6
    assert CmimDecap(name="edge", **changed(width_um=1.145, length_um=1.14)).units == 6
    CmimDecap(name="edge", **changed(width_um=75.0, length_um=75.0))
    CmimDecap(name="edge", **changed(width_um=1.14, length_um=1000.0))
    assert CmimDecap(name="edge", **changed(rows=1, columns=1)).units == 1
    assert CmimDecap(name="edge", **changed(rows=MAX_UNITS, columns=1)).units == MAX_UNITS


def test_target_rounds_to_the_nearest_count_both_sides():
    unit = unit_ff(20.0, 20.0) / 1000
    assert unit == pytest.approx(0.6032)
    assert CmimDecap(name="edge", **by_target(0.31)).units == 1
    assert CmimDecap(name="edge", **by_target(2.5 * unit - 0.001)).units == 2
    assert CmimDecap(name="edge", **by_target(2.5 * unit + 0.001)).units == 3
    assert CmimDecap(name="edge", **by_target(MAX_UNITS * unit)).units == MAX_UNITS


def test_target_count_takes_the_squarest_grid():
    assert CmimDecap(name="edge", **by_target(6 * 0.6032)).grid() == (2, 3)
    assert CmimDecap(name="edge", **by_target(7 * 0.6032)).grid() == (1, 7)


# MATRIX
def test_matrix_cells_follow_the_first_choices():
    miller = cell("cmim_miller")
    assert miller.grid() == (1, 3)
    assert miller.drawn_pf() == pytest.approx(4.06, rel=0.01)
    bias = cell("cmim_bias")
    assert bias.units == 1 and (bias.width_um, bias.length_um) == (20.0, 20.0)
    assert bias.drawn_pf() == pytest.approx(0.6, rel=0.01)
    large = cell("cmim_large")
    assert 15 < large.drawn_pf("bcs") < 25
    assert large.density_ff_per_um2("bcs") > 1.2


def test_unit_capacitance_by_hand():
    # 1.5 fF/um2 over 30 x 30 um and 40 aF/um over the 120 um perimeter; 1.35 fF/um2 at cap_bcs
    assert unit_ff(30.0, 30.0) == pytest.approx(1350 + 4.8, rel=1e-12)
    assert unit_ff(30.0, 30.0, "bcs") == pytest.approx(1215 + 4.8, rel=1e-12)
    assert unit_ff(30.0, 30.0, "wcs") == pytest.approx(1485 + 4.8, rel=1e-12)


# NETLIST
@pytest.mark.parametrize("name", DECAP_CELLS)
def test_netlist_lists_every_unit_top_plate_first(name):
    decap = cell(name)
    lines = decap.netlist().splitlines()
    assert lines[0] == f".subckt {name} TOP BOT VSSA"
    assert lines[-1] == f".ends {name}"
    devices = lines[1:-1]
    assert len(devices) == decap.units
    for line in devices:
        assert line.split()[1:4] == ["TOP", "BOT", "cap_cmim"]
        assert f"w={decap.width_um}u" in line and f"l={decap.length_um}u" in line
        assert " m=" not in line


# GEOMETRY
@pytest.mark.parametrize("name", DECAP_CELLS)
def test_units_are_spaced_by_the_mim_rule(name):
    decap = cell(name)
    origins = decap.origins()
    assert len(set(origins)) == decap.units
    for x, y in origins:
        for other_x, other_y in origins:
            if (x, y) == (other_x, other_y):
                continue
            gap_x = abs(other_x - x) - decap.width
            gap_y = abs(other_y - y) - decap.length
            assert max(gap_x, gap_y) >= cmim_decap.MIM_SPACE


@pytest.mark.parametrize("parameters", [GOOD, changed(width_um=1.14, length_um=1.145, rows=1, columns=1)])
def test_plates_cover_the_array(parameters):
    decap = CmimDecap(name="edge", **parameters)
    mim = decap.mim_box()
    bottom = decap.bottom_plate()
    top = decap.top_plate()
    assert [mim[0] - bottom[0], mim[1] - bottom[1], bottom[2] - mim[2], bottom[3] - mim[3]] == [600] * 4
    overhang = cmim_decap.TOPMETAL1_OVER_MIM
    assert top[0] <= mim[0] - overhang and top[1] <= mim[1] - overhang
    assert top[2] >= mim[2] + overhang and top[3] >= mim[3] + overhang
    assert min(top[2] - top[0], top[3] - top[1]) >= cmim_decap.TOPMETAL1_MIN_WIDTH
    inner = decap.guard_inner()
    assert inner[0] < bottom[0] and inner[2] > bottom[2]


ODD_ARRAY = changed(width_um=1.145, length_um=1.14, rows=2, columns=3)


@pytest.mark.parametrize("name", DECAP_CELLS + ["odd"])
def test_labels_sit_on_their_own_plate(name):
    decap = CmimDecap(name="odd", **ODD_ARRAY) if name == "odd" else cell(name)
    half = cmim_decap.PIN_HALF
    plates = {"TOP": decap.top_plate(), "BOT": decap.bottom_plate()}
    mim = decap.mim_box()
    for port, layer, x, y in decap.labels():
        assert x % cmim_decap.GRID == 0 and y % cmim_decap.GRID == 0
        if port == "VSSA":
            inner = decap.guard_inner()
            width = round(decap.ring.width_um * 1000)
            assert inner[1] - width <= y - half and y + half <= inner[1]
            continue
        x1, y1, x2, y2 = plates[port]
        assert x1 <= x - half and x + half <= x2 and y1 <= y - half and y + half <= y2
    bot = [label for label in decap.labels() if label[0] == "BOT"][0]
    assert bot[2] + half < decap.top_plate()[0] and bot[2] + half < mim[0]


# VIEWS
@pytest.mark.parametrize("name", DECAP_CELLS)
def test_pin_list_records_ports_ring_and_size(name):
    decap = cell(name)
    record = decap.pins()
    assert [port["name"] for port in record["ports"]] == decap.ports()
    assert [port["layer"] for port in record["ports"]] == ["TopMetal1", "Metal5", "Metal1"]
    assert record["dummies"] == []
    assert len(record["rings"]) == 1 and record["rings"][0]["kind"] == "ptap" and record["rings"][0]["net"] == "VSSA"
    x1, y1, x2, y2 = decap.extent()
    assert record["size_um"] == [(x2 - x1) / 1000, (y2 - y1) / 1000]
    width, height = record["size_um"]
    for port in record["ports"]:
        x, y = port["at_um"]
        assert 0 < x < width and 0 < y < height


def test_good_call_writes_every_view(tmp_path):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is needed to draw the cell")
    parameters = changed(width_um=1.14, length_um=1.145)
    paths = build("cmim_decap", "decap_good", parameters, build=tmp_path)
    assert sorted(path.relative_to(tmp_path).as_posix() for path in paths) == [
        "gds/decap_good.gds", "netlist/decap_good.spice", "pins/decap_good.json"]

    import klayout.db as db

    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "decap_good.gds"))
    top = layout.top_cell()
    assert top.name == "decap_good"
    labels, pins = set(), set()
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        for shape in top.shapes(layer).each():
            if info.datatype == 25 and shape.is_text():
                labels.add((shape.text.string, info.layer))
            if info.datatype == 2 and shape.is_box():
                pins.add(info.layer)
    assert labels == {("TOP", 126), ("BOT", 67), ("VSSA", 8)}
    assert pins == {126, 67, 8}
    mims = db.Region(top.begin_shapes_rec(layout.layer(36, 0)))
    assert mims.count() == 6
    assert {(box.width(), box.height()) for box in (polygon.bbox() for polygon in mims.each())} == {(1140, 1145)}
    record = json.loads((tmp_path / "pins" / "decap_good.json").read_text())
    box = top.bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert [box.width() / 1000, box.height() / 1000] == pytest.approx(record["size_um"])
