import math
import os

import pytest
from benchrun import MODELS, run_deck

from pegref.cells import cell

BENCH = os.path.join(os.path.dirname(__file__), "..", "benches", "primitives", "npn.sp")
BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19


def run_bench(folder, hbt="hbt_typ", cells=("npn_m4n24", "npn_m1n8")):
    """The bench on the schematic netlists at 27 C."""
    header = [f".lib {MODELS}/cornerHBT.lib {hbt}", ".option seed=7", ".temp 27", ".param vdd=3.3"]
    return run_deck(folder, BENCH, header, [cell(name).netlist() for name in cells])


def test_ratio_agrees_with_hand_calculation(tmp_path):
    result, figures = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    thermal = BOLTZMANN_OVER_CHARGE * (27 + 273.15)
    hand = figures["dvbe_total_mv"][0] / 1000 / (thermal * math.log(24))
    assert figures["dvbe_ratio"][0] == pytest.approx(hand, rel=1e-6)
    assert 0.97 < figures["dvbe_ratio"][0] < 1.05
    assert 0.97 < figures["dvbe_ratio"][1] < 1.05
    assert abs(figures["dvbe_mv"][0]) < 1e-4


def test_reference_leaves_the_mismatch_in(tmp_path):
    result, figures = run_bench(tmp_path, hbt="hbt_typ_mismatch")
    assert result.returncode == 0, result.stderr
    assert 0.01 < abs(figures["dvbe_mv"][0]) < 10


def test_missing_cell_gives_no_figures(tmp_path):
    result, figures = run_bench(tmp_path, cells=("npn_m4n24",))
    assert result.returncode != 0
    assert "unknown subckt" in result.stdout + result.stderr
    assert figures == {}
