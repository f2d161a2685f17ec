import numpy
import pytest

from pegref.analysis import sweep
from pegref.analysis.sweep import BRANCH_FLOOR_V, BRANCH_TOLERANCE, END_GROWTH, HOP_FLOOR_V, SweepError

DROP = 0.0823  # VT ln 24 at 27 C


# CURVES
def vdda_grid(step=0.01):
    return numpy.linspace(1.65, 3.3, round(1.65 / step) + 1)


def bend(x, depth=4e-3, length=0.05):
    """VREF rising by depth near 1.65 V as the tail leaves saturation, then a slight slope."""
    return 1.2 + 0.2e-3 * (x - 1.65) - depth * numpy.exp(-(x - 1.65) / length)


def temperature_curve():
    """-40 to 125 C at 1 degree, steps under 60 uV and second differences near 2 uV, as the chained points gave."""
    temperature = numpy.arange(-40.0, 126.0)
    scatter = numpy.random.default_rng(7).uniform(-0.5e-6, 0.5e-6, len(temperature))
    return temperature, 1.19 - 0.35e-6 * (temperature - 40) ** 2 + scatter


def run(x, vref, i1r1=None, i3r1=None):
    i1r1 = numpy.full(len(x), DROP) if i1r1 is None else i1r1
    i3r1 = numpy.full(len(x), DROP) if i3r1 is None else i3r1
    return sweep.check(x, vref, i1r1, i3r1)


# SMOOTH CURVES
def test_temperature_chain_passes():
    temperature, vref = temperature_curve()
    assert numpy.abs(numpy.diff(vref)).max() < 60e-6
    assert numpy.abs(numpy.diff(vref, 2)).max() < 2.5e-6
    result = run(temperature, vref)
    assert result.passed, result.problems()


def test_straight_line_passes():
    x = vdda_grid()
    result = run(x, 1.2 + 3e-3 * (x - 1.65))
    assert result.passed
    assert result.change_mv == pytest.approx(4.95)


@pytest.mark.parametrize("curvature", [1e-3, -1e-3, 0.5])  # V/V^2, the last far past any bandgap
def test_parabola_passes(curvature):
    x = vdda_grid()
    assert run(x, 1.2 + curvature * (x - 2.4) ** 2).passed


@pytest.mark.parametrize("step", [0.01, 0.05])
def test_bend_near_the_low_supply_passes(step):
    x = vdda_grid(step)
    result = run(x, bend(x))
    assert result.passed, result.problems()
    assert result.largest_step_at == 0


def test_bend_falling_curve_passes():
    x = vdda_grid()
    assert run(x, 2.4 - bend(x)).passed


def test_descending_sweep_passes():
    x = vdda_grid()[::-1]
    assert run(x, bend(x)).passed


# HOPS
def with_hop(vref, where, height, kind):
    hopped = vref.copy()
    if kind == "level":
        hopped[where + 1:] += height  # the step between points where and where + 1
    else:
        hopped[where] += height  # one point off the curve
    return hopped


