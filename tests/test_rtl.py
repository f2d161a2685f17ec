import shutil
import subprocess

import pytest
from benchrun import ROOT, patched_rtl

TESTBENCH = ROOT / "tests" / "rtl" / "bandgap_ctrl_tb.v"
PASSED = "bandgap_ctrl_tb: every check passed"


def run_testbench(folder, patch=None, sources=("rtl/bandgap_ctrl.v",)):
    """Icarus on a copy of the RTL, with a test patch applied when one is named; the run's exit code and output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is needed for the controller's testbench")
    patched_rtl(folder, patch)
    built = subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", *sources, str(TESTBENCH)], cwd=folder,
                           capture_output=True, text=True)
    if built.returncode != 0:
        return built.returncode, built.stdout + built.stderr
    run = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, capture_output=True, text=True, timeout=120)
    return run.returncode, run.stdout + run.stderr


def test_testbench_passes_the_controller(tmp_path):
    status, output = run_testbench(tmp_path)
    assert status == 0, output
    assert PASSED in output


@pytest.mark.parametrize("patch, words", [
    ("count_75", "edge 77"),
    ("count_77", "edge 78"),
    ("trim_loads_while_enabled", "enabled, TRIM_IN changed"),
])
def test_testbench_catches_a_planted_bug(tmp_path, patch, words):
    status, output = run_testbench(tmp_path, patch)
    assert status != 0
    assert "FATAL" in output and words in output
    assert PASSED not in output


def test_testbench_without_the_controller_fails(tmp_path):
    status, output = run_testbench(tmp_path, sources=())
    assert status != 0
    assert PASSED not in output
