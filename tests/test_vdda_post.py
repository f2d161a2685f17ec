import pathlib
import re
import shutil
import subprocess
import sys

import numpy
import pytest

from pegref.analysis import vdda

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "analysis"
FIXTURE = CASES / "wrdata_vdda.dat"
DROP = 0.0823


# TABLES
def table(x, vref, i1r1=None, i3r1=None, scale=None):
    """Rows as ngspice 45 wrdata writes them at numdgt=10: each vector after its own copy of the scale."""
    i1r1 = numpy.full(len(x), DROP) if i1r1 is None else i1r1
    i3r1 = numpy.full(len(x), DROP) if i3r1 is None else i3r1
    scale = x if scale is None else scale
    rows = []
    for values in zip(scale, x, vref, i1r1, i3r1):
        fields = [values[0], values[1], values[0], values[2], values[0], values[3], values[0], values[4]]
        rows.append("".join(f"{value: .10e} " for value in fields))
    return "\n".join(rows) + "\n"


def smooth(x):
    return 1.2 + 0.2e-3 * (x - 1.65) - 4e-3 * numpy.exp(-(x - 1.65) / 0.05)


def grid(low=1.65, high=3.3, step=0.01):
    return numpy.linspace(low, high, round((high - low) / step) + 1)


def post(tmp_path, capsys, text, name="vdda.dat"):
    path = tmp_path / name
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    code = vdda.main([str(path)])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, flags=re.M)}


# PASSING TABLES
def test_smooth_sweep_prints_both_figures(tmp_path, capsys):
    x = grid()
    code, out, err = post(tmp_path, capsys, table(x, smooth(x)))
    assert code == 0, err
    found = figures(out)
    assert list(found) == ["vref_change_mv", "largest_step_mv"]
    assert len(out.splitlines()) == 2
    expected = smooth(x)
    assert found["vref_change_mv"] == pytest.approx((expected.max() - expected.min()) * 1e3, abs=1e-4)
    assert found["largest_step_mv"] == pytest.approx(numpy.abs(numpy.diff(expected)).max() * 1e3, abs=1e-4)


def test_detail_reads_as_no_figure(tmp_path, capsys):
    # signoff reads both streams together, so no log line may look like "name = value"
    x = grid()
    code, out, err = post(tmp_path, capsys, table(x, smooth(x)))
    assert code == 0
    assert err and all(line.startswith("vdda: ") for line in err.splitlines())
    assert not figures(err)


@pytest.mark.parametrize("low, high", [(1.64, 3.3), (1.66, 3.3), (1.65, 3.29), (1.65, 3.31), (1.645, 3.305)])
def test_ends_within_one_step(tmp_path, capsys, low, high):
    x = grid(low, high)
    assert post(tmp_path, capsys, table(x, smooth(x)))[0] == 0


def test_descending_sweep(tmp_path, capsys):
    x = grid()[::-1]
    assert post(tmp_path, capsys, table(x, smooth(x)))[0] == 0


def test_trailing_blank_line(tmp_path, capsys):
    x = grid()
    assert post(tmp_path, capsys, table(x, smooth(x)) + "\n")[0] == 0


# FAILING CURVES
@pytest.mark.parametrize("index", [0, 82, 164])
@pytest.mark.parametrize("height", [0.45, 10e-3])
def test_one_hop_fails(tmp_path, capsys, index, height):
    x = grid()
    vref = smooth(x)
    vref[index + 1:] += height
    code, out, err = post(tmp_path, capsys, table(x, vref))
    assert code == 1
    assert out == ""
    assert "hop between points" in err


@pytest.mark.parametrize("index", [0, -1])
@pytest.mark.parametrize("swap", [False, True])
def test_branch_currents_apart_fail(tmp_path, capsys, index, swap):
    x = grid()
    i1r1 = numpy.full(len(x), DROP)
    i3r1 = i1r1.copy()
    i1r1[index] = DROP * 19.6 / 2.23
    if swap:
        i1r1, i3r1 = i3r1, i1r1
    code, out, err = post(tmp_path, capsys, table(x, smooth(x), i1r1, i3r1))
    assert code == 1
    assert out == ""
    assert "branch currents apart" in err


@pytest.mark.parametrize("scale, code", [(0.951, 0), (0.949, 1)])
def test_branch_tolerance_through_the_file(tmp_path, capsys, scale, code):
    x = grid()
    i3r1 = numpy.full(len(x), DROP)
    i3r1[50] *= scale
    assert post(tmp_path, capsys, table(x, smooth(x), i3r1=i3r1))[0] == code


# UNUSABLE FILES
def unusable(tmp_path, capsys, text, message):
    code, out, err = post(tmp_path, capsys, text)
    assert code == 2
    assert out == ""
    assert message in err


def test_missing_file(tmp_path, capsys):
    assert vdda.main([str(tmp_path / "absent.dat")]) == 2
    out, err = capsys.readouterr()
    assert out == "" and "no file" in err


@pytest.mark.parametrize("text", ["", "\n\n", "   \n"])
def test_empty_file(tmp_path, capsys, text):
    unusable(tmp_path, capsys, text, "is empty")


def test_binary_file(tmp_path, capsys):
    unusable(tmp_path, capsys, bytes(range(256)) * 4, "cannot read")


