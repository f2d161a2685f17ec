import math

import pytest

from pegref.blocks.bandgap import sizing
from pegref.cells import make

THERMAL = sizing.BOLTZMANN_OVER_Q * 300.15
UNIT_OHM = 2767.661


def facts(dvbe=THERMAL * math.log(24)):
    return {"typical": {
        "hbt": {"vbe_v": 0.6577, "vbe_slope": -1.3456e-3, "dvbe_v": dvbe, "dvbe_slope": 2.944e-4},
        "rppd": {"unit_ohm": UNIT_OHM, "sheet_ohm": 256.9, "end_ohm": 35.0}}}


def groups(cells):
    return cells["rppd_bandgap"][1]["groups"]


def ladder(cells):
    return make("rppd_array", "rppd_bandgap", cells["rppd_bandgap"][1])


# HAND FORMULAS
def test_r1_is_vt_ln_24_over_the_branch_current():
    cells, _ = sizing.size(facts())
    r1 = groups(cells)["R1"] * UNIT_OHM
    assert groups(cells)["R1"] == 10
    assert THERMAL * math.log(24) / r1 == pytest.approx(sizing.BRANCH_UA * 1e-6, rel=0.05)
    # the whole number of units is the nearest to the exact R1
    exact = THERMAL * math.log(24) / (sizing.BRANCH_UA * 1e-6) / UNIT_OHM
    assert abs(groups(cells)["R1"] - exact) <= 1


def test_r1_follows_the_simulated_delta_vbe():
    cells, _ = sizing.size(facts(dvbe=2 * THERMAL * math.log(24)))
    assert groups(cells)["R1"] == 20


def test_tap_step_is_vt_ln_24_times_the_tap_over_r1():
    cells, table = sizing.size(facts())
    array = ladder(cells)
    taps = array.tap_ohms()
    r1 = array.group_ohms()["R1"]
    step_mv = THERMAL * math.log(24) * (taps[1] - taps[0]) / r1 * 1e3
    assert (taps[1] - taps[0]) / r1 == pytest.approx(sizing.TAP_FRACTION, rel=0.02)
    row = next(value for quantity, _, value in table if quantity == "trim tap")
    assert float(row.split()[0]) == pytest.approx(step_mv, abs=0.01)
    assert step_mv * 15 >= 30 and step_mv <= 2.5


def test_twice_rl_is_the_ladder_above_q3():
    cells, _ = sizing.size(facts())
    array = ladder(cells)
    above_q3 = array.tap_ohms()[15]
    assert groups(cells)["RL"] == 24
    assert groups(cells)["RL"] % 2 == 0
    # within one unit of the even grid
    assert abs(2 * array.group_ohms()["RL"] - above_q3) <= 2 * UNIT_OHM


def test_middle_tap_sits_at_the_zero_slope_ratio():
    cells, _ = sizing.size(facts())
    array = ladder(cells)
    ratio = 1.3456e-3 / 2.944e-4
    middle = array.tap_ohms()[8] / array.group_ohms()["R1"]
    assert abs(middle - ratio) < 2 * UNIT_OHM / array.group_ohms()["R1"]
    assert groups(cells)["R2"] % 2 == 0


def test_pair_area_meets_the_offset_budget():
    cells, _ = sizing.size(facts())
    pair = cells["pair_bg"][1]
    area = 4 * pair["units"] * pair["w_um"] * pair["l_um"]
    assert sizing.PAIR_SIGMA_MV * math.sqrt(sizing.PAIR_SIGMA_AREA_UM2 / area) <= sizing.OFFSET_BUDGET_MV


def test_shrunk_miller_is_one_tenth():
    cells, _ = sizing.size(facts())
    full = cells["cmim_miller"][1]
    shrunk = sizing.shrunk_miller(full)
    count = shrunk["rows"] * shrunk["columns"]
    ratio = count * shrunk["width_um"] * shrunk["length_um"] / (full["target_pf"] * 1e3 / 1.5)
    assert ratio == pytest.approx(0.1, rel=0.02)


# LIMITS
def point(**changes):
    figures = {"phase_margin_deg": 70.0, "shrunk_margin_deg": 0.0, "vref_from_off_mv": 0.0,
               "vref_from_on_mv": 0.0, "settle_off_mv": 0.0, "settle_on_mv": 0.0, "i1r1_mv": 84.0,
               "i2r1_mv": 84.0, "i3r1_mv": 84.0, "tail_v": 0.3, "tail_floor_v": 0.0, "idda_ua": 28.0}
    figures.update(changes)
    return figures


def results(hot=None, cold=None, code=8.0):
    return {"points": {("slow_cold", 1.65): cold or point(), ("fast_hot", 3.3): hot or point()},
            "zero_slope_code": code}


