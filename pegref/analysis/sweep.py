import sys
from dataclasses import dataclass

import numpy

# POINT CHECK
BRANCH_TOLERANCE = 0.05  # legal mirror mismatch is 3 %, a transient fallback point read 19.6 against 2.23 uA
BRANCH_FLOOR_V = 0.02  # I R1 is VT ln 24 (64 to 109 mV over -40 to 125 C), a core held off reads microvolts

# SMOOTHNESS
HOP_FLOOR_V = 0.5e-3  # over the 40 to 90 uV scatter of points solved at reltol 1e-3, a twentieth of a 10 mV hop
END_GROWTH = 4.0  # an end bend growing faster per step is not resolved by the sweep
SPACING_TOLERANCE = 1e-3


class SweepError(ValueError):
    """A curve that cannot be judged."""


@dataclass(frozen=True)
class Rejected:
    index: int
    x: float
    i1r1: float
    i3r1: float
    mismatch: float  # |I1 R1 - I3 R1| over the larger of the two

    def describe(self):
        why = ("branch currents apart" if self.mismatch > BRANCH_TOLERANCE
               else f"a branch below {BRANCH_FLOOR_V * 1e3:g} mV")
        return (f"point {self.index} at x {self.x:.6g}: {why}, I1 R1 {self.i1r1 * 1e3:.4f} mV against "
                f"I3 R1 {self.i3r1 * 1e3:.4f} mV ({self.mismatch * 100:.3f} % apart)")


@dataclass(frozen=True)
class Hop:
    step: int  # between points step and step + 1
    x: tuple
    second: tuple  # the second differences that flag it, V
    rule: str

    def describe(self):
        seconds = " and ".join(f"{value * 1e3:.4f}" for value in self.second)
        return (f"hop between points {self.step} and {self.step + 1} (x {self.x[0]:.6g} to {self.x[1]:.6g}): "
                f"{self.rule}, second differences {seconds} mV")


@dataclass(frozen=True)
class Result:
    points: int
    rejected: list
    hops: list
    largest_step_mv: float
    largest_step_at: int  # the step between points largest_step_at and largest_step_at + 1
    change_mv: float  # largest minus smallest VREF
    worst_mismatch: float
    worst_mismatch_at: int

    @property
    def passed(self):
        return not self.rejected and not self.hops

    def problems(self):
        return [item.describe() for item in self.rejected] + [item.describe() for item in self.hops]


# INPUT
def _vector(name, values):
    try:
        vector = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise SweepError(f"{name} is not a vector of numbers") from None
    if vector.ndim != 1:
        raise SweepError(f"{name} is not one-dimensional")
    if not numpy.all(numpy.isfinite(vector)):
        raise SweepError(f"{name} holds a value that is not finite (point {int(numpy.argmin(numpy.isfinite(vector)))})")
    return vector


def _curve(x, vref, i1r1, i3r1):
    vectors = [_vector(name, values) for name, values in
               (("x", x), ("vref", vref), ("i1r1", i1r1), ("i3r1", i3r1))]
    lengths = {len(vector) for vector in vectors}
    if len(lengths) != 1:
        raise SweepError(f"the vectors differ in length ({', '.join(str(len(vector)) for vector in vectors)})")
    if len(vectors[0]) < 3:
        raise SweepError(f"{len(vectors[0])} points, at least 3 are needed")

    spacing = numpy.diff(vectors[0])
    if not (numpy.all(spacing > 0) or numpy.all(spacing < 0)):
        where = int(numpy.argmax(spacing * numpy.sign(spacing[0]) <= 0))
        raise SweepError(f"x is not monotonic (points {where} and {where + 1}: "
                         f"{vectors[0][where]:.6g}, {vectors[0][where + 1]:.6g})")

    # The hop rules compare second differences, which are only alike on an even grid.
    mean = spacing.mean()
    uneven = numpy.abs(spacing - mean) > SPACING_TOLERANCE * abs(mean)
    if numpy.any(uneven):
        where = int(numpy.argmax(uneven))
        raise SweepError(f"x is not evenly spaced (step {where} is {spacing[where]:.6g} against a mean of {mean:.6g})")
    return vectors


