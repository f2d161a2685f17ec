"""Split each sample's drift after the one-temperature trim into the amplifier's offset and the rest.

    PYTHONPATH=. .venv/bin/python benches/studies/drift_terms.py build/signoff/bandgap.sim.temp/spec/temp

The argument is the temp bench's folder of a mismatch run. For each sample the study reads the chosen code, VREF
at 27 C, the drift and the trim target from the run's log, the amplifier's offset x - y from the start file of
the chosen code at 27 C, and the box slope (VREF at 125 C minus VREF at -40 C, over 165 C) from the curve. The
slope moves by tap_over_r1 d(I3 R1)/dT per code and VREF by tap_over_r1 I3 R1 per code, both read from the
sample's own curve, so VREF at the code of zero box slope is VREF at 27 C minus the slope times their ratio. Its
error against the target is fitted to x - y by least squares.
"""

import pathlib
import re
import sys

import numpy

from pegref.analysis.temp import HIGH_C, LOW_C, REFERENCE_C
from pegref.analysis.tempbench import START_CODE, join, read_half

RATIOS = pathlib.Path(__file__).resolve().parents[2] / "pegref" / "blocks" / "bandgap" / "drawn_ratios.inc"
FIGURE = re.compile(r"^(trim_code|vref_trimmed_v|drift_ppm) = (\S+)$", re.MULTILINE)
TARGET = re.compile(r"from the target (\S+) V")
NODE = re.compile(r"v\((xdut\.[xy])\)=(\S+)")


class StudyError(RuntimeError):
    """A sample folder that cannot be read."""


def tap_over_r1(path=RATIOS):
    found = re.search(r"^\.param bandgap_tap_over_r1 = (\S+)$", pathlib.Path(path).read_text(), re.MULTILINE)
    if not found:
        raise StudyError(f"no bandgap_tap_over_r1 in {path}")
    return float(found.group(1))


def sample(folder, tap):
    folder = pathlib.Path(folder)
    log = folder / "command.log"
    if not log.is_file():
        raise StudyError(f"no command.log in {folder}")
    text = log.read_text()
    figures = dict(FIGURE.findall(text))
    targets = set(TARGET.findall(text))
    if len(figures) != 3 or len(targets) != 1:
        raise StudyError(f"{log} holds no trim_code, vref_trimmed_v, drift_ppm and one target")
    try:
        code = int(figures["trim_code"])
        vref, drift, target = float(figures["vref_trimmed_v"]), float(figures["drift_ppm"]), float(targets.pop())
    except ValueError:
        raise StudyError(f"{log} holds a figure that is not a number") from None
    start = folder / ("bridge.inc" if code == START_CODE else f"code{code}.inc")
    nodes = dict(NODE.findall(start.read_text())) if start.is_file() else {}
    if set(nodes) != {"xdut.x", "xdut.y"}:
        raise StudyError(f"no v(xdut.x) and v(xdut.y) in {start}")
    temperature, vrefs, _, i3r1 = join(read_half(folder / "temp_hot.dat"), read_half(folder / "temp_cold.dat"), 5.0)
    slope = (vrefs[-1] - vrefs[0]) / (HIGH_C - LOW_C)
    slope_per_code = tap * (i3r1[-1] - i3r1[0]) / (HIGH_C - LOW_C)
    step = tap * numpy.interp(REFERENCE_C, temperature, i3r1)
    return {"code": code, "drift_ppm": drift, "offset_mv": (float(nodes["xdut.x"]) - float(nodes["xdut.y"])) * 1e3,
            "slope_uv": slope * 1e6, "zero_slope_error_mv": (vref - slope / slope_per_code * step - target) * 1e3}


def fit(samples):
    """Gain and intercept of the zero-slope error on the offset, the residual's sigma and the error's sigma."""
    if len(samples) < 3:
        raise StudyError(f"{len(samples)} samples, at least 3 are needed for a fit")
    offset = numpy.array([entry["offset_mv"] for entry in samples])
    error = numpy.array([entry["zero_slope_error_mv"] for entry in samples])
    gain, intercept = numpy.polyfit(offset, error, 1)
    residual = error - (gain * offset + intercept)
    return {"gain": gain, "intercept_mv": intercept, "residual_sigma_mv": residual.std(ddof=1),
            "offset_sigma_mv": offset.std(ddof=1), "error_sigma_mv": error.std(ddof=1)}


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    root = pathlib.Path(argv[0])
    folders = sorted(root.glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    try:
        tap = tap_over_r1()
        samples = [dict(sample(folder, tap), name=folder.name) for folder in folders]
        result = fit(samples)
    except StudyError as error:
        print(f"drift_terms: {error}", file=sys.stderr)
        return 1
    for entry in samples:
        print(f"{entry['name']:<22} code {entry['code']:>2}  drift {entry['drift_ppm']:7.3f} ppm/C  x - y "
              f"{entry['offset_mv']:+.3f} mV  slope {entry['slope_uv']:+7.2f} uV/C  zero-slope error "
              f"{entry['zero_slope_error_mv']:+.3f} mV")
    worst = max(samples, key=lambda entry: entry["drift_ppm"])
    print(f"{len(samples)} samples, worst drift {worst['drift_ppm']:.3f} ppm/C ({worst['name']}), "
          f"{sum(entry['drift_ppm'] > 12 for entry in samples)} above 12 ppm/C")
    print(f"zero-slope error = {result['gain']:.2f} (x - y) {result['intercept_mv']:+.2f} mV; x - y sigma "
          f"{result['offset_sigma_mv']:.3f} mV, residual sigma {result['residual_sigma_mv']:.2f} mV, error sigma "
          f"{result['error_sigma_mv']:.2f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
