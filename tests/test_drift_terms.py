import importlib.util
import pathlib

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("drift_terms", ROOT / "benches" / "studies" / "drift_terms.py")
drift_terms = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(drift_terms)

TAP = 0.026
TARGET = 1.043


def i3r1(x):
    return 0.0841 * (numpy.asarray(x, dtype=float) + 273.15) / 300.15


def write_sample(folder, slope_uv=5.0, drift=10.0, code=7, offset_mv=0.2, vref27=1.0435, target=TARGET, log=None):
    folder.mkdir(parents=True)
    lines = [f"tempbench: code {code}: VREF {vref27:.9f} V at 27 C, +0.1 mV from the target {target:.9f} V",
             f"trim_code = {code}", f"vref_trimmed_v = {vref27}", f"drift_ppm = {drift}"]
    (folder / "command.log").write_text(log if log is not None else "\n".join(lines) + "\n")
    name = "bridge.inc" if code == 8 else f"code{code}.inc"
    (folder / name).write_text(f".nodeset v(xdut.x)={1.06 + offset_mv * 1e-3:.12g}\n.nodeset v(xdut.y)=1.06\n")
    for half, stop in (("temp_hot.dat", 125.0), ("temp_cold.dat", -40.0)):
        x = numpy.linspace(25.0, stop, round(abs(stop - 25.0) / 5) + 1)
        vref = vref27 + slope_uv * 1e-6 * (x - 27.0)
        rows = ["temp-sweep vref i1r1 i3r1"] + [f"{a:.10e} {b:.10e} {c:.10e} {c:.10e}"
                                                for a, b, c in zip(x, vref, i3r1(x))]
        (folder / half).write_text("\n".join(rows) + "\n")
    return folder


def test_zero_slope_error_by_hand(tmp_path):
    entry = drift_terms.sample(write_sample(tmp_path / "typical_sample_1", slope_uv=10.0), TAP)
    per_code = TAP * (i3r1(125.0) - i3r1(-40.0)) / 165
    step = TAP * i3r1(27.0)
    assert entry["slope_uv"] == pytest.approx(10.0, rel=1e-6)
    assert entry["zero_slope_error_mv"] == pytest.approx((1.0435 - 10e-6 / per_code * step - TARGET) * 1e3, rel=1e-6)
    assert entry["offset_mv"] == pytest.approx(0.2, abs=1e-9)


def test_code_8_reads_the_bridge(tmp_path):
    entry = drift_terms.sample(write_sample(tmp_path / "typical_sample_1", code=8, offset_mv=-0.4), TAP)
    assert entry["code"] == 8 and entry["offset_mv"] == pytest.approx(-0.4, abs=1e-9)


def test_fit_recovers_gain_and_intercept():
    offsets = [-0.6, -0.1, 0.2, 0.5, 0.9]
    samples = [{"offset_mv": value, "zero_slope_error_mv": -5.7 * value + 0.3} for value in offsets]
    result = drift_terms.fit(samples)
    assert result["gain"] == pytest.approx(-5.7) and result["intercept_mv"] == pytest.approx(0.3)
    assert result["residual_sigma_mv"] == pytest.approx(0.0, abs=1e-9)


def test_fit_needs_three_samples():
    with pytest.raises(drift_terms.StudyError):
        drift_terms.fit([{"offset_mv": 0.1, "zero_slope_error_mv": 0.2}] * 2)


@pytest.mark.parametrize("drifts, worst", (((30.0, 10.0, 12.0), "typical_sample_1"),
                                           ((10.0, 12.001, 30.0), "typical_sample_3")))
def test_worst_and_count_in_both_orders(tmp_path, capsys, drifts, worst):
    for number, drift in enumerate(drifts, start=1):
        write_sample(tmp_path / f"typical_sample_{number}", drift=drift, offset_mv=0.1 * number)
    assert drift_terms.main([str(tmp_path)]) == 0
    output = capsys.readouterr().out
    above = sum(drift > 12 for drift in drifts)
    assert f"worst drift 30.000 ppm/C ({worst}), {above} above 12 ppm/C" in output


@pytest.mark.parametrize("log", ("", "trim_code = 7\nvref_trimmed_v = 1.04\n",
                                 "trim_code = seven\nvref_trimmed_v = 1.04\ndrift_ppm = 9\nfrom the target 1.04 V\n"))
def test_garbled_log_fails(tmp_path, log):
    with pytest.raises(drift_terms.StudyError):
        drift_terms.sample(write_sample(tmp_path / "typical_sample_1", log=log), TAP)


def test_missing_log_and_start_fail(tmp_path):
    folder = write_sample(tmp_path / "typical_sample_1")
    (folder / "code7.inc").unlink()
    with pytest.raises(drift_terms.StudyError, match="xdut.x"):
        drift_terms.sample(folder, TAP)
    (folder / "command.log").unlink()
    with pytest.raises(drift_terms.StudyError, match="no command.log"):
        drift_terms.sample(folder, TAP)


def test_command_exit_status(tmp_path):
    assert drift_terms.main([]) == 2
    write_sample(tmp_path / "typical_sample_1", log="")
    assert drift_terms.main([str(tmp_path)]) == 1