def test_garbled_number(tmp_path, capsys):
    x = grid()
    text = table(x, smooth(x)).replace("1.6600000000e+00", "1.66000.0000e+00", 1)
    unusable(tmp_path, capsys, text, "is not a number")


@pytest.mark.parametrize("word", ["nan", "inf", "-nan", "1.2V", "1_000"])
def test_value_that_is_no_number(tmp_path, capsys, word):
    x = grid()
    lines = table(x, smooth(x)).splitlines()
    fields = lines[5].split()
    fields[3] = word
    lines[5] = " ".join(fields)
    unusable(tmp_path, capsys, "\n".join(lines) + "\n", "is not a number")


def test_ngspice_error_text(tmp_path, capsys):
    unusable(tmp_path, capsys, "Error: no such vector vref\n", "columns")


def test_header_line_refused(tmp_path, capsys):
    # set wr_vecnames puts the names above the table
    x = grid()
    header = "".join(f" {name:<15}" for name in
                     ["v-sweep", "v(vdda)", "v-sweep", "vref", "v-sweep", "i1r1", "v-sweep", "i3r1"]) + "\n"
    unusable(tmp_path, capsys, header + table(x, smooth(x)), "is not a number")


def test_single_scale_refused(tmp_path, capsys):
    # set wr_singlescale writes the scale once
    x = grid()
    rows = [" ".join(f"{value:.10e}" for value in values) for values in
            zip(x, x, smooth(x), numpy.full(len(x), DROP), numpy.full(len(x), DROP))]
    unusable(tmp_path, capsys, "\n".join(rows) + "\n", "has 5 columns")


@pytest.mark.parametrize("keep", [6, 10])
def test_other_column_count_refused(tmp_path, capsys, keep):
    x = grid()
    rows = []
    for line in table(x, smooth(x)).splitlines():
        fields = line.split()
        rows.append(" ".join((fields + fields)[:keep]))
    unusable(tmp_path, capsys, "\n".join(rows) + "\n", f"has {keep} columns")


def test_short_row_refused(tmp_path, capsys):
    x = grid()
    lines = table(x, smooth(x)).splitlines()
    lines[-1] = " ".join(lines[-1].split()[:7])
    unusable(tmp_path, capsys, "\n".join(lines) + "\n", "has 7 columns")


def test_scale_columns_disagree(tmp_path, capsys):
    x = grid()
    lines = table(x, smooth(x)).splitlines()
    fields = lines[3].split()
    fields[4] = "9.9000000000e+00"
    lines[3] = " ".join(fields)
    unusable(tmp_path, capsys, "\n".join(lines) + "\n", "scale columns differ")


def test_blank_line_inside_refused(tmp_path, capsys):
    x = grid()
    lines = table(x, smooth(x)).splitlines()
    unusable(tmp_path, capsys, "\n".join(lines[:50] + [""] + lines[50:]) + "\n", "blank inside")


@pytest.mark.parametrize("points", [1, 2])
def test_too_few_points(tmp_path, capsys, points):
    x = numpy.array([1.65, 3.3])[:points]
    unusable(tmp_path, capsys, table(x, smooth(x)), "at least 3")


@pytest.mark.parametrize("low, high", [(1.63, 3.3), (1.67, 3.3), (1.65, 3.28), (1.65, 3.32), (1.0, 3.3), (1.65, 2.5)])
def test_sweep_not_spanning_the_supply(tmp_path, capsys, low, high):
    x = grid(low, high)
    unusable(tmp_path, capsys, table(x, smooth(x)), "not from 1.65 to 3.3 V")


def test_non_monotonic_sweep(tmp_path, capsys):
    x = grid()
    x[[40, 41]] = x[[41, 40]]
    unusable(tmp_path, capsys, table(x, smooth(x)), "not monotonic")


def test_sweep_of_another_scale(tmp_path, capsys):
    # a temperature sweep that wrote a constant supply
    temperature = numpy.arange(-40.0, 126.0)
    supply = numpy.full(len(temperature), 3.3)
    unusable(tmp_path, capsys, table(supply, smooth(temperature / 100 + 2), scale=temperature), "not monotonic")


# THE COMMAND
def command(*arguments):
    return subprocess.run([sys.executable, "-m", "pegref.analysis.vdda", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command_on_the_ngspice_table():
    done = command(str(FIXTURE.relative_to(ROOT)))
    assert done.returncode == 0, done.stderr
    columns = numpy.loadtxt(FIXTURE)
    vref = columns[:, 3]
    assert figures(done.stdout) == {
        "vref_change_mv": pytest.approx((vref.max() - vref.min()) * 1e3, abs=1e-4),
        "largest_step_mv": pytest.approx(numpy.abs(numpy.diff(vref)).max() * 1e3, abs=1e-4),
    }


def test_command_on_a_missing_file(tmp_path):
    done = command(str(tmp_path / "absent.dat"))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no file" in done.stderr


def test_command_without_a_file():
    assert command().returncode != 0


def test_fixture_is_what_ngspice_writes(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed to remake the wrdata table")
    shutil.copy(CASES / "wrdata_vdda.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "wrdata_vdda.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    written = (tmp_path / "wrdata_vdda.dat").read_text()
    assert written == FIXTURE.read_text()
    assert len(written.splitlines()) == 34
    assert all(len(line.split()) == 8 for line in written.splitlines())
