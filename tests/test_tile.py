from dataclasses import dataclass

import pytest

import pegref.cells
from pegref.cells import make
from pegref.tile import GAP, PrimitiveTile, TileError


@dataclass
class Child:
    name: str
    rings: list
    width_um: float = 10.0
    port_names: tuple = ("A", "VSSA")

    def ports(self):
        return list(self.port_names)

    def netlist(self):
        return f".subckt {self.name} {' '.join(self.port_names)}\n.ends {self.name}\n"

    def pins(self):
        dummies = [{"device": "sg13_hv_pmos", "center_um": [5.0, 5.0], "net": ring["net"]} for ring in self.rings]
        return {"size_um": [self.width_um, 10.0], "ports": [], "dummies": dummies, "rings": self.rings}


def ring(kind, net, inner):
    return {"kind": kind, "net": net, "inner_um": inner, "width_um": 0.6}


PTAP = ring("ptap", "VSSA", [1.0, 1.0, 9.0, 9.0])
NTAP = ring("ntap", "VDDA", [3.0, 3.0, 7.0, 7.0])
SMALL_PTAP = ring("ptap", "VSSA", [4.0, 4.0, 6.0, 6.0])


@pytest.fixture
def children(monkeypatch):
    known = {}
    monkeypatch.setattr(pegref.cells, "cell", lambda name: known[name])
    return known


def tile(children, names):
    return PrimitiveTile("tile", [children[name] for name in names])


def test_bar_spans_the_gap_between_rings(children):
    children["left"] = Child("left", [PTAP])
    children["right"] = Child("right", [PTAP])
    [bar] = tile(children, ["left", "right"]).bars()
    # ring outer edges at 9.6 um and 10 + 2 + 0.4 um, each overlapped by the bar
    assert bar == (9600 - 600, 400, 10000 + GAP + 400 + 600, 400 + 600)


@pytest.mark.parametrize("rings", [[NTAP, SMALL_PTAP, PTAP], [PTAP, NTAP, SMALL_PTAP]])
def test_outer_ptap_ring_is_joined_in_either_order(children, rings):
    children["pmos"] = Child("pmos", rings)
    assert PrimitiveTile.outer_ring(children["pmos"]) == PTAP


def test_cell_without_a_vssa_ptap_ring_is_refused(children):
    children["left"] = Child("left", [PTAP])
    children["bare"] = Child("bare", [NTAP])
    with pytest.raises(TileError, match="bare has no ptap ring on VSSA"):
        tile(children, ["left", "bare"]).bars()


def test_ports_are_prefixed_and_vssa_is_shared(children):
    children["left"] = Child("left", [PTAP])
    children["right"] = Child("right", [PTAP], port_names=("B", "VDDA", "VSSA"))
    joined = tile(children, ["left", "right"])
    assert joined.ports() == ["left_A", "right_B", "right_VDDA", "VSSA"]
    assert "xright right_B right_VDDA VSSA right" in joined.netlist()


@pytest.mark.parametrize("cells, words", [
    ([], "at least one"),
    (["left", "left"], "each cell once"),
    (["tile"], "cannot hold itself"),
    (["novssa"], "no VSSA port"),
])
def test_refused_tiles(children, cells, words):
    children["left"] = Child("left", [PTAP])
    children["tile"] = Child("tile", [PTAP])
    children["novssa"] = Child("novssa", [PTAP], port_names=("A",))
    with pytest.raises(TileError, match=words):
        tile(children, cells)


def test_well_nets_take_the_tile_port_name(children):
    children["left"] = Child("left", [PTAP])
    children["pmos"] = Child("pmos", [PTAP, NTAP], port_names=("A", "VDDA", "VSSA"))
    pins = tile(children, ["left", "pmos"]).pins()
    assert [ring["net"] for ring in pins["rings"]] == ["VSSA", "VSSA", "pmos_VDDA"]
    assert [dummy["net"] for dummy in pins["dummies"]] == ["VSSA", "VSSA", "pmos_VDDA"]
    assert pins["dummies"][2]["center_um"] == [5.0 + 10.0 + GAP / 1000, 5.0]


def test_make_builds_the_named_cells(children):
    children["left"] = Child("left", [PTAP])
    children["right"] = Child("right", [PTAP])
    built = make("tile", "tile", {"cells": ["left", "right"]})
    assert built.cells == (children["left"], children["right"])


def test_make_refuses_an_unknown_cell():
    with pytest.raises(KeyError, match="no cell 'nocell'"):
        make("tile", "tile", {"cells": ["npn_m1n8", "nocell"]})


@pytest.mark.parametrize("parameters", [{"cells": "npn_m1n8"}, {"cells": [["npn_m1n8"]]}, {"cells": None}])
def test_make_refuses_garbled_cell_names(parameters):
    with pytest.raises(ValueError, match="list of cell names"):
        make("tile", "tile", parameters)


def test_make_refuses_a_tile_without_cells():
    with pytest.raises(ValueError, match="cells"):
        make("tile", "tile", {})
