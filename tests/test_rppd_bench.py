import os
import re

import pytest
from benchrun import MODELS, planted, run_deck

from pegref.blocks.bandgap.sizing import RATIOS
from pegref.cells import cell
from pegref.primitives.rppd_array import segment_ohm

BENCH = os.path.join(os.path.dirname(__file__), "..", "benches", "primitives", "rppd.sp")
CORNER = [f".lib {MODELS}/cornerRES.lib res_typ", ".temp 27", ".param vdd=3.3"]
HEADER = CORNER + [f'.include "{RATIOS}"']


def run_bench(folder, netlists=None):
    """The bench on the schematic netlists at 27 C and res_typ, each figure's single value."""
    if netlists is None:
        netlists = [cell("rppd_bandgap").netlist(), cell("rppd_narrow").netlist()]
    result, figures = run_deck(folder, BENCH, HEADER, netlists)
    assert all(len(values) == 1 for values in figures.values())
    return result, {name: values[0] for name, values in figures.items()}


def resized(netlist, instance, **sizes):
    """The netlist with one instance's w or l replaced."""
    lines = []
    for line in netlist.splitlines():
        if line.split()[:1] == [instance]:
            for key, value in sizes.items():
                line, count = re.subn(rf"\b{key}=\S+", f"{key}={value}u", line)
                assert count == 1
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_deck_follows_the_drawn_cells():
    deck = open(BENCH).read()
    bandgap = cell("rppd_bandgap")
    assert bandgap.ladder == "R2"
    assert "v(t0) / v(r1a) / bandgap_r2_over_r1 - 1" in deck
    assert "let drawn = bandgap_r2_over_r1 + tap * bandgap_tap_over_r1" in deck
    assert f"while tap < {bandgap.taps}" in deck
    for group, port in (("RL", "rla"), ("RB", "rba"), ("RZ", "rza")):
        assert f"v({port}) / v(r1a) / bandgap_{group.lower()}_over_r1 - 1" in deck
    narrow = cell("rppd_narrow")
    assert narrow.taps == 2 and set(narrow.groups) == {"RA", "RB"} and narrow.ladder == "RB"
    assert "v(n0) / v(raa) / narrow_rb_over_ra - 1" in deck
    assert "v(n1) / v(raa) / (narrow_rb_over_ra + narrow_tap_over_ra) - 1" in deck

    # every ratio comes from the include, and the deck keeps no drawn value of its own
    defined = set(re.findall(r"^\.csparam (\w+) = ", RATIOS.read_text(), flags=re.M))
    assert set(re.findall(r"\b(?:bandgap|narrow)_\w+_over_r[1a]\b", deck)) <= defined
    assert re.findall(r"^\.(?:cs)?param (\w+)", deck, flags=re.M) == ["ibias"]
    assert re.search(r"^xbg r1a 0 0 rla 0 rba 0 rza 0$", deck, flags=re.M)
    assert bandgap.ports()[:9] == ["R1A", "R1B", "R2A", "RLA", "RLB", "RBA", "RBB", "RZA", "RZB"]


def test_schematic_ratio_agrees_with_the_drawn_formula(tmp_path):
    """A second simulation of the drawn ratio: the kit model itself against pegref's formula."""
    result, figures = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    bandgap = cell("rppd_bandgap")
    drawn = bandgap.tap_ohms()[-1] / bandgap.group_ohms()["R1"]
    assert figures["r2_over_r1"] == pytest.approx(drawn, rel=1e-6)
    assert figures["ratio_error_pct"] < 1e-4
    assert figures["narrow_ratio_error_pct"] < 1e-4


def test_longer_r1_gives_the_hand_calculated_error(tmp_path):
    bandgap = cell("rppd_bandgap")
    netlist = bandgap.netlist()
    for index in range(bandgap.groups["R1"]):
        netlist = resized(netlist, f"xrr1_{index}", l=10.605)
    result, figures = run_bench(tmp_path, [netlist, cell("rppd_narrow").netlist()])
    assert result.returncode == 0, result.stderr
    # every tap ratio falls by the same factor, the drawn R1 over the lengthened one; the heads do
    # not grow, so it is a little under 1 %
    hand = 100 * (1 - segment_ohm(1000, 10500) / segment_ohm(1000, 10605))
    assert hand == pytest.approx(0.965, abs=0.001)
    assert figures["ratio_error_pct"] == pytest.approx(hand, abs=2e-4)


