"""The temp bench: the trim search at 27 C, then VREF over -40 to 125 C at the chosen code.

signoff runs it as a command bench, once for each corner and sample, from the project's root:

    python -m pegref.analysis.tempbench SEED POINT CURVE MEASURE [--step 5] [--post COMMAND]

ngspice 45 finds the bandgap's operating point far from the temperature of its start only with gmin or source
stepping, if at all, while a dc temp sweep carries each point on to the next without either (doc/bandgap.rst). So
every stage starts from a .nodeset of the stage before it:

1. seed: SEED, the supply ramp at the corner's temperature, as for every seeded bench;
2. bridge: POINT at code 8, swept from the corner's temperature to 27 C in steps of at most 5 C;
3. search: POINT at 27 C, at each code that the bisection asks for (at most five, trim.bisect);
4. curve: CURVE at the chosen code, swept from 25 C up to 125 C and from 25 C down to -40 C;
5. join: the two halves checked against each other and joined on one even grid, written as an ASCII raw file;
6. measure: MEASURE loads that file, takes the extrema by vecmax and vecmin and the box by meas over -40 to
   125 C, prints drift_ppm, and writes the curve again as a binary raw file;
7. post: COMMAND, the numpy reduction of that file (python -m pegref.analysis.temp).

The driver prints the chosen code, VREF there at 27 C, drift_ppm and the post command's figures. Any stage that
fails (every stepping option tried, as in pegref.analysis.seeded), an ngspice error line, a figure that is not
printed or a join that does not fit makes it exit non-zero, so the run is void.
"""

import argparse
import math
import os
import re
import sys
import time

import numpy

from pegref.analysis import seeded
from pegref.analysis.seeded import SeedError
from pegref.analysis.sweep import BRANCH_TOLERANCE, mismatch
from pegref.analysis.temp import HIGH_C, LOW_C, POINT_TOLERANCE_C, REFERENCE_C
from pegref.analysis.trim import TrimError, bisect

ANCHOR_C = 25.0  # where both halves of the curve start: on every grid of STEPS, next to 27 C
STEPS = (1.0, 2.5, 5.0)  # each divides 125 - 25 and 25 - -40, so the grid holds both ends and the anchor
BRIDGE_STEP_C = 5.0
BRIDGE_COUNT_MAX = 200
START_CODE = 8  # the code of the seed deck
ANCHOR_AGREEMENT_V = 10e-6  # both halves solve 25 C from the same start; reltol 1e-5 of VREF is 10 uV

SCALE = "temp-sweep"
HALF_VECTORS = ("vref", "i1r1", "i3r1")
STEPPING = re.compile(r"Starting (dynamic gmin|true gmin|source) stepping", re.IGNORECASE)
ERROR_LINE = re.compile(r"^\s*Error\b.*$", re.MULTILINE)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


class BenchError(RuntimeError):
    """A stage whose output cannot be used."""


