import os
import pathlib
import re
import shutil
import subprocess

import numpy
import pytest

from pegref.analysis import tempbench
from pegref.analysis.tempbench import (ANCHOR_AGREEMENT_V, BenchError, bridge_sweep, errors, join, printed,
                                       read_half, write_ascii_raw)

ROOT = pathlib.Path(__file__).resolve().parent.parent
MEASURE = ROOT / "benches" / "bandgap" / "temp_measure.sp"
HEADER = "temp-sweep vref i1r1 i3r1"


def bell(x, peak=35.0, curvature=0.6e-6):
    return 1.0420 - curvature * (numpy.asarray(x, dtype=float) - peak) ** 2


def drop(x):
    return 0.0841 * (numpy.asarray(x, dtype=float) + 273.15) / 300.15


def half_text(x, vref=None):
    x = numpy.asarray(x, dtype=float)
    vref = bell(x) if vref is None else vref
    rows = [HEADER] + [f" {a:.10e}  {b:.10e}  {c:.10e}  {c:.10e}" for a, b, c in zip(x, vref, drop(x))]
    return "\n".join(rows) + "\n"


def halves(tmp_path, step=5.0, hot=None, cold=None):
    up = numpy.arange(25.0, 125.0 + step / 2, step) if hot is None else hot
    down = numpy.arange(25.0, -40.0 - step / 2, -step) if cold is None else cold
    (tmp_path / "hot.dat").write_text(half_text(up))
    (tmp_path / "cold.dat").write_text(half_text(down))
    return read_half(tmp_path / "hot.dat"), read_half(tmp_path / "cold.dat")


# BRIDGE
@pytest.mark.parametrize("corner, start, step", ((27.0, 27.0, 1.0), (-40.0, -40.0, 4.1875), (125.0, 125.0, -4.9)))
def test_bridge_sweep(corner, start, step):
    assert bridge_sweep(corner) == (start, step)


@pytest.mark.parametrize("corner", numpy.linspace(-55.0, 150.0, 83))
def test_bridge_step_holds_six_digits(corner):
    start, step = bridge_sweep(corner)
    if corner == 27.0:
        return
    assert abs(step) <= tempbench.BRIDGE_STEP_C
    assert float(f"{step:.6g}") == step
    count = round((27.0 - start) / step)
    assert abs(start + count * step - 27.0) <= 1e-9


# PRINTED FIGURES
def test_printed_reads_each_name():
    assert printed("x = 1.5e+00\nnoise\ny = -2\n", ("x", "y"), "stage") == {"x": 1.5, "y": -2.0}


def test_printed_name_missing_fails():
    with pytest.raises(BenchError, match="no y printed"):
        printed("x = 1\n", ("x", "y"), "stage")


def test_printed_name_twice_fails():
    with pytest.raises(BenchError, match="twice"):
        printed("x = 1\nx = 2\n", ("x",), "stage")


@pytest.mark.parametrize("text, message", (("x = one\n", "not a number"), ("x = nan\n", "not finite")))
def test_printed_garbled_fails(text, message):
    with pytest.raises(BenchError, match=message):
        printed(text, ("x",), "stage")


def test_error_line_fails():
    with pytest.raises(BenchError, match="Error: measure"):
        errors("fine\nError: measure  x  find(AT) : out of interval\n", "measure")
    errors("Warning from checkvalid: nothing\nno error here\n", "measure")


# HALVES
def test_join_ascends_over_the_whole_range(tmp_path):
    x, vref, i1r1, i3r1 = join(*halves(tmp_path), 5.0)
    assert numpy.allclose(x, numpy.arange(-40.0, 125.1, 5.0))
    assert numpy.allclose(vref, bell(x))
    assert numpy.allclose(i1r1, drop(x)) and numpy.allclose(i3r1, drop(x))


@pytest.mark.parametrize("step", tempbench.STEPS)
def test_join_on_every_step(tmp_path, step):
    x = join(*halves(tmp_path, step), step)[0]
    assert len(x) == round(165 / step) + 1
    assert numpy.allclose(numpy.diff(x), step)


def test_join_short_half_fails(tmp_path):
    with pytest.raises(BenchError, match="upper half holds 20 points"):
        join(*halves(tmp_path, hot=numpy.arange(25.0, 121.0, 5.0)), 5.0)


def test_join_off_grid_fails(tmp_path):
    cold = numpy.arange(25.0, -41.0, -5.0)
    cold[4] += 1e-3
    with pytest.raises(BenchError, match="lower half's point 4"):
        join(*halves(tmp_path, cold=cold), 5.0)


def test_join_halves_that_start_apart(tmp_path):
    hot, cold = halves(tmp_path)
    hot[0, 1] += 0.9 * ANCHOR_AGREEMENT_V
    join(hot, cold, 5.0)
    hot[0, 1] += 0.2 * ANCHOR_AGREEMENT_V
    with pytest.raises(BenchError, match="apart at 25 C"):
        join(hot, cold, 5.0)
    cold[0, 1] += 2.2 * ANCHOR_AGREEMENT_V
    with pytest.raises(BenchError, match="apart at 25 C"):
        join(hot, cold, 5.0)


def test_missing_half_fails(tmp_path):
    with pytest.raises(BenchError, match="no table"):
        read_half(tmp_path / "hot.dat")


