import os
import re

import pytest
from benchrun import MODELS, planted, run_deck

from pegref.cells import cell

BENCH = os.path.join(os.path.dirname(__file__), "..", "benches", "primitives", "pair.sp")
PAIRS = {"pair_bg": "xbg ga gb da db s 0 pair_bg", "pair_min": "xmin gma gmb dma dmb sm 0 pair_min"}


def run_bench(folder, netlists=None, mos="mos_tt", bench=BENCH, seed=7):
    """The bench on the schematic netlists at 27 C and 3.3 V."""
    if netlists is None:
        netlists = [cell(name).netlist() for name in PAIRS]
    header = [f".lib {MODELS}/cornerMOShv.lib {mos}", f".option seed={seed}", ".temp 27", ".param vdd=3.3"]
    return run_deck(folder, bench, header, netlists)


def with_step(folder, gate, volts):
    """A test copy of the bench with a source in series with one gate of the bandgap pair."""
    ports = {"A": "xbg gstep gb da db s 0 pair_bg", "B": "xbg ga gstep da db s 0 pair_bg"}[gate]
    return planted(folder, BENCH, [f"vstep gstep g{gate.lower()} {volts}"], [(PAIRS["pair_bg"], ports)])


def test_deck_follows_the_cells():
    deck = open(BENCH).read()
    for name, instance in PAIRS.items():
        assert re.search(rf"^{re.escape(instance)}$", deck, flags=re.M)
        assert cell(name).ports() == ["GA", "GB", "DA", "DB", "S", "VSSA"]
    assert re.search(r"^\.param itail = 6u$", deck, flags=re.M)


def test_schematic_pairs_have_no_offset(tmp_path):
    result, figures = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["mismatch"] == [0]
    assert len(figures["offset_mv"]) == 1 and len(figures["min_offset_mv"]) == 1
    assert 0 <= figures["offset_mv"][0] < 1e-4
    assert 0 <= figures["min_offset_mv"][0] < 1e-4


# PLANTED GATE STEP
# A source in series with gate A raises that device's gate above GA, so the loop must lower GA by the
# same amount; on gate B the offset rises instead.
@pytest.mark.parametrize("gate, sign", [("A", -1), ("B", 1)])
def test_offset_follows_a_planted_step_with_its_sign(tmp_path, gate, sign):
    _, plain = run_bench(tmp_path, mos="mos_tt_mismatch")
    result, stepped = run_bench(tmp_path, mos="mos_tt_mismatch", bench=with_step(tmp_path, gate, "1m"))
    assert result.returncode == 0, result.stderr
    # the loop settles to within about a microvolt
    assert stepped["offset_mv"][0] - plain["offset_mv"][0] == pytest.approx(sign, abs=2e-3)
    assert stepped["min_offset_mv"][0] == pytest.approx(plain["min_offset_mv"][0], abs=0.01)


def test_step_just_past_the_limit_shows_as_a_magnitude(tmp_path):
    result, figures = run_bench(tmp_path, bench=with_step(tmp_path, "A", "0.21m"))
    assert result.returncode == 0, result.stderr
    assert figures["offset_mv"] == [pytest.approx(0.21, abs=1e-4)]


def test_search_reaches_a_large_step(tmp_path):
    result, figures = run_bench(tmp_path, bench=with_step(tmp_path, "B", "50m"))
    assert result.returncode == 0, result.stderr
    assert figures["offset_mv"] == [pytest.approx(50, abs=1e-3)]


# MISMATCH DETECTION
# A 5 mV step on gate A pulls the offset near -5 mV in either library: the plain one prints its
# magnitude, the mismatch one keeps the sign.
def test_plain_library_prints_the_magnitude(tmp_path):
    result, figures = run_bench(tmp_path, bench=with_step(tmp_path, "A", "5m"))
    assert result.returncode == 0, result.stderr
    assert figures["mismatch"] == [0]
    assert figures["offset_mv"] == [pytest.approx(5, abs=1e-4)]


def test_mismatch_library_prints_the_signed_offset(tmp_path):
    result, figures = run_bench(tmp_path, mos="mos_tt_mismatch", bench=with_step(tmp_path, "A", "5m"))
    assert result.returncode == 0, result.stderr
    assert figures["mismatch"] == [1]
    assert -8 < figures["offset_mv"][0] < -2


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_mismatch_samples_differ(tmp_path, seed):
    result, figures = run_bench(tmp_path, mos="mos_tt_mismatch", seed=seed)
    assert result.returncode == 0, result.stderr
    assert figures["mismatch"] == [1]
    assert 1e-3 < abs(figures["offset_mv"][0]) < 5
    assert 1e-3 < abs(figures["min_offset_mv"][0]) < 100


# VOID RUNS
def test_missing_cell_gives_no_figures(tmp_path):
    result, figures = run_bench(tmp_path, [cell("pair_bg").netlist()])
    assert result.returncode != 0
    assert "unknown subckt" in result.stdout + result.stderr
    assert figures == {}


def test_failed_operating_point_gives_no_figures(tmp_path):
    result, figures = run_bench(tmp_path, bench=planted(tmp_path, BENCH, ["vclash vdda 0 1"]))
    assert result.returncode != 0
    assert figures == {}


# Listed miss: since pair_bg was redrawn at 480 um2 a device, this run prints no figure at all, so the bench
# no longer keeps pair_min's reading when the other pair cannot balance.
@pytest.mark.xfail(strict=True, reason="listed miss: no min_offset_mv beside a pair_bg that cannot balance")
def test_pair_that_cannot_balance_prints_no_offset(tmp_path):
    """Every device of side B drains into DA, so no gate voltage evens the drain currents."""
    netlist = cell("pair_bg").netlist()
    header, *body = netlist.splitlines()
    body = [re.sub(r"^(\S+) DB ", r"\1 DA ", line) for line in body]
    assert body != netlist.splitlines()[1:]
    result, figures = run_bench(tmp_path, ["\n".join([header, *body]) + "\n", cell("pair_min").netlist()])
    assert "offset_mv" not in figures
    assert len(figures["min_offset_mv"]) == 1