@pytest.mark.parametrize("instance, worst", [("xrtrim_14", 15), ("xrtrim_0", 1)])
def test_one_long_trim_segment_is_worst_at_the_lowest_tap_above_it(tmp_path, instance, worst):
    """The error shrinks up the ladder from the segment, so the worst is picked at either end of the loop."""
    bandgap = cell("rppd_bandgap")
    netlist = resized(bandgap.netlist(), instance, l=11.55)
    result, figures = run_bench(tmp_path, [netlist, cell("rppd_narrow").netlist()])
    assert result.returncode == 0, result.stderr
    extra = segment_ohm(bandgap.trim_width, 11550) - segment_ohm(bandgap.trim_width, 10500)
    hand = 100 * extra / bandgap.tap_ohms()[worst]
    assert figures["worst_tap"] == worst
    assert figures["ratio_error_pct"] == pytest.approx(hand, abs=2e-4)


def test_narrow_error_is_reported_apart(tmp_path):
    narrow = cell("rppd_narrow")
    netlist = resized(narrow.netlist(), "xrra_0", l=5.5)
    result, figures = run_bench(tmp_path, [cell("rppd_bandgap").netlist(), netlist])
    assert result.returncode == 0, result.stderr
    unit, longer = segment_ohm(500, 5000), segment_ohm(500, 5500)
    hand = 100 * (1 - 2 * unit / (unit + longer))
    assert figures["narrow_ratio_error_pct"] == pytest.approx(hand, abs=2e-4)
    assert figures["ratio_error_pct"] < 1e-4


def test_missing_cell_gives_no_figures(tmp_path):
    result, figures = run_bench(tmp_path, [cell("rppd_bandgap").netlist()])
    assert result.returncode != 0 or "error" in (result.stdout + result.stderr).lower()
    assert "narrow_ratio_error_pct" not in figures


@pytest.mark.parametrize("instance, worst", [("xrtrim_0", "T1"), ("xrrb_0", "T0")])
def test_narrow_worst_is_picked_in_either_order(tmp_path, instance, worst):
    netlist = resized(cell("rppd_narrow").netlist(), instance, l=5.5)
    result, figures = run_bench(tmp_path, [cell("rppd_bandgap").netlist(), netlist])
    assert result.returncode == 0, result.stderr
    unit = segment_ohm(500, 5000)
    extra = segment_ohm(500, 5500) - unit
    errors = {"T0": 0.0 if instance == "xrtrim_0" else 100 * extra / (2 * unit),
              "T1": 100 * extra / (3 * unit)}
    assert max(errors, key=errors.get) == worst
    assert figures["narrow_ratio_error_pct"] == pytest.approx(errors[worst], abs=2e-4)


def test_garbled_cell_gives_no_figures(tmp_path):
    netlist = cell("rppd_narrow").netlist().replace(" T0 T1 VSSA", " T0 VSSA", 1)
    result, figures = run_bench(tmp_path, [cell("rppd_bandgap").netlist(), netlist])
    assert "narrow_ratio_error_pct" not in figures


def test_missing_tap_voids_the_run(tmp_path):
    line = "+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 rppd_bandgap"
    copy = planted(tmp_path, BENCH, replace=[(line, line.replace("+ t0 ", "+ tzero "))])
    netlists = [cell("rppd_bandgap").netlist(), cell("rppd_narrow").netlist()]
    result, figures = run_deck(tmp_path, copy, HEADER, netlists)
    assert "ratio_error_pct" not in figures
    assert "worst_tap" not in figures


def test_header_without_the_ratios_gives_no_figures(tmp_path):
    netlists = [cell("rppd_bandgap").netlist(), cell("rppd_narrow").netlist()]
    result, figures = run_deck(tmp_path, BENCH, CORNER, netlists)
    assert not {"ratio_error_pct", "rl_error_pct", "narrow_ratio_error_pct"} & set(figures)


def test_garbled_ratios_give_no_figures(tmp_path):
    garbled = tmp_path / "garbled.inc"
    garbled.write_text(RATIOS.read_text().replace(".param bandgap_tap_over_r1 = ", ".param bandgap_tap_over_r1 = x"))
    netlists = [cell("rppd_bandgap").netlist(), cell("rppd_narrow").netlist()]
    result, figures = run_deck(tmp_path, BENCH, CORNER + [f'.include "{garbled}"'], netlists)
    assert "ratio_error_pct" not in figures
