import argparse
import pathlib
import re
import sys

import numpy

from pegref.analysis.vdda import NUMBER

CODES = 16
TIE_V = 1e-9  # far above binary rounding and far below a step, so a tie written in decimal stays a tie

LINE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")
NAMES = tuple(f"vref_code{code}" for code in range(CODES))


class TrimError(ValueError):
    """A ladder or a values file that cannot be judged."""


# INPUT
def read_values(path, names):
    """The values of a file of `name = value` lines, in the order of names.

    Every line that is not blank must be one such line with a plain decimal number, and every name must appear
    exactly once. Another name, a repeated name or a line of any other form is refused.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise TrimError(f"no file {path}")
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"cannot read {path}: {error}") from None
    if not any(line.strip() for line in lines):
        raise TrimError(f"{path} is empty")

    found = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = LINE.fullmatch(line)
        if not match:
            raise TrimError(f"{path} line {number} is not a line of the form name, equals sign, number")
        name, field = match.groups()
        if not NUMBER.fullmatch(field):
            raise TrimError(f"{path} line {number}: {field!r} is not a number")
        if name not in names:
            raise TrimError(f"{path} line {number}: unexpected name {name!r} (expected {', '.join(names)})")
        if name in found:
            raise TrimError(f"{path} line {number}: {name} appears a second time")
        found[name] = float(field)

    missing = [name for name in names if name not in found]
    if missing:
        raise TrimError(f"{path} lacks {', '.join(missing)}")
    return [found[name] for name in names]


def ladder(vref, monotonic=False):
    """VREF of codes 0 to 15 as an array. With monotonic, a ladder with a flat or reversed step is refused."""
    try:
        values = numpy.asarray(vref, dtype=float)
    except (TypeError, ValueError):
        raise TrimError("the ladder is not a vector of numbers") from None
    if values.ndim != 1:
        raise TrimError("the ladder is not one-dimensional")
    if len(values) != CODES:
        raise TrimError(f"{len(values)} values, the ladder has exactly {CODES} codes")
    if not numpy.all(numpy.isfinite(values)):
        raise TrimError(f"code {int(numpy.argmin(numpy.isfinite(values)))} holds a value that is not finite")
    if monotonic:
        steps = numpy.diff(values) * direction(values)
        if numpy.any(steps <= 0):
            code = int(numpy.argmax(steps <= 0))
            raise TrimError(f"the ladder is not monotonic between codes {code} and {code + 1} "
                            f"({values[code]:.6f} and {values[code + 1]:.6f} V)")
    return values


def direction(values):
    """+1 where code 15 lies at or above code 0, otherwise -1."""
    return 1.0 if values[-1] >= values[0] else -1.0


# CHOICE
def choose(vref, target, monotonic=False):
    """The code whose VREF lies nearest the target.

    Codes whose distances from the target differ by at most TIE_V are equally near, and the lower code is picked.
    """
    values = ladder(vref, monotonic)
    if not numpy.isfinite(target):
        raise TrimError("the target is not finite")
    distance = numpy.abs(values - target)
    return int(numpy.flatnonzero(distance <= distance.min() + TIE_V)[0])


def bisect(read, target):
    """The code nearest the target and the VREF of every code read, from at most five readings.

    read(code) returns VREF at that code. VREF rises with the code by construction (the taps lie in series on one
    branch), so a binary search finds the lowest code at or above the target, and that code and the one below it
    are the candidates; of two equally near (within TIE_V) the lower is kept. Both candidates are always among the
    codes read. Two codes read whose VREF do not rise with the code, or a value that is not finite, are refused.
    """
    if not numpy.isfinite(target):
        raise TrimError("the target is not finite")
    seen = {}

    def value(code):
        if code not in seen:
            found = float(read(code))
            if not numpy.isfinite(found):
                raise TrimError(f"code {code} reads {found}, not a finite VREF")
            for other, earlier in seen.items():
                if (found - earlier) * (code - other) <= 0:
                    low, high = sorted(((other, earlier), (code, found)))
                    raise TrimError(f"VREF does not rise with the code: code {low[0]} reads {low[1]:.6f} V and "
                                    f"code {high[0]} reads {high[1]:.6f} V")
            seen[code] = found
        return seen[code]

    low, high = 0, CODES
    while low < high:
        middle = (low + high) // 2
        if value(middle) >= target:
            high = middle
        else:
            low = middle + 1
    candidates = [code for code in (low - 1, low) if 0 <= code < CODES]
    distance = {code: abs(value(code) - target) for code in candidates}
    nearest = min(distance.values())
    code = min(code for code in candidates if distance[code] <= nearest + TIE_V)
    return code, dict(sorted(seen.items()))


# FIGURES
def figures(vref):
    """range_mv (code 15 minus code 0) and the largest and smallest step between neighbouring codes, in mV.

    Steps are signed in the ladder's own direction, so a step against it is negative.
    """
    values = ladder(vref)
    steps = numpy.diff(values) * direction(values)
    return {
        "range_mv": float(values[-1] - values[0]) * 1e3,
        "max_step_mv": float(steps.max()) * 1e3,
        "min_step_mv": float(steps.min()) * 1e3,
    }


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim figures and trim choice from VREF at each of the 16 codes.")
    parser.add_argument("file", help="name = value lines vref_code0 to vref_code15, in V")
    parser.add_argument("--target", type=float, help="print the code nearest this VREF as trim_code")
    parser.add_argument("--monotonic", action="store_true", help="refuse a ladder that is not monotonic")
    args = parser.parse_args(argv)

    try:
        values = ladder(read_values(args.file, NAMES), args.monotonic)
        found = figures(values)
        code = None if args.target is None else choose(values, args.target)
    except TrimError as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 2

    print(f"trim: VREF from {values.min():.6f} to {values.max():.6f} V over {CODES} codes", file=sys.stderr)
    if code is not None:
        print(f"trim: code {code} at {values[code]:.6f} V, {(values[code] - args.target) * 1e3:+.4f} mV "
              f"from the target {args.target:.6f} V", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    if code is not None:
        print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
