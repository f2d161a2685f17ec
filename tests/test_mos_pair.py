import shutil

import pytest

from pegref.cells import cell
from pegref.primitives.mos_pair import MosPair, MosPairError
from pegref.views import build

GOOD = {"w_um": 0.3, "l_um": 0.45, "units": 1}


# REFUSALS
REFUSED = [
    ("narrow", {"w_um": 0.295}, "below the kit's 0.3 um"),
    ("short", {"l_um": 0.44}, "below the kit's 0.45 um"),
    ("long", {"l_um": 10.01}, "above the kit's 10"),
    ("thin finger", {"w_um": 0.5, "ng": 2}, "per finger"),
    ("devices differ", {"units": {"A": 1, "B": 2}}, "would differ"),
    ("devices differ the other way", {"units": {"A": 2, "B": 1}}, "would differ"),
    ("third device", {"units": {"A": 1, "B": 1, "C": 1}}, "not A and B"),
    ("no unit", {"units": 0}, "at least 1"),
    ("fractional units", {"units": 1.5}, "whole number"),
    ("other kit", {"kit_name": "nokit"}, "nokit"),
    ("unknown device", {"device": "npn"}, "not nmos or pmos"),
    ("unknown parameter", {"fingers": 2}, "fingers"),
]


@pytest.mark.parametrize("label, changes, words", REFUSED, ids=[case[0] for case in REFUSED])
def test_refused_set_writes_nothing(tmp_path, label, changes, words):
    with pytest.raises(ValueError, match=words):
        build("mos_pair", "refused", {**GOOD, **changes}, build=tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_refusal_is_a_pair_error():
    with pytest.raises(MosPairError):
        MosPair(name="refused", **{**GOOD, "kit_name": "nokit"})


@pytest.mark.parametrize("changes", [
    {}, {"w_um": 0.6, "ng": 2}, {"l_um": 10.0, "w_um": 10.0}, {"units": {"A": 2, "B": 2}}], ids=str)
def test_limits_themselves_are_accepted(changes):
    assert MosPair(name="edge", **{**GOOD, **changes}).ports() == ["GA", "GB", "DA", "DB", "S", "VSSA"]


# PLACEMENT
def test_rows_are_cross_coupled():
    assert MosPair(name="pair", **GOOD).placement() == [list("ABBA"), list("BAAB")]
    assert MosPair(name="pair", **{**GOOD, "units": 2}).placement() == [list("ABABBABA"), list("BABAABAB")]


@pytest.mark.parametrize("name", ["pair_bg", "pair_min"])
def test_devices_are_identical_and_share_the_centre(name):
    pair = cell(name)
    rows = pair.placement()
    centre = ((len(rows) - 1) / 2, (len(rows[0]) - 1) / 2)
    for letter in "AB":
        sites = [(row, column) for row, line in enumerate(rows) for column, owner in enumerate(line) if owner == letter]
        assert len(sites) == 4 * pair.per_end
        assert sum(row for row, _ in sites) / len(sites) == pytest.approx(centre[0])
        assert sum(column for _, column in sites) / len(sites) == pytest.approx(centre[1])
    devices = [line.split() for line in pair.netlist().splitlines() if line.startswith("x")]
    sizes = {tuple(device[6:]) for device in devices}
    assert len(sizes) == 1
    a = [device for device in devices if device[0].startswith("xa_")]
    b = [device for device in devices if device[0].startswith("xb_")]
    assert len(a) == len(b) == 4 * pair.per_end
    assert {tuple(device[1:5]) for device in a} == {("DA", "GA", "S", "VSSA")}
    assert {tuple(device[1:5]) for device in b} == {("DB", "GB", "S", "VSSA")}


def test_bandgap_pair_area():
    pair = cell("pair_bg")
    assert 4 * pair.per_end * pair.w_um * pair.l_um == pytest.approx(480)


def test_smallest_pair_uses_the_kit_minimum():
    pair = cell("pair_min")
    assert (pair.w_um, pair.l_um, pair.ng) == (0.3, 0.45, 1)


def test_pin_list_records_dummies_and_ring():
    record = cell("pair_min").pins()
    assert [port["name"] for port in record["ports"]] == ["GA", "GB", "DA", "DB", "S", "VSSA"]
    assert len(record["dummies"]) == 4 * 6 - 8
    assert [(ring["kind"], ring["net"]) for ring in record["rings"]] == [("ptap", "VSSA")]


def test_pair_draws_every_view(tmp_path):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is needed to draw the cell")
    build("mos_pair", "pair_good", GOOD, build=tmp_path)

    import klayout.db as db

    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "pair_good.gds"))
    top = layout.top_cell()
    labels = set()
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        if info.datatype == 25:
            labels |= {(shape.text.string, info.layer) for shape in top.shapes(layer).each() if shape.is_text()}
    assert labels == {("GA", 50), ("GB", 50), ("DA", 50), ("DB", 50), ("S", 50), ("VSSA", 8)}
    assert sum(1 for instance in top.each_inst() if instance.cell.name.startswith("nmosHV")) == 24
