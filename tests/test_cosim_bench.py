import math
import os
import subprocess

import pytest
from benchrun import ROOT, patched_rtl, planted, run_seeded

BENCH = ROOT / "benches" / "bandgap" / "cosim.sp"
SEED = ROOT / "benches" / "bandgap" / "powerup.sp"
STANDIN = ROOT / "tests" / "cases" / "cosim" / "standin.spice"
LIBRARY = ROOT / "build" / "cosim" / "bandgap_ctrl.so"
MODEL_LINE = '.model controller d_cosim simulation="$ROOT/build/cosim/bandgap_ctrl.so"'

# STAND-IN FIGURES
# VREF rises through 2 Mohm into the bench's 5 pF once EN is high, towards 1.04 V at code 8.
TAU_US = 10.0
VREF_FINAL = 1.04


def cosim(folder, fclk_mhz=None, vdd=3.3, bench=BENCH):
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing; make builds it")
    header = ["* stand-in", ".option seed=1", ".temp 27", f".param vdd={vdd}"]
    if fclk_mhz is not None:
        header.append(f".param fclk_mhz={fclk_mhz}")
    return run_seeded(folder, SEED, bench, header, [STANDIN.read_text()], osdi=False,
                      init=["optran 1 1 1 0 10u 0"], arguments=["--default", "fclk_mhz=1.0"], timeout=120)


def one(figures, name):
    assert len(figures.get(name, [])) == 1, f"{name}: {figures.get(name)}"
    return figures[name][0]


def library_with(folder, patch):
    """The controller's library built by vlnggen from a copy of the RTL with a test patch applied."""
    source = patched_rtl(folder, patch)
    build = folder / "build"
    build.mkdir()
    subprocess.run(["ngspice", "vlnggen", str(source)], cwd=build, capture_output=True, text=True, timeout=300,
                   env={**os.environ, "HOME": str(folder)})
    library = build / "bandgap_ctrl.so"
    assert library.is_file(), f"vlnggen left no library for {patch}"
    return library


@pytest.mark.parametrize("fclk_mhz", [0.8, 1.25])
def test_ready_and_its_error_follow_the_hand_figures(tmp_path, fclk_mhz):
    result, figures = cosim(tmp_path, fclk_mhz)
    assert result.returncode == 0, result.stderr
    period_us = 1 / fclk_mhz

    # 78 periods less the 10 ns by which EN_REQ trails its edge, plus half the bridge's 10 ns rise
    ready_time = one(figures, "ready_time_us")
    assert abs(ready_time - (78 * period_us - 0.010)) < period_us / 4
    assert 0.004 < ready_time - (78 * period_us - 0.010) < 0.008
    assert abs(one(figures, "ready_late_periods")) < 0.01

    # EN rises 76 periods before READY, so VREF is short of its end by exp(-76 T / tau)
    assert one(figures, "vref_op") == pytest.approx(VREF_FINAL, abs=1e-6)
    error = 1000 * VREF_FINAL * math.exp(-76 * period_us / TAU_US)
    assert one(figures, "ready_error_mv") == pytest.approx(error, rel=0.02)
    assert one(figures, "settle_us") == pytest.approx(TAU_US * math.log(VREF_FINAL / 0.01), rel=0.01)


def test_clock_defaults_to_one_megahertz_without_the_parameter(tmp_path):
    result, figures = cosim(tmp_path)
    assert result.returncode == 0, result.stderr
    assert ".param fclk_mhz=1.0" in (tmp_path / "bench1.sp").read_text()
    assert one(figures, "ready_time_us") == pytest.approx(78 - 0.010, abs=0.01)


def test_header_clock_is_not_overridden(tmp_path):
    result, figures = cosim(tmp_path, 1.25)
    assert result.returncode == 0, result.stderr
    assert ".param fclk_mhz=1.0" not in (tmp_path / "bench1.sp").read_text()


@pytest.mark.parametrize("patch, periods", [("count_75", -1), ("count_77", 1)])
def test_count_one_off_moves_ready_by_a_period(tmp_path, patch, periods):
    library = library_with(tmp_path / "rtl_copy", patch)
    bench = planted(tmp_path, BENCH, replace=[(MODEL_LINE, f'.model controller d_cosim simulation="{library}"')])
    result, figures = cosim(tmp_path, 1.25, bench=bench)
    assert result.returncode == 0, result.stderr
    assert one(figures, "ready_late_periods") == pytest.approx(periods, abs=0.01)


def test_missing_library_fails_the_run(tmp_path):
    bench = planted(tmp_path, BENCH, replace=[(MODEL_LINE, '.model controller d_cosim simulation="/nonexistent.so"')])
    result, figures = cosim(tmp_path, 1.25, bench=bench)
    assert result.returncode != 0
    assert "failed to load simulation binary" in result.stderr
    assert "ready_time_us" not in figures


def test_request_that_never_rises_prints_no_ready_figure(tmp_path):
    old = "vreq en_req 0 pwl(0 0 {request_at - 0.5n} 0 {request_at + 0.5n} {vdd})"
    bench = planted(tmp_path, BENCH, replace=[(old, "vreq en_req 0 0")])
    result, figures = cosim(tmp_path, 1.25, bench=bench)
    for name in ("ready_time_us", "ready_error_mv", "ready_late_periods", "settle_us"):
        assert name not in figures
