import argparse
import pathlib
import re
import sys

import numpy

from pegref.analysis.sweep import BRANCH_TOLERANCE, SweepError, check, report

VDDA_LOW_V = 1.65
VDDA_HIGH_V = 3.3
VECTORS = ("vdda", "vref", "i1r1", "i3r1", "iptat")

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def read(path):
    """The five vectors of the bench's wrdata table, in the bench's order.

    ngspice 45 writes each vector after its own copy of the scale, so a row holds ten numbers and the scale
    columns must agree. A file with a header line (wr_vecnames) or one scale column (wr_singlescale) is refused.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise SweepError(f"no file {path}")
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"cannot read {path}: {error}") from None
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise SweepError(f"{path} is empty")

    expected = 2 * len(VECTORS)
    columns = [[] for _ in VECTORS]
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            raise SweepError(f"{path} line {number} is blank inside the table (a second plot or a nested sweep)")
        if len(fields) != expected:
            raise SweepError(f"{path} line {number} has {len(fields)} columns, wrdata of "
                             f"{', '.join(VECTORS)} writes {expected} (each vector after its scale)")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise SweepError(f"{path} line {number}: {field!r} is not a number")
        scales = fields[0::2]
        if len(set(scales)) != 1:
            raise SweepError(f"{path} line {number}: the scale columns differ ({', '.join(scales)}), "
                             f"so the vectors are not from one sweep")
        for column, field in zip(columns, fields[1::2]):
            column.append(float(field))
    return columns


def judge(path):
    """Figure lines for standard output and detail lines for the log; SweepError when the file is unusable."""
    x, vref, i1r1, i3r1, iptat = read(path)
    result = check(x, vref, i1r1, i3r1)

    low, high = min(x), max(x)
    step = abs(x[1] - x[0])
    reach = step * (1 + 1e-6)  # a sweep that ends exactly one step short is allowed despite rounding
    if abs(low - VDDA_LOW_V) > reach or abs(high - VDDA_HIGH_V) > reach:
        raise SweepError(f"the sweep runs from {low:.6g} to {high:.6g} V in steps of {step:.6g} V, "
                         f"not from {VDDA_LOW_V} to {VDDA_HIGH_V} V within one step")

    # IPTAT change
    iptat = numpy.asarray(iptat)
    usable = numpy.isfinite(iptat) & (iptat > 0)
    if not numpy.all(usable):
        where = int(numpy.argmin(usable))
        raise SweepError(f"IPTAT is {iptat[where]:.6g} A at point {where} (VDDA {x[where]:.6g} V), not a positive "
                         f"current (bias tree off, or i(viptat) of the wrong sign)")
    smallest, largest = int(numpy.argmin(iptat)), int(numpy.argmax(iptat))
    iptat_change_pct = float(iptat[largest] - iptat[smallest]) / float(iptat[smallest]) * 100

    detail = [
        f"{result.points} points from {low:.6g} to {high:.6g} V",
        f"branch currents at most {result.worst_mismatch * 100:.4f} % apart (point {result.worst_mismatch_at}, "
        f"tolerance {BRANCH_TOLERANCE * 100:g} %)",
        f"largest step {result.largest_step_mv:.4f} mV between points {result.largest_step_at} "
        f"and {result.largest_step_at + 1}",
        f"VREF from {min(vref):.6f} to {max(vref):.6f} V",
        f"IPTAT from {iptat[smallest] * 1e6:.6f} uA at {x[smallest]:.6g} V to {iptat[largest] * 1e6:.6f} uA "
        f"at {x[largest]:.6g} V",
    ]
    figures = [("vref_change_mv", result.change_mv), ("largest_step_mv", result.largest_step_mv),
               ("iptat_change_pct", iptat_change_pct)]
    return result, figures, detail


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Point checks, smoothness and line change of VREF and IPTAT in the vdda bench's wrdata table.")
    parser.add_argument("file", help=f"wrdata table of {', '.join(VECTORS)}")
    args = parser.parse_args(argv)

    try:
        result, figures, detail = judge(args.file)
    except SweepError as error:
        print(f"vdda: error: {error}", file=sys.stderr)
        return 2
    return report("vdda", result, figures, detail)


if __name__ == "__main__":
    sys.exit(main())
