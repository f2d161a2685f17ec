import json
import re
import shutil

import pytest

from pegref.cells import MATRIX, cell, make
from pegref.primitives.npn_array import MAX_INSTANCES, NpnArray, NpnArrayError
from pegref.views import build


def centroid(sites):
    rows = [site[0] for site in sites]
    columns = [site[1] for site in sites]
    return sum(rows) / len(rows), sum(columns) / len(columns)


# REFUSALS
REFUSED = [
    ("no centre for one unit", {"units": 1, "ratio": 7}, "centre site"),
    ("prime count", {"units": 1, "ratio": 10}, "no centroid grid"),
    ("odd M with Q3", {"units": 1, "ratio": 7, "second_unit": True}, "cannot share"),
    ("short emitter", {"units": 1, "ratio": 8, "emitter_length_um": 0.89}, "emitter length"),
    ("long emitter", {"units": 1, "ratio": 8, "emitter_length_um": 0.91}, "emitter length"),
    ("other kit", {"units": 1, "ratio": 8, "kit_name": "nokit"}, "nokit"),
    ("no unit", {"units": 0, "ratio": 8}, "at least one"),
    ("ratio of one", {"units": 1, "ratio": 1}, "at least 2"),
    ("fractional N", {"units": 1, "ratio": 8.0}, "whole number"),
    ("boolean M", {"units": True, "ratio": 8}, "whole number"),
    ("too many", {"units": 1, "ratio": MAX_INSTANCES}, f"at most {MAX_INSTANCES}"),
    ("unknown parameter", {"units": 1, "ratio": 8, "fingers": 2}, "fingers"),
]


