import argparse
import logging
import pathlib
import sys

import numpy
from spicelib import RawRead

from pegref.analysis.sweep import BRANCH_TOLERANCE, SweepError, check, report
from pegref.analysis.trim import TrimError, read_values

LOW_C = -40.0
HIGH_C = 125.0
REFERENCE_C = 27.0
POINT_TOLERANCE_C = 1e-6  # a temperature this close to an end or to 27 C is that point

SCALES = ("temp-sweep", "temp")  # dc temp, and a curve assembled from operating points and written back
VECTORS = ("vref", "i1r1", "i3r1")
EXTREMA = ("vref_max_v", "vref_min_v")
BINARY = b"\nBinary:\n"
DOUBLE = 8


# RAW FILE
def read(path):
    """Scale name, temperature and the vectors vref, i1r1 and i3r1 of the bench's binary raw file.

    The file must hold exactly one real plot whose scale is temp-sweep or temp, and exactly as many bytes as its
    header announces. spicelib reads the plot, and the byte count is checked here because spicelib ignores
    whatever follows the last plot.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise SweepError(f"no file {path}")
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error}") from None
    if not data.strip():
        raise SweepError(f"{path} is empty")

    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
    except Exception as error:  # spicelib raises assorted types on a damaged file
        raise SweepError(f"spicelib cannot read {path}: {type(error).__name__}: {error}") from None
    if len(raw.plots) != 1:
        raise SweepError(f"{path} holds {len(raw.plots)} plots, the bench writes one")

    header = raw.get_raw_property()
    names = raw.get_trace_names()
    if "complex" in header.get("Flags", "").lower():
        raise SweepError(f"{path} holds complex vectors (flags {header['Flags']!r})")
    if names[0].lower() not in SCALES:
        raise SweepError(f"the scale of {path} is {names[0]!r}, not a temperature ({' or '.join(SCALES)})")
    lower = {name.lower(): name for name in names[1:]}
    missing = [name for name in VECTORS if name not in lower]
    if missing:
        raise SweepError(f"{path} has no vector {', '.join(missing)} (it holds {', '.join(names)})")

    start = data.find(BINARY)
    if start < 0:
        raise SweepError(f"{path} is not a binary raw file (no line Binary: after its header)")
    points = int(header["No. Points"])
    if int(header["No. Variables"]) != len(names):
        raise SweepError(f"{path} announces {header['No. Variables']} vectors and lists {len(names)}")
    expected = start + len(BINARY) + points * len(names) * DOUBLE
    if len(data) != expected:
        raise SweepError(f"{path} holds {len(data)} bytes where its header announces {expected} "
                         f"({points} points of {len(names)} real vectors)")

    curve = []
    for name in [names[0]] + [lower[name] for name in VECTORS]:
        wave = numpy.asarray(raw.get_trace(name).get_wave())
        if len(wave) != points:
            raise SweepError(f"{path}: {name} holds {len(wave)} points, the header announces {points}")
        curve.append(wave)
    return names[0], curve


def read_extrema(path):
    """vref_max_v and vref_min_v as the bench's control script wrote them."""
    try:
        return read_values(path, EXTREMA)
    except TrimError as error:
        raise SweepError(str(error)) from None


# FIGURES
def interval(x):
    """The points from LOW_C to HIGH_C. Both ends must be points of the curve, so an interval past it is refused."""
    for end in (LOW_C, HIGH_C):
        if not numpy.any(numpy.abs(x - end) <= POINT_TOLERANCE_C):
            raise SweepError(f"the curve runs from {x.min():.6g} to {x.max():.6g} C in steps of "
                             f"{abs(x[1] - x[0]):.6g} C and has no point at {end:g} C, "
                             f"so the interval {LOW_C:g} to {HIGH_C:g} C does not lie inside it")
    return (x >= LOW_C - POINT_TOLERANCE_C) & (x <= HIGH_C + POINT_TOLERANCE_C)


def reference(x, vref):
    """VREF at 27 C, and how it was found: a point of the curve, or linear between the two around it."""
    order = numpy.argsort(x)
    x, vref = x[order], vref[order]
    value = float(numpy.interp(REFERENCE_C, x, vref))
    if numpy.any(numpy.abs(x - REFERENCE_C) <= POINT_TOLERANCE_C):
        return value, "a point of the curve"
    above = int(numpy.searchsorted(x, REFERENCE_C))
    return value, f"linear between {x[above - 1]:.6g} and {x[above]:.6g} C"


def judge(raw_path, extrema_path):
    """Figure lines for standard output and detail lines for the log; SweepError when an input is unusable."""
    scale, (x, vref, i1r1, i3r1) = read(raw_path)
    control_max, control_min = read_extrema(extrema_path)
    result = check(x, vref, i1r1, i3r1)

    inside = interval(x)
    temperature = x[inside]
    span = vref[inside]
    highest, lowest = int(numpy.argmax(span)), int(numpy.argmin(span))
    vref_max, vref_min = float(span[highest]), float(span[lowest])
    vref_reference, found = reference(x, vref)
    if vref_reference <= 0:
        raise SweepError(f"VREF at {REFERENCE_C:g} C is {vref_reference:.6g} V, so no drift can be given")

    drift = (vref_max - vref_min) / (vref_reference * (HIGH_C - LOW_C)) * 1e6
    gap = max(abs(vref_max - control_max), abs(vref_min - control_min)) * 1e6

    detail = [
        f"{result.points} points of {scale} from {x[0]:.6g} to {x[-1]:.6g} C",
        f"branch currents at most {result.worst_mismatch * 100:.4f} % apart (point {result.worst_mismatch_at}, "
        f"tolerance {BRANCH_TOLERANCE * 100:g} %)",
        f"largest step {result.largest_step_mv:.4f} mV between points {result.largest_step_at} "
        f"and {result.largest_step_at + 1}",
        f"VREF from {vref_min:.9f} V at {temperature[lowest]:.6g} C to {vref_max:.9f} V at "
        f"{temperature[highest]:.6g} C over {LOW_C:g} to {HIGH_C:g} C",
        f"control script's extrema {control_min:.9f} and {control_max:.9f} V",
        f"VREF at {REFERENCE_C:g} C {vref_reference:.9f} V, {found}",
    ]
    figures = [("numpy_drift_ppm", drift), ("numpy_gap_uv", gap), ("largest_step_mv", result.largest_step_mv)]
    return result, figures, detail


# COMMAND
class _Log(logging.Handler):
    def emit(self, record):
        print(f"temp: spicelib: {record.getMessage()}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Point checks, smoothness, box drift and extrema agreement of the temp bench's raw file.")
    parser.add_argument("raw", help="binary raw file with a temperature scale and vref, i1r1, i3r1")
    parser.add_argument("extrema", help="the control script's vref_max_v and vref_min_v as name = value lines")
    args = parser.parse_args(argv)

    # spicelib's own warnings would otherwise reach the log without the prefix
    handler = _Log(logging.WARNING)
    library = logging.getLogger("spicelib")
    library.addHandler(handler)
    library.propagate = False
    try:
        result, figures, detail = judge(args.raw, args.extrema)
    except SweepError as error:
        print(f"temp: error: {error}", file=sys.stderr)
        return 2
    finally:
        library.removeHandler(handler)
        library.propagate = True

    return report("temp", result, figures, detail)


if __name__ == "__main__":
    sys.exit(main())
