import pytest

from pegref.cells import MATRIX
from pegref.views import ROOT, cell_sources, module_files


def test_a_cell_depends_on_its_own_primitive_only():
    sources = cell_sources("npn_m4n24")
    assert "pegref/primitives/npn_array.py" in sources
    assert "pegref/primitives/guard_ring.py" in sources
    assert "pegref/primitives/centroid.py" in sources
    assert "pegref/cells.py" in sources
    assert "pegref/primitives/rppd_array.py" not in sources
    assert "pegref/tile.py" not in sources


def test_shared_rows_reach_both_mos_primitives():
    assert "pegref/primitives/mos_rows.py" in cell_sources("mirror_k4")
    assert "pegref/primitives/mos_rows.py" in cell_sources("pair_bg")
    assert "pegref/primitives/mos_pair.py" not in cell_sources("mirror_k4")


def test_tile_depends_on_every_primitive_it_holds():
    sources = cell_sources("primitive_tile")
    for name in MATRIX:
        if name != "primitive_tile":
            assert set(cell_sources(name)) <= set(sources), name


def test_tile_imports_no_cells():
    files = {str(path.relative_to(ROOT)) for path in module_files("pegref.tile")}
    assert "pegref/tile.py" in files
    assert "pegref/cells.py" not in files
    assert not [name for name in files if name.startswith("pegref/primitives/")]


def test_unknown_cell_is_refused():
    with pytest.raises(KeyError):
        cell_sources("nocell")