@pytest.mark.parametrize("label, parameters, words", REFUSED, ids=[case[0] for case in REFUSED])
def test_refused_set_writes_nothing(tmp_path, label, parameters, words):
    with pytest.raises(ValueError, match=words):
        build("npn_array", "refused", parameters, build=tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_refusal_is_an_npn_array_error():
    with pytest.raises(NpnArrayError):
        NpnArray(name="refused", units=1, ratio=8, kit_name="nokit")


def test_bad_cell_name_is_refused():
    with pytest.raises(NpnArrayError, match="identifier"):
        NpnArray(name="npn m1", units=1, ratio=8)


def test_limits_themselves_are_accepted():
    assert NpnArray(name="edge", units=2, ratio=2).instances == 6
    assert NpnArray(name="edge", units=16, ratio=24).instances == MAX_INSTANCES
    with pytest.raises(NpnArrayError, match=f"at most {MAX_INSTANCES}"):
        NpnArray(name="edge", units=17, ratio=24)


def test_aspect_limit_both_sides():
    assert NpnArray(name="square", units=2, ratio=3).grid() == (2, 4)
    with pytest.raises(NpnArrayError, match="no centroid grid"):
        NpnArray(name="long", units=2, ratio=4)


# PLACEMENT
@pytest.mark.parametrize("name", sorted(name for name, (kind, _) in MATRIX.items() if kind == "npn_array"))
def test_every_group_shares_the_centre(name):
    array = cell(name)
    rows, columns = array.grid()
    placement = array.placement()
    assert len(placement) == rows * columns == array.instances
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    for group, count in enumerate(array.groups, start=1):
        sites = [site for site, owner in placement.items() if owner == group]
        assert len(sites) == count
        assert centroid(sites) == pytest.approx(centre)


def test_bandgap_point_grid_is_wide_not_tall():
    array = cell("npn_m4n24")
    assert array.grid() == (8, 13)
    assert array.instances == 104


def test_unit_groups_sit_nearest_the_centre():
    array = cell("npn_m4n24")
    rows, columns = array.grid()
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    distance = lambda site: (site[0] - centre[0]) ** 2 + (site[1] - centre[1]) ** 2
    placement = array.placement()
    units = [distance(site) for site, group in placement.items() if group in (1, 3)]
    others = [distance(site) for site, group in placement.items() if group == 2]
    assert max(units) <= min(others)


# row 0 first, as drawn from the bottom up
PLACEMENT_MAPS = {
    "npn_m4n24": [
        "2222222222222",
        "2222222222222",
        "2222221222222",
        "2222231322222",
        "2222231322222",
        "2222221222222",
        "2222222222222",
        "2222222222222",
    ],
    "npn_m1n8": [
        "222",
        "212",
        "222",
    ],
}


@pytest.mark.parametrize("name", sorted(PLACEMENT_MAPS))
def test_matrix_placement_is_pinned(name):
    array = cell(name)
    rows, columns = array.grid()
    placement = array.placement()
    drawn = ["".join(str(placement[(row, column)]) for column in range(columns)) for row in range(rows)]
    assert drawn == PLACEMENT_MAPS[name]


def test_dummy_ring_surrounds_the_core():
    array = cell("npn_m1n8")
    sites = array.sites()
    assert len(sites) == 25
    border = [role for (row, column), role in sites.items() if row in (0, 4) or column in (0, 4)]
    assert border == [0] * 16
    assert sites[(2, 2)] == 1


# VIEWS
def test_netlist_counts_devices_and_ports():
    array = cell("npn_m4n24")
    lines = array.netlist().splitlines()
    assert lines[0] == ".subckt npn_m4n24 C1 E1 C2 E2 C3 E3 VSSA"
    assert lines[-1] == ".ends npn_m4n24"
    devices = lines[1:-1]
    assert len(devices) == 104
    assert sum(line.startswith("xq1_") for line in devices) == 4
    assert sum(line.startswith("xq2_") for line in devices) == 96
    assert sum(line.startswith("xq3_") for line in devices) == 4
    assert all(" m=" not in line for line in devices)
    for line in devices:
        group = re.match(r"xq(\d)_", line)[1]
        assert line.split()[1:6] == [f"C{group}", f"C{group}", f"E{group}", "VSSA", "npn13G2"]

    # the dummies are drawn and recorded, not netlisted
    assert not any("dummy" in line.lower() or line.split()[1:5] == ["VSSA"] * 4 for line in devices)
    dummies = sorted(site for site, role in array.sites().items() if role == 0)
    assert len(dummies) == 150 - 104
    assert sorted((dummy["row"], dummy["column"]) for dummy in array.pins()["dummies"]) == dummies


def test_pin_list_records_dummies_and_ring():
    record = cell("npn_m4n24").pins()
    assert [port["name"] for port in record["ports"]] == ["C1", "E1", "C2", "E2", "C3", "E3", "VSSA"]
    assert len(record["dummies"]) == 150 - 104
    assert [(ring["kind"], ring["net"]) for ring in record["rings"]] == [("ptap", "VSSA")]
    assert {dummy["device"] for dummy in record["dummies"]} == {"npn13G2"}
    width, height = record["size_um"]
    for site in record["dummies"] + record["groups"]["Q2"]["sites"]:
        x, y = site["center_um"]
        assert 0 < x < width and 0 < y < height


def test_good_call_writes_every_view(tmp_path):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is needed to draw the cell")
    paths = build("npn_array", "npn_good", {"units": 1, "ratio": 8}, build=tmp_path)
    assert sorted(path.relative_to(tmp_path).as_posix() for path in paths) == [
        "gds/npn_good.gds", "netlist/npn_good.spice", "pins/npn_good.json"]

    import klayout.db as db

    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "npn_good.gds"))
    top = layout.top_cell()
    assert top.name == "npn_good"
    labels = set()
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        if info.datatype != 25:
            continue
        for shape in top.shapes(layer).each():
            if shape.is_text():
                labels.add((shape.text.string, info.layer))
    assert labels == {("C1", 50), ("E1", 50), ("C2", 50), ("E2", 50), ("VSSA", 8)}
    devices = sum(1 for instance in top.each_inst() if instance.cell.name.startswith("npn13G2"))
    assert devices == 25
    record = json.loads((tmp_path / "pins" / "npn_good.json").read_text())
    box = top.bbox()
    assert [box.width() / 1000, box.height() / 1000] == pytest.approx(record["size_um"])


def test_unknown_primitive_is_refused():
    with pytest.raises(ValueError, match="no primitive"):
        make("npn_grid", "x", {})