@pytest.mark.parametrize("kind", ["level", "point"])
@pytest.mark.parametrize("height", [0.45, -0.45, 10e-3, -10e-3])
@pytest.mark.parametrize("where", ["first", "second", "middle", "last"])
@pytest.mark.parametrize("step", [0.01, 0.05])
def test_one_hop_fails(kind, height, where, step):
    x = vdda_grid(step)
    index = {"first": 0, "second": 1, "middle": len(x) // 2, "last": len(x) - 2 if kind == "level" else len(x) - 1}
    result = run(x, with_hop(bend(x), index[where], height, kind))
    assert not result.passed
    assert result.hops and not result.rejected


@pytest.mark.parametrize("where", [0, 80, 164])
def test_one_hop_in_temperature_chain_fails(where):
    temperature, vref = temperature_curve()
    assert run(temperature, with_hop(vref, where, 10e-3, "level")).hops


def test_alternating_sweep_fails():
    # neighbouring degrees apart by 387 mV while the curve underneath is smooth
    temperature, vref = temperature_curve()
    vref[::2] += 0.387
    assert len(run(temperature, vref).hops) > 100


# LIMITS
@pytest.mark.parametrize("scale, fails", [(1.001, True), (0.999, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_reversal_at_the_floor(scale, fails, sign):
    x = vdda_grid()
    vref = with_hop(1.2 + 1e-3 * (x - 1.65), 80, sign * scale * HOP_FLOOR_V, "level")
    hops = run(x, vref).hops
    assert bool(hops) == fails
    if fails:
        assert [hop.step for hop in hops] == [80]


@pytest.mark.parametrize("scale, fails", [(1.001, True), (0.999, False)])
@pytest.mark.parametrize("end", ["first", "last"])
def test_end_growth_limit(scale, fails, end):
    # a parabola with second differences of 1 mV, its end point moved so that the end one grows to the limit
    x = numpy.arange(0.0, 40.0)
    curvature = 1e-3
    vref = 1.2 + curvature / 2 * (x - 20) ** 2
    limit = HOP_FLOOR_V + END_GROWTH * curvature
    index = 0 if end == "first" else len(x) - 1
    vref[index] += scale * limit - curvature
    assert abs(numpy.diff(vref, 2)[0 if end == "first" else -1]) == pytest.approx(scale * limit)
    hops = run(x, vref).hops
    assert bool(hops) == fails
    if fails:
        assert [hop.step for hop in hops] == [0 if end == "first" else len(x) - 2]


@pytest.mark.parametrize("scale, fails", [(1.001, True), (0.999, False)])
@pytest.mark.parametrize("order", [1, -1])
def test_three_points_at_the_floor(scale, fails, order):
    vref = numpy.array([1.2, 1.2, 1.2 + scale * HOP_FLOOR_V])[::order]
    hops = run(numpy.array([0.0, 1.0, 2.0]), vref).hops
    assert bool(hops) == fails
    if fails:
        assert hops[0].step == (1 if order == 1 else 0)


# FIGURES
@pytest.mark.parametrize("order", [1, -1])
def test_largest_step_at_either_end(order):
    x = numpy.arange(0.0, 6.0)
    vref = numpy.array([0.0, 3.0, 5.5, 7.5, 9.0, 10.0])[::order] * 1e-3
    result = run(x, vref)
    assert result.largest_step_mv == pytest.approx(3.0)
    assert result.largest_step_at == (0 if order == 1 else 4)


@pytest.mark.parametrize("order", [1, -1])
def test_change_from_extrema_in_either_order(order):
    x = numpy.arange(0.0, 7.0)
    vref = 1.2 + numpy.array([0.0, 1.0, 1.8, 2.0, 1.8, 1.0, 0.5])[::order] * 1e-3
    assert run(x, vref).change_mv == pytest.approx(2.0)


def test_change_with_minimum_inside():
    x = numpy.arange(0.0, 7.0)
    vref = 1.2 + numpy.array([3.0, 1.5, 0.4, 0.0, 0.4, 1.5, 2.5]) * 1e-3
    assert run(x, vref).change_mv == pytest.approx(3.0)


# BRANCH CURRENTS
@pytest.mark.parametrize("scale, rejected", [(1 - BRANCH_TOLERANCE * 1.002, True), (1 - BRANCH_TOLERANCE * 0.998, False)])
@pytest.mark.parametrize("larger", ["i1r1", "i3r1"])
def test_branch_tolerance(scale, rejected, larger):
    x = vdda_grid()
    high = numpy.full(len(x), DROP)
    low = high.copy()
    low[40] *= scale
    pair = (high, low) if larger == "i1r1" else (low, high)
    result = run(x, bend(x), *pair)
    assert [point.index for point in result.rejected] == ([40] if rejected else [])
    assert result.worst_mismatch_at == 40


def test_legal_mirror_mismatch_is_accepted():
    x = vdda_grid()
    result = run(x, bend(x), numpy.full(len(x), DROP * 1.03), numpy.full(len(x), DROP))
    assert result.passed
    assert result.worst_mismatch == pytest.approx(0.03 / 1.03)


@pytest.mark.parametrize("index", [0, -1])
@pytest.mark.parametrize("swap", [False, True])
def test_transient_fallback_point_fails(index, swap):
    # 19.6 uA in branch 1 against 2.23 uA in branch 3, on a smooth curve
    x = vdda_grid()
    i1r1 = numpy.full(len(x), DROP)
    i3r1 = i1r1.copy()
    i1r1[index] = DROP * 19.6 / 2.23
    if swap:
        i1r1, i3r1 = i3r1, i1r1
    result = run(x, bend(x), i1r1, i3r1)
    assert not result.passed
    assert [point.index for point in result.rejected] == [len(x) - 1 if index == -1 else 0]
    assert not result.hops


@pytest.mark.parametrize("scale, rejected", [(0.999, True), (1.001, False)])
@pytest.mark.parametrize("branch", [0, 1])
def test_branch_floor(scale, rejected, branch):
    x = vdda_grid()
    drops = [numpy.full(len(x), DROP), numpy.full(len(x), DROP)]
    drops[0][10] = drops[1][10] = scale * BRANCH_FLOOR_V
    drops[branch][10] *= 1.01
    assert bool(run(x, bend(x), *drops).rejected) == rejected


def test_core_off_is_rejected():
    x = vdda_grid()
    zero = numpy.zeros(len(x))
    result = run(x, numpy.full(len(x), 0.0106), zero, zero)
    assert len(result.rejected) == len(x)


def test_reversed_branch_is_rejected():
    x = vdda_grid()
    result = run(x, bend(x), numpy.full(len(x), DROP), numpy.full(len(x), -DROP))
    assert len(result.rejected) == len(x)


# UNUSABLE CURVES
@pytest.mark.parametrize("x, vref, message", [
    ([0.0, 1.0], [1.2, 1.2], "at least 3"),
    ([0.0, 1.0, 2.0], [1.2, 1.2], "differ in length"),
    ([0.0, 1.0, 2.0], [1.2, float("nan"), 1.2], "not finite"),
    ([0.0, 1.0, 2.0], [1.2, float("inf"), 1.2], "not finite"),
    ([0.0, 2.0, 1.0, 3.0], [1.2] * 4, "not monotonic"),
    ([0.0, 1.0, 1.0, 2.0], [1.2] * 4, "not monotonic"),
    ([0.0, 1.0, 2.0, 3.5], [1.2] * 4, "not evenly spaced"),
    ([0.0, 1.0, "a"], [1.2] * 3, "not a vector of numbers"),
])
def test_unusable_curve(x, vref, message):
    with pytest.raises(SweepError, match=message):
        sweep.check(x, vref, [DROP] * len(x), [DROP] * len(x))
