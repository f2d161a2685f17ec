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
CURRENT = 10e-6


# TABLES
def table(x, vref, i1r1=None, i3r1=None, iptat=None, scale=None, vectors=5):
    """Rows as ngspice 45 wrdata writes them at numdgt=10: each vector after its own copy of the scale."""
    i1r1 = numpy.full(len(x), DROP) if i1r1 is None else i1r1
    i3r1 = numpy.full(len(x), DROP) if i3r1 is None else i3r1
    iptat = numpy.full(len(x), CURRENT) if iptat is None else iptat
    scale = x if scale is None else scale
    rows = []
    for point, *values in zip(scale, x, vref, i1r1, i3r1, iptat):
        fields = [number for value in values[:vectors] for number in (point, value)]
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
def test_smooth_sweep_prints_every_figure(tmp_path, capsys):
    x = grid()
    code, out, err = post(tmp_path, capsys, table(x, smooth(x)))
    assert code == 0, err
    found = figures(out)
    assert list(found) == ["vref_change_mv", "largest_step_mv", "iptat_change_pct"]
    assert len(out.splitlines()) == 3
    assert found["iptat_change_pct"] == 0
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


# IPTAT CHANGE
def iptat_change(tmp_path, capsys, iptat):
    x = grid()
    code, out, err = post(tmp_path, capsys, table(x, smooth(x), iptat=iptat))
    assert code == 0, err
    return figures(out)["iptat_change_pct"]


@pytest.mark.parametrize("highest, expected", [(10.04999e-6, 0.4999), (10.05001e-6, 0.5001)])
def test_iptat_change_either_side_of_the_row(tmp_path, capsys, highest, expected):
    # the figure is printed either way; the iptat_line_change row judges it
    iptat = numpy.linspace(10e-6, highest, len(grid()))
    assert iptat_change(tmp_path, capsys, iptat) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("falling", [False, True])
def test_iptat_change_over_the_smallest_in_both_orders(tmp_path, capsys, falling):
    # 10.00 to 10.04 uA reads 0.4000 % over the smallest, 0.3984 % over the largest
    iptat = numpy.linspace(10e-6, 10.04e-6, len(grid()))
    if falling:
        iptat = iptat[::-1]
    assert iptat_change(tmp_path, capsys, iptat) == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("low, high", [(40, 120), (120, 40)])
def test_iptat_extremes_inside_the_sweep(tmp_path, capsys, low, high):
    iptat = numpy.full(len(grid()), 10e-6)
    iptat[low] = 9.99e-6
    iptat[high] = 10.02e-6
    assert iptat_change(tmp_path, capsys, iptat) == pytest.approx(0.03 / 9.99 * 100, abs=5e-5)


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


@pytest.mark.parametrize("column", [3, 9])
@pytest.mark.parametrize("word", ["nan", "inf", "-nan", "1.2V", "1_000"])
def test_value_that_is_no_number(tmp_path, capsys, word, column):
    x = grid()
    lines = table(x, smooth(x)).splitlines()
    fields = lines[5].split()
    fields[column] = word
    lines[5] = " ".join(fields)
    unusable(tmp_path, capsys, "\n".join(lines) + "\n", "is not a number")


def test_ngspice_error_text(tmp_path, capsys):
    unusable(tmp_path, capsys, "Error: no such vector vref\n", "columns")


def test_header_line_refused(tmp_path, capsys):
    # set wr_vecnames puts the names above the table
    x = grid()
    header = "".join(f" {name:<15}" for name in
                     ["v-sweep", "v(vdda)", "v-sweep", "vref", "v-sweep", "i1r1", "v-sweep", "i3r1", "v-sweep",
                      "i(viptat)"]) + "\n"
    unusable(tmp_path, capsys, header + table(x, smooth(x)), "is not a number")


def test_single_scale_refused(tmp_path, capsys):
    # set wr_singlescale writes the scale once
    x = grid()
    rows = [" ".join(f"{value:.10e}" for value in values) for values in
            zip(x, x, smooth(x), numpy.full(len(x), DROP), numpy.full(len(x), DROP), numpy.full(len(x), CURRENT))]
    unusable(tmp_path, capsys, "\n".join(rows) + "\n", "has 6 columns")


def test_four_vectors_refused(tmp_path, capsys):
    # the bench's table before IPTAT was added
    x = grid()
    unusable(tmp_path, capsys, table(x, smooth(x), vectors=4), "has 8 columns")


@pytest.mark.parametrize("keep", [6, 12])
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
    lines[-1] = " ".join(lines[-1].split()[:9])
    unusable(tmp_path, capsys, "\n".join(lines) + "\n", "has 9 columns")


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


@pytest.mark.parametrize("index", [0, 82, -1])
@pytest.mark.parametrize("value", [0.0, -1e-12, -10e-6])
def test_iptat_not_positive(tmp_path, capsys, index, value):
    x = grid()
    iptat = numpy.full(len(x), CURRENT)
    iptat[index] = value
    unusable(tmp_path, capsys, table(x, smooth(x), iptat=iptat), "not a positive current")


def test_iptat_of_the_wrong_sign(tmp_path, capsys):
    x = grid()
    unusable(tmp_path, capsys, table(x, smooth(x), iptat=numpy.full(len(x), -CURRENT)), "not a positive current")


def test_iptat_overflowing(tmp_path, capsys):
    x = grid()
    text = table(x, smooth(x))
    lines = text.splitlines()
    fields = lines[7].split()
    fields[9] = "1e999"
    lines[7] = " ".join(fields)
    unusable(tmp_path, capsys, "\n".join(lines) + "\n", "not a positive current")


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
    iptat = columns[:, 9]
    assert figures(done.stdout) == {
        "vref_change_mv": pytest.approx((vref.max() - vref.min()) * 1e3, abs=1e-4),
        "largest_step_mv": pytest.approx(numpy.abs(numpy.diff(vref)).max() * 1e3, abs=1e-4),
        "iptat_change_pct": pytest.approx((iptat.max() - iptat.min()) / iptat.min() * 100, abs=1e-4),
    }


def test_iptat_change_by_hand():
    # IPTAT rises from 1.0011139657e-05 A in the first row to 1.0027639231e-05 A in the last
    done = command(str(FIXTURE.relative_to(ROOT)))
    assert done.returncode == 0, done.stderr
    expected = (1.0027639231 - 1.0011139657) / 1.0011139657 * 100
    assert figures(done.stdout)["iptat_change_pct"] == pytest.approx(expected, abs=5e-5)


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
    assert all(len(line.split()) == 10 for line in written.splitlines())
