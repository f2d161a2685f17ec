"""The temp bench's two deck faults, measure_out_of_interval and missing_vector, applied from their patch files to
copies of the decks: each patched deck must make the driver refuse its stage, and the deck without the patch must
run. signoff takes a run that a fault voids for no catch, so its fault check runs the two tests of the unpatched
decks as the faults' own command, which fail once the patch is planted (signoff/bandgap.toml)."""

import os
import pathlib
import shutil
import subprocess

import numpy
import pytest

from pegref.analysis.tempbench import BenchError, errors, printed, read_half, write_ascii_raw

ROOT = pathlib.Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "cases" / "faults"
STANDIN = ROOT / "tests" / "cases" / "tempbench" / "standin.inc"
RATIOS = ROOT / "pegref" / "blocks" / "bandgap" / "drawn_ratios.inc"


def ngspice(folder, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed for the temp bench's decks")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    return done.stdout + done.stderr


def deck_copy(folder, name, fault=None):
    """A copy of benches/bandgap/NAME under folder, with the fault's patch applied when one is named."""
    target = folder / "benches" / "bandgap" / name
    target.parent.mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "bandgap" / name, target)
    if fault:
        done = subprocess.run(["git", "apply", str(FAULTS / f"{fault}.patch")], cwd=folder, capture_output=True,
                               text=True)
        assert done.returncode == 0, done.stderr
    return target.read_text()


# MEASURE DECK
def run_measure(folder, fault=None):
    text = deck_copy(folder, "temp_measure.sp", fault)
    x = numpy.arange(-40.0, 125.1, 5.0)
    vref = 1.0420 - 0.6e-6 * (x - 35.0) ** 2
    drop = 0.0841 * (x + 273.15) / 300.15
    write_ascii_raw(folder / "curve.raw", x, {"vref": vref, "i1r1": drop, "i3r1": drop}, "test curve")
    (folder / "measure.sp").write_text(text)
    return ngspice(folder, "measure.sp")


def test_measure_deck_without_the_fault_prints_drift(tmp_path):
    output = run_measure(tmp_path)
    errors(output, "measure")
    assert printed(output, ("drift_ppm",), "measure")["drift_ppm"] > 0


def test_measure_out_of_interval_voids_the_measure(tmp_path):
    output = run_measure(tmp_path, "measure_out_of_interval")
    with pytest.raises(BenchError, match="out of interval"):
        errors(output, "measure")
    with pytest.raises(BenchError, match="no drift_ppm printed"):
        printed(output, ("drift_ppm",), "measure")


# CURVE DECK
def run_curve(folder, fault=None):
    text = deck_copy(folder, "temp.sp", fault)
    title, body = text.split("\n", 1)
    lines = [title, ".param vdd = 3.3", f".include {RATIOS}", f".include {STANDIN}", ".param trim_code = 7",
             ".csparam temp_step = 5", ".csparam anchor_c = 25", ".csparam low_c = -40", ".csparam high_c = 125"]
    (folder / "curve.sp").write_text("\n".join(lines) + "\n" + body)
    return ngspice(folder, "curve.sp")


def test_curve_deck_without_the_fault_writes_both_halves(tmp_path):
    output = run_curve(tmp_path)
    errors(output, "curve")
    hot, cold = read_half(tmp_path / "temp_hot.dat"), read_half(tmp_path / "temp_cold.dat")
    assert len(hot) == 21 and len(cold) == 14
    assert numpy.all(numpy.abs(hot[:, 2] / hot[:, 3] - 1) < 0.05)
    assert hot[0, 1] == pytest.approx(cold[0, 1], abs=1e-9)


def test_missing_vector_voids_the_curve(tmp_path):
    output = run_curve(tmp_path, "missing_vector")
    with pytest.raises(BenchError, match="ngspice reported"):
        errors(output, "curve")
    with pytest.raises(BenchError):
        read_half(tmp_path / "temp_hot.dat")