# OUTPUT OF A STAGE
def printed(output, names, stage):
    """The values printed as `name = value` for each of names; each must appear exactly once."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{stage}: {match.group(1)} is printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{stage}: {match.group(1)} reads {match.group(2)!r}, not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{stage}: no {', '.join(missing)} printed (a failed measure or a missing vector)")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise BenchError(f"{stage}: {', '.join(bad)} not finite")
    return found


def errors(output, stage):
    """Refuse an output with an ngspice error line, which a failed let, measure or write leaves."""
    lines = ERROR_LINE.findall(output)
    if lines:
        raise BenchError(f"{stage}: ngspice reported {lines[0].strip()!r}"
                         + (f" and {len(lines) - 1} more error lines" if len(lines) > 1 else ""))


def stepping(output):
    return len(STEPPING.findall(output))


# SWEPT HALVES
def read_half(path):
    """Columns of a wrdata table written with wr_vecnames and wr_singlescale: temp-sweep, vref, i1r1, i3r1."""
    if not path.is_file():
        raise BenchError(f"no table {path}")
    rows = [line.split() for line in path.read_text(encoding="ascii", errors="replace").splitlines() if line.strip()]
    if len(rows) < 2:
        raise BenchError(f"{path} holds no point")
    if rows[0] != [SCALE, *HALF_VECTORS]:
        raise BenchError(f"{path} holds {' '.join(rows[0])}, not {SCALE} {' '.join(HALF_VECTORS)}")
    short = [number for number, row in enumerate(rows[1:], start=2) if len(row) != len(rows[0])]
    if short:
        raise BenchError(f"{path} line {short[0]} has unequal length, not {len(rows[0])} columns")
    try:
        table = numpy.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise BenchError(f"{path} holds a field that is not a number") from None
    if not numpy.all(numpy.isfinite(table)):
        raise BenchError(f"{path} holds a value that is not finite")
    return table


def expected_grid(start, stop, step):
    count = round(abs(stop - start) / step) + 1
    return numpy.linspace(start, stop, count)


def join(hot, cold, step):
    """One curve from LOW_C to HIGH_C on an even grid, from the half swept up from ANCHOR_C and the half swept down.

    Each half must hold exactly the points of its grid, and both must agree at the anchor, where they start.
    Returns the temperatures and the columns vref, i1r1 and i3r1, ascending in temperature."""
    for table, stop, name in ((hot, HIGH_C, "upper"), (cold, LOW_C, "lower")):
        grid = expected_grid(ANCHOR_C, stop, step)
        if len(table) != len(grid):
            raise BenchError(f"the {name} half holds {len(table)} points, its grid from {ANCHOR_C:g} to {stop:g} C "
                             f"in steps of {step:g} C has {len(grid)}")
        off = numpy.abs(table[:, 0] - grid)
        if numpy.any(off > POINT_TOLERANCE_C):
            where = int(numpy.argmax(off))
            raise BenchError(f"the {name} half's point {where} lies at {table[where, 0]:.9g} C, not {grid[where]:g} C")
    apart = abs(hot[0, 1] - cold[0, 1])
    if apart > ANCHOR_AGREEMENT_V:
        raise BenchError(f"the two halves start {apart * 1e6:.3f} uV apart at {ANCHOR_C:g} C (at most "
                         f"{ANCHOR_AGREEMENT_V * 1e6:g} uV), so they are not one solution")
    table = numpy.vstack([cold[:0:-1], hot])
    return table[:, 0], table[:, 1], table[:, 2], table[:, 3]


def write_ascii_raw(path, x, vectors, title):
    """A real ASCII raw file with the scale temp-sweep, as ngspice's load command reads it.

    The plot is named as a dc sweep's, so that meas dc accepts it."""
    names = [SCALE, *vectors]
    columns = [numpy.asarray(x, dtype=float), *(numpy.asarray(vector, dtype=float) for vector in vectors.values())]
    if len({len(column) for column in columns}) != 1:
        raise BenchError("the vectors of the raw file differ in length")
    lines = [f"Title: {title}", f"Date: {time.strftime('%a %b %d %H:%M:%S %Y', time.gmtime(0))}",
             "Plotname: DC transfer characteristic", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(columns[0])}", "Variables:"]
    # ngspice writes a vector of type voltage back as v(name), so only the scale carries a type
    lines += [f"\t{index}\t{name}\t{'temperature' if index == 0 else 'notype'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(columns[0])):
        lines.append(f" {point}\t{columns[0][point]:.17e}")
        lines += [f"\t{column[point]:.17e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n", encoding="ascii")
    return path


# STAGES
def bridge_sweep(corner_c):
    """sweep_from and sweep_step of the bridge: from the corner's temperature to 27 C in equal steps of at most
    BRIDGE_STEP_C, or a single point at 27 C."""
    if abs(corner_c - REFERENCE_C) <= POINT_TOLERANCE_C:
        return REFERENCE_C, 1.0
    span = REFERENCE_C - corner_c
    # ngspice passes a control variable into the dc line with six significant digits, so the step must be one
    # whose six digits still add up to the span (67 C in 16 steps of 4.1875, not 14 of 4.785714...)
    for count in range(math.ceil(abs(span) / BRIDGE_STEP_C), BRIDGE_COUNT_MAX + 1):
        step = float(f"{span / count:.6g}")
        if abs(step * count - span) <= POINT_TOLERANCE_C:
            return corner_c, step
    raise BenchError(f"no step of at most {BRIDGE_STEP_C:g} C in six digits bridges {corner_c:g} C to 27 C")


def point_lines(code, sweep_from, sweep_step):
    return [f".param trim_code = {code}", f".csparam sweep_from = {sweep_from:.12g}",
            f".csparam sweep_step = {sweep_step:.12g}"]


class Bench:
    def __init__(self, args):
        self.args = args
        self.folder, self.includes = seeded.environment()
        self.stepped = {}

    def stage(self, deck, stem, starts, lines):
        """Run a deck from its starts (name to .nodeset file) under each stepping option in turn."""
        began = time.monotonic()
        output = seeded.attempt(deck, self.folder, self.includes, starts, stem, lines=lines)
        errors(output, stem)
        self.stepped[stem] = stepping(output)
        print(f"tempbench: {stem}: {time.monotonic() - began:.1f} s, {self.stepped[stem]} analyses with gmin or "
              "source stepping", file=sys.stderr)
        return output

    def point(self, code, starts, sweep_from, sweep_step, stem):
        for name in ("point.dat", "branches.dat"):
            (self.folder / name).unlink(missing_ok=True)
        output = self.stage(self.args.point, stem, starts, point_lines(code, sweep_from, sweep_step))
        found = printed(output, ("trim_target_v",), stem)
        last = read_half(self.folder / "branches.dat")[-1]
        if abs(last[0] - REFERENCE_C) > POINT_TOLERANCE_C:
            raise BenchError(f"{stem}: the sweep ends at {last[0]:.9g} C, not {REFERENCE_C:g} C")
        found.update(point_vref_v=last[1], point_i1r1_v=last[2], point_i3r1_v=last[3])
        apart = float(mismatch(last[2], last[3]))
        if apart > BRANCH_TOLERANCE:
            raise BenchError(f"{stem}: branch 1 and branch 3 part by {apart * 100:.2f} % at 27 C, no operating point")
        nodes = seeded.seed_nodes(self.folder / "point.dat", last=True, scale=SCALE)
        start_file = self.folder / f"{stem}.inc"
        start_file.write_text("\n".join(seeded.nodeset_lines(nodes)) + "\n")
        return found, start_file

    def run(self):
        args = self.args
        seeded.seed(args.seed, self.folder, self.includes)
        try:
            corner_c = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError):
            raise BenchError("SIGNOFF_TEMP is unset or not a number") from None

        # BRIDGE TO 27 C AT THE SEED'S CODE
        sweep_from, sweep_step = bridge_sweep(corner_c)
        # the seed's mean first, then its last point, as in pegref.analysis.seeded
        seeds = {"mean": self.folder / "seed.inc", "last": self.folder / "seed_last.inc"}
        found, bridge_start = self.point(START_CODE, seeds, sweep_from, sweep_step, "bridge")
        target = found["trim_target_v"]
        starts = {START_CODE: (found, bridge_start)}

        # TRIM SEARCH
        def read(code):
            if code not in starts:
                starts[code] = self.point(code, {"bridge": bridge_start}, REFERENCE_C, 1.0, f"code{code}")
            return starts[code][0]["point_vref_v"]

        try:
            code, seen = bisect(read, target)
        except TrimError as error:
            raise BenchError(f"trim search: {error}") from None
        for number, value in seen.items():
            print(f"tempbench: code {number}: VREF {value:.9f} V at 27 C, {(value - target) * 1e3:+.4f} mV from the "
                  f"target {target:.9f} V", file=sys.stderr)
        print(f"tempbench: code {code} chosen from {len(seen)} operating points", file=sys.stderr)

        # CURVE AT THE CHOSEN CODE
        step = args.step
        lines = [f".param trim_code = {code}", f".csparam temp_step = {step:.12g}",
                 f".csparam anchor_c = {ANCHOR_C:g}", f".csparam low_c = {LOW_C:g}", f".csparam high_c = {HIGH_C:g}"]
        for name in ("temp_hot.dat", "temp_cold.dat"):
            (self.folder / name).unlink(missing_ok=True)
        self.stage(args.curve, "curve", {f"code {code}": starts[code][1]}, lines)
        temperature, vref, i1r1, i3r1 = join(read_half(self.folder / "temp_hot.dat"),
                                             read_half(self.folder / "temp_cold.dat"), step)
        write_ascii_raw(self.folder / "curve.raw", temperature, {"vref": vref, "i1r1": i1r1, "i3r1": i3r1},
                        f"bandgap VREF over temperature at code {code}")

        # MEASURES IN NGSPICE
        for name in ("temp.raw", "extrema.txt"):
            (self.folder / name).unlink(missing_ok=True)
        title, body = seeded.read_deck(args.measure)
        deck = self.folder / "measure.sp"
        deck.write_text(seeded.compose(title, [], body))
        output = seeded.run(deck, self.folder, self.folder / "measure.log")
        errors(output, "measure")
        drift = printed(output, ("drift_ppm",), "measure")["drift_ppm"]

        total = sum(self.stepped.values())
        print(f"tempbench: {total} analyses with gmin or source stepping in all", file=sys.stderr)
        return [("trim_code", code), ("vref_trimmed_v", starts[code][0]["point_vref_v"]), ("drift_ppm", drift)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pegref.analysis.tempbench", description=__doc__.splitlines()[0])
    parser.add_argument("seed", help="deck that settles the block at the corner's temperature and writes seed.dat")
    parser.add_argument("point", help="deck that sweeps dc temp to 27 C at trim_code and writes point.dat")
    parser.add_argument("curve", help="deck that sweeps dc temp from 25 C to both ends and writes the two halves")
    parser.add_argument("measure", help="deck that loads curve.raw, measures it and writes temp.raw")
    parser.add_argument("--step", type=float, default=5.0, help=f"temperature step of the curve, one of {STEPS}")
    parser.add_argument("--post", help="shell command run after the measures in the project's root; its figures "
                        "follow the bench's")
    args = parser.parse_args(argv)
    if args.step not in STEPS:
        parser.error(f"--step {args.step:g}: the grid needs one of {', '.join(f'{step:g}' for step in STEPS)} C")

    try:
        figures = Bench(args).run()
    except (SeedError, BenchError) as error:
        print(f"tempbench: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.10g}" if name != "trim_code" else f"{name} = {value}")
    sys.stdout.flush()
    return seeded.post(args.post, "tempbench")


if __name__ == "__main__":
    sys.exit(main())