@pytest.mark.parametrize("text, message", (
    ("", "no point"),
    ("temp-sweep vref i1r1\n 1 2 3\n", "not temp-sweep"),
    (HEADER + "\n 1 2 3 x\n", "not a number"),
    (HEADER + "\n 1 2 3 4\n 1 2 3\n", "unequal"),
    (HEADER + "\n 1 2 nan 4\n", "not finite"),
))
def test_garbled_half_fails(tmp_path, text, message):
    (tmp_path / "hot.dat").write_text(text)
    with pytest.raises(BenchError, match=message):
        read_half(tmp_path / "hot.dat")


# THE MEASURE DECK ON A WRITTEN CURVE
def measure(folder, x, vref, replace=()):
    """Run temp_measure.sp, as the driver does, on a curve written by write_ascii_raw."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed for the measure deck")
    write_ascii_raw(folder / "curve.raw", x, {"vref": vref, "i1r1": drop(x), "i3r1": drop(x)}, "test curve")
    text = MEASURE.read_text()
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    (folder / "measure.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "measure.sp"], cwd=folder, capture_output=True, text=True, timeout=60,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    return done.stdout + done.stderr


def by_hand(x, vref):
    inside = (x >= -40) & (x <= 125)
    return (vref[inside].max() - vref[inside].min()) / (numpy.interp(27.0, x, vref) * 165) * 1e6


@pytest.mark.parametrize("peak", (-10.0, 35.0, 90.0))
def test_measure_deck_drift_by_hand(tmp_path, peak):
    x = numpy.arange(-40.0, 125.1, 5.0)
    vref = bell(x, peak)
    output = measure(tmp_path, x, vref)
    errors(output, "measure")
    drift = printed(output, ("drift_ppm",), "measure")["drift_ppm"]
    assert drift == pytest.approx(by_hand(x, vref), rel=1e-6)
    extrema = dict(re.findall(r"^(\w+) = (\S+)$", (tmp_path / "extrema.txt").read_text(), flags=re.M))
    assert float(extrema["vref_max_v"]) == pytest.approx(vref.max(), abs=1e-11)
    assert float(extrema["vref_min_v"]) == pytest.approx(vref.min(), abs=1e-11)


def test_measure_deck_keeps_seven_digits(tmp_path):
    """ngspice 45 keeps a meas result to seven significant digits (as %e prints it), so drift_ppm is the box of the
    rounded extrema; on the bandgap's curves that moves it by under 0.01 ppm/C from the full values."""
    x = numpy.arange(-40.0, 125.1, 5.0)
    vref = bell(x, peak=38.3, curvature=0.61234e-6) + 1.234567e-7
    output = measure(tmp_path, x, vref)
    errors(output, "measure")
    drift = printed(output, ("drift_ppm",), "measure")["drift_ppm"]
    inside = (x >= -40) & (x <= 125)
    seven = [float(f"{value:.7g}") for value in (vref[inside].max(), vref[inside].min(), numpy.interp(27.0, x, vref))]
    assert drift == pytest.approx((seven[0] - seven[1]) / (seven[2] * 165) * 1e6, rel=1e-9)
    assert drift != pytest.approx(by_hand(x, vref), rel=1e-6)
    assert abs(drift - by_hand(x, vref)) < 0.01


def test_measure_deck_writes_the_curve_back(tmp_path):
    from pegref.analysis.temp import read

    x = numpy.arange(-40.0, 125.1, 5.0)
    vref = bell(x)
    errors(measure(tmp_path, x, vref), "measure")
    scale, (back, back_vref, back_i1r1, back_i3r1) = read(tmp_path / "temp.raw")
    assert scale == "temp-sweep"
    assert numpy.array_equal(back, x) and numpy.array_equal(back_vref, vref)
    assert numpy.array_equal(back_i1r1, drop(x))


@pytest.mark.parametrize("old, new", (
    (".csparam box_high_c = 125", ".csparam box_high_c = 150"),
    (".csparam box_low_c = -40", ".csparam box_low_c = -60"),
))
def test_measure_past_the_curve_prints_no_drift(tmp_path, old, new):
    """H12: meas max over an interval past the curve is clipped without an error, so the ends pin it."""
    x = numpy.arange(-40.0, 125.1, 5.0)
    output = measure(tmp_path, x, bell(x), replace=[(old, new)])
    with pytest.raises(BenchError):
        printed(output, ("drift_ppm",), "measure")
    with pytest.raises(BenchError, match="Error"):
        errors(output, "measure")


def test_measure_of_a_missing_vector_fails(tmp_path):
    x = numpy.arange(-40.0, 125.1, 5.0)
    output = measure(tmp_path, x, bell(x), replace=[("max vref from", "max vrf from")])
    with pytest.raises(BenchError):
        printed(output, ("drift_ppm",), "measure")


def test_measure_without_the_curve_fails(tmp_path):
    x = numpy.arange(-40.0, 125.1, 5.0)
    output = measure(tmp_path, x, bell(x), replace=[("load curve.raw", "load nocurve.raw")])
    with pytest.raises(BenchError):
        printed(output, ("drift_ppm",), "measure")


# COMMAND
def test_step_off_the_grid_is_refused(capsys):
    with pytest.raises(SystemExit):
        tempbench.main(["a.sp", "b.sp", "c.sp", "d.sp", "--step", "3"])
    assert "one of" in capsys.readouterr().err


def test_not_run_by_signoff_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert tempbench.main(["a.sp", "b.sp", "c.sp", "d.sp"]) == 1
    assert "not run by signoff" in capsys.readouterr().err