# POINTS
def mismatch(i1r1, i3r1):
    """|I1 R1 - I3 R1| over the larger magnitude, point by point."""
    i1r1 = numpy.asarray(i1r1, dtype=float)
    i3r1 = numpy.asarray(i3r1, dtype=float)
    larger = numpy.maximum(numpy.abs(i1r1), numpy.abs(i3r1))
    with numpy.errstate(divide="ignore", invalid="ignore"):
        ratio = numpy.abs(i1r1 - i3r1) / larger
    return numpy.where(larger > 0, ratio, numpy.inf)


def rejected_points(x, i1r1, i3r1):
    apart = mismatch(i1r1, i3r1)
    low = numpy.minimum(i1r1, i3r1) < BRANCH_FLOOR_V
    return [Rejected(int(index), float(x[index]), float(i1r1[index]), float(i3r1[index]), float(apart[index]))
            for index in numpy.flatnonzero((apart > BRANCH_TOLERANCE) | low)]


# SMOOTHNESS
def hops(x, vref):
    """Steps that the curve's own slope and curvature cannot explain.

    Inside the curve a hop shows as two neighbouring second differences of opposite sign, both above the floor,
    where a smooth curve bends one way across the pair or stays under the floor. At either end only one second
    difference sees the step, so it is held to the floor plus END_GROWTH times its inner neighbour.
    """
    x = numpy.asarray(x, dtype=float)
    vref = numpy.asarray(vref, dtype=float)
    second = numpy.diff(vref, 2)
    found = []

    def flag(step, values, rule):
        found.append(Hop(step, (float(x[step]), float(x[step + 1])), tuple(float(value) for value in values), rule))

    # ends
    if len(second) == 1:
        if abs(second[0]) > HOP_FLOOR_V:
            flag(int(numpy.argmax(numpy.abs(numpy.diff(vref)))), second, "the only second difference above the floor")
    else:
        if abs(second[0]) > HOP_FLOOR_V + END_GROWTH * abs(second[1]):
            flag(0, second[:2], f"first second difference over the floor plus {END_GROWTH:g} times the next")
        if abs(second[-1]) > HOP_FLOOR_V + END_GROWTH * abs(second[-2]):
            flag(len(second), second[-2:], f"last second difference over the floor plus {END_GROWTH:g} times the one before")

    # reversals
    for index in range(len(second) - 1):
        pair = second[index:index + 2]
        if pair[0] * pair[1] < 0 and numpy.min(numpy.abs(pair)) > HOP_FLOOR_V:
            flag(index + 1, pair, "second differences of opposite sign above the floor")
    return sorted(found, key=lambda hop: hop.step)


# CURVE
def check(x, vref, i1r1, i3r1):
    """Point checks, hops and figures of one swept curve. Branch drops I R1 and VREF in V."""
    x, vref, i1r1, i3r1 = _curve(x, vref, i1r1, i3r1)
    steps = numpy.abs(numpy.diff(vref))
    largest = int(numpy.argmax(steps))
    apart = mismatch(i1r1, i3r1)
    worst = int(numpy.argmax(apart))
    return Result(
        points=len(x),
        rejected=rejected_points(x, i1r1, i3r1),
        hops=hops(x, vref),
        largest_step_mv=float(steps[largest]) * 1e3,
        largest_step_at=largest,
        change_mv=float(vref.max() - vref.min()) * 1e3,
        worst_mismatch=float(apart[worst]),
        worst_mismatch_at=worst,
    )


def report(prefix, result, figures, detail):
    """A post command's output: detail on stderr under prefix, the figures on stdout only for a curve that passed.

    Returns the exit status, 1 for a failed curve."""
    for line in detail:
        print(f"{prefix}: {line}", file=sys.stderr)
    if not result.passed:
        for line in result.problems():
            print(f"{prefix}: fail: {line}", file=sys.stderr)
        print(f"{prefix}: fail: {len(result.rejected)} points rejected, {len(result.hops)} hops; no figure printed",
              file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0