def test_a_sized_design_passes():
    assert sizing.judge(results()) == []


@pytest.mark.parametrize("changes, word", [
    ({"phase_margin_deg": 54.99}, "phase margin"),
    ({"shrunk_margin_deg": 40.0}, "one tenth"),
    ({"vref_from_off_mv": 1.01}, "forced off"),
    ({"vref_from_on_mv": -1.01}, "forced on"),
    ({"settle_off_mv": 10.01}, "50 us"),
    ({"settle_on_mv": -10.01}, "50 us"),
    ({"i3r1_mv": 84.0 * 1.0101}, "branch currents"),
    ({"tail_v": 0.099}, "headroom"),
])
def test_just_past_a_limit_fails(changes, word):
    misses = sizing.judge(results(cold=point(**changes)))
    assert len(misses) == 1 and word in misses[0]


@pytest.mark.parametrize("changes", [
    {"phase_margin_deg": 55.0}, {"shrunk_margin_deg": 39.99}, {"settle_off_mv": 9.99}, {"tail_v": 0.1}])
def test_just_inside_a_limit_passes(changes):
    assert sizing.judge(results(cold=point(**changes))) == []


def test_supply_current_above_40_ua_fails():
    assert "supply current" in sizing.judge(results(hot=point(idda_ua=40.01)))[0]
    assert sizing.judge(results(hot=point(idda_ua=40.0))) == []


def test_zero_slope_outside_the_trim_range_fails():
    assert "zero slope" in sizing.judge(results(code=12.01))[0]
    assert "zero slope" in sizing.judge(results(code=3.99))[0]


@pytest.mark.parametrize("first, second", [(50.0, 70.0), (70.0, 50.0)])
def test_the_worst_point_is_found_in_either_order(first, second):
    misses = sizing.judge(results(cold=point(phase_margin_deg=first), hot=point(phase_margin_deg=second)))
    assert len(misses) == 1 and "50.0 deg" in misses[0]


# INPUTS
def test_missing_corner_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "typical"\nprocess = "tt"\n')
    with pytest.raises(sizing.SizingError, match="slow_cold"):
        sizing.corners(limits)


def test_garbled_limits_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[corner]\nname = \n")
    with pytest.raises(sizing.SizingError):
        sizing.corners(limits)


def test_a_figure_that_is_not_printed_fails():
    with pytest.raises(sizing.SizingError, match="missing_figure"):
        sizing.ngspice("one resistor", ["v1 a 0 1", "r1 a 0 1k"], ["op", "let current = i(v1)", "print current"],
                       ["current", "missing_figure"])


def test_rppd_facts_agree_with_the_kit_terms():
    corner = sizing.corners()["typical"]
    found = sizing.rppd_facts(corner, 3.88)
    assert found["unit_ohm"] == pytest.approx(make("rppd_array", "rppd_bandgap", {
        "width_um": 1.0, "length_um": 10.5, "trim_width_um": 3.88, "taps": 16, "ladder": "R2",
        "groups": {"R1": 10, "R2": 44}}).unit_ohm(), rel=0.01)


# TRIM TARGET
TAPS_V = [1.0283 + 0.0021873 * tap for tap in range(16)]


@pytest.mark.parametrize("code, expected", ((0.0, TAPS_V[0]), (6.311, TAPS_V[6] + 0.311 * 0.0021873),
                                            (14.5, (TAPS_V[14] + TAPS_V[15]) / 2), (15.0, TAPS_V[15])))
def test_trim_target_between_taps(code, expected):
    assert sizing.trim_target(TAPS_V, code) == pytest.approx(expected, abs=1e-12)


def test_trim_target_reads_the_taps_in_order():
    taps = list(TAPS_V)
    taps[7] += 1e-3  # a tap off the line moves only the codes beside it
    assert sizing.trim_target(taps, 6.5) == pytest.approx((TAPS_V[6] + TAPS_V[7] + 1e-3) / 2, abs=1e-12)
    assert sizing.trim_target(taps, 5.5) == pytest.approx((TAPS_V[5] + TAPS_V[6]) / 2, abs=1e-12)


@pytest.mark.parametrize("code", (-0.01, 15.01))
def test_trim_target_outside_the_taps_fails(code):
    with pytest.raises(sizing.SizingError, match="no trim target"):
        sizing.trim_target(TAPS_V, code)


def test_trim_target_file(tmp_path):
    path = sizing.write_trim_target({"zero_slope_code": 7.0, "trim_target_v": 1.0436}, tmp_path / "t.inc")
    text = path.read_text()
    assert ".param bandgap_trim_target_v = 1.0436\n" in text
    assert ".csparam bandgap_trim_target_v = {bandgap_trim_target_v}\n" in text
    assert text.startswith("* Written by python -m pegref.blocks.bandgap.sizing")
