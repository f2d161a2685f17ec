import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy
import pytest

from pegref.analysis import temp
from pegref.analysis.sweep import BRANCH_FLOOR_V, BRANCH_TOLERANCE, HOP_FLOOR_V

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "temp"
DROP = 0.0823  # VT ln 24 at 27 C
COMMAND = "Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970"
DATE = re.compile(rb"^Date: [^\n]*$", flags=re.M)


# RAW FILES
def raw_bytes(x, vectors, scale="temp-sweep", title="diode bandgap over temperature",
              plotname="DC transfer characteristic"):
    """A binary raw file laid out as ngspice 45's write command lays it out, one row of doubles a point."""
    names = [scale, *vectors]
    lines = [f"Title: {title}", "Date: Thu Jan  1 00:00:00  1970", COMMAND, f"Plotname: {plotname}",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(x)}", "Variables:"]
    # ngspice gives a dc sweep's scale its own name as type, and every other vector notype
    lines += [f"\t{index}\t{name}\t{name if index == 0 and name == 'temp-sweep' else 'notype'}"
              for index, name in enumerate(names)]
    lines.append("Binary:")
    table = numpy.column_stack([numpy.asarray(x, dtype=float)] +
                               [numpy.asarray(vector, dtype=float) for vector in vectors.values()])
    return ("\n".join(lines) + "\n").encode("ascii") + table.astype("<f8").tobytes()


def parse_raw(data):
    """Names and columns of a binary raw file, read without spicelib to compare with it."""
    head, _, body = data.partition(b"Binary:\n")
    lines = head.decode("ascii").splitlines()
    names = [line.split("\t")[2] for line in lines if line.startswith("\t")]
    columns = numpy.frombuffer(body, dtype="<f8").reshape(-1, len(names))
    return names, {name: columns[:, index] for index, name in enumerate(names)}


def extrema_text(vref_max, vref_min):
    return f"vref_max_v = {vref_max:.10e}\nvref_min_v = {vref_min:.10e}\n"


def drops(x):
    return DROP * (numpy.asarray(x) + 273.15) / 300.15


def case(folder, x, vref, i1r1=None, i3r1=None, scale="temp-sweep", extrema=None):
    """temp.raw and extrema.txt as the bench leaves them; extrema default to numpy's over -40 to 125 C."""
    x = numpy.asarray(x, dtype=float)
    vref = numpy.asarray(vref, dtype=float)
    vectors = {"vref": vref, "i1r1": drops(x) if i1r1 is None else i1r1, "i3r1": drops(x) if i3r1 is None else i3r1}
    raw = folder / "temp.raw"
    raw.write_bytes(raw_bytes(x, vectors, scale))
    if extrema is None:
        inside = (x >= -40) & (x <= 125)
        extrema = extrema_text(vref[inside].max(), vref[inside].min())
    path = folder / "extrema.txt"
    path.write_text(extrema)
    return raw, path


def post(capsys, raw, extrema):
    code = temp.main([str(raw), str(extrema)])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, flags=re.M)}


# CURVES
def grid(low=-40.0, high=125.0, step=5.0):
    return numpy.linspace(low, high, round((high - low) / step) + 1)


def bell(x, peak=35.0, curvature=0.6e-6):
    return 1.1996 - curvature * (numpy.asarray(x) - peak) ** 2


def drift(vref_max, vref_min, vref_27):
    return (vref_max - vref_min) / (vref_27 * 165) * 1e6


# NGSPICE
def ngspice(folder, deck, replace=()):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed to write the raw files")
    text = (CASES / deck).read_text()
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    (folder / deck).write_text(text)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "temp.raw", folder / "extrema.txt"


@pytest.fixture(scope="module")
def sweep_run(tmp_path_factory):
    return ngspice(tmp_path_factory.mktemp("sweep"), "diode_sweep.sp")


@pytest.fixture(scope="module")
def chain_run(tmp_path_factory):
    return ngspice(tmp_path_factory.mktemp("chain"), "diode_chain.sp")


# NGSPICE RAW FILES
def test_sweep_deck(sweep_run, capsys):
    raw, extrema = sweep_run
    code, out, err = post(capsys, raw, extrema)
    assert code == 0, err
    assert list(figures(out)) == ["numpy_drift_ppm", "numpy_gap_uv", "largest_step_mv"]
    names, columns = parse_raw(raw.read_bytes())
    assert names == ["temp-sweep", "vref", "i1r1", "i3r1"]
    x, vref = columns["temp-sweep"], columns["vref"]
    assert len(x) == 166 and x[0] == -40 and x[-1] == 125
    vref_27 = vref[numpy.flatnonzero(x == 27)[0]]
    found = figures(out)
    assert found["numpy_drift_ppm"] == pytest.approx(drift(vref.max(), vref.min(), vref_27), abs=1e-4)
    assert found["numpy_gap_uv"] == pytest.approx(0, abs=1e-3)
    assert found["largest_step_mv"] == pytest.approx(numpy.abs(numpy.diff(vref)).max() * 1e3, abs=1e-4)
    assert "a point of the curve" in err


def test_chain_deck(chain_run, capsys):
    # scale temp at 5 C steps, so 27 C lies between the points at 25 and 30 C
    raw, extrema = chain_run
    code, out, err = post(capsys, raw, extrema)
    assert code == 0, err
    names, columns = parse_raw(raw.read_bytes())
    assert names == ["temp", "vref", "i1r1", "i3r1"]
    x, vref = columns["temp"], columns["vref"]
    assert len(x) == 34
    vref_27 = vref[13] + (vref[14] - vref[13]) * 2 / 5
    assert (x[13], x[14]) == (25, 30)
    assert figures(out)["numpy_drift_ppm"] == pytest.approx(drift(vref.max(), vref.min(), vref_27), abs=1e-4)
    assert "linear between 25 and 30 C" in err


@pytest.mark.parametrize("run, scale, title, plotname", [
    ("sweep_run", "temp-sweep", "diode bandgap over temperature", "DC transfer characteristic"),
    ("chain_run", "temp", "Anonymous", "unknown"),
])
def test_writer_matches_ngspice(request, run, scale, title, plotname):
    # the synthetic raw files below are only as good as this agreement
    raw, _ = request.getfixturevalue(run)
    data = raw.read_bytes()
    names, columns = parse_raw(data)
    vectors = {name: columns[name] for name in names[1:]}
    written = raw_bytes(columns[scale], vectors, scale, title, plotname)
    assert DATE.sub(b"", written) == DATE.sub(b"", data)


@pytest.mark.parametrize("run, expected", [("sweep_run", "temp-sweep"), ("chain_run", "temp")])
def test_spicelib_reads_what_ngspice_wrote(request, run, expected):
    raw, _ = request.getfixturevalue(run)
    scale, curve = temp.read(raw)
    names, columns = parse_raw(raw.read_bytes())
    assert scale == expected
    for name, vector in zip(names, curve):
        assert numpy.array_equal(vector, columns[name])


def test_ascii_raw_refused(tmp_path, capsys):
    raw, extrema = ngspice(tmp_path, "diode_sweep.sp", [("set numdgt = 10", "set numdgt = 10\nset filetype = ascii")])
    assert b"Values:" in raw.read_bytes()
    code, out, err = post(capsys, raw, extrema)
    assert code == 2 and out == ""
    assert "not a binary raw file" in err


# HAND CALCULATION
# VREF of diode_sweep.sp swept at 33 C steps, as ngspice 45 prints it at numdgt 7.
HAND_X = [-40.0, -7.0, 26.0, 59.0, 92.0, 125.0]
HAND_VREF = [1.1970525, 1.1988493, 1.1995874, 1.1993460, 1.1983167, 1.1964920]
HAND_I1R1 = [6.3851251e-02, 7.2888599e-02, 8.1926226e-02, 9.0958256e-02, 9.9999666e-02, 1.0903749e-01]
HAND_I3R1 = [6.4051166e-02, 7.3116810e-02, 8.2182733e-02, 9.1243054e-02, 1.0031276e-01, 1.0937889e-01]


def test_drift_by_hand(tmp_path, capsys):
    # max 1.1995874 V at 26 C, min 1.1964920 V at 125 C, so max - min = 0.0030954 V
    # VREF(27) = 1.1995874 + (1.1993460 - 1.1995874) x 1 / 33 = 1.1995874 - 0.0000073152 = 1.1995800848 V
    # VREF(27) x 165 C = 197.930714 V C
    # drift = 0.0030954 / 197.930714 x 1e6 = 15.6388 ppm/C
    raw, extrema = case(tmp_path, HAND_X, HAND_VREF, numpy.array(HAND_I1R1), numpy.array(HAND_I3R1),
                        extrema=extrema_text(1.1995874, 1.1964920))
    code, out, err = post(capsys, raw, extrema)
    assert code == 0, err
    assert figures(out)["numpy_drift_ppm"] == pytest.approx(15.6388, abs=1e-4)
    assert figures(out)["numpy_gap_uv"] == pytest.approx(0, abs=1e-4)


def test_hand_points_are_what_ngspice_prints(tmp_path):
    raw, _ = ngspice(tmp_path, "diode_sweep.sp", [("dc temp -40 125 1", "dc temp -40 125 33")])
    _, columns = parse_raw(raw.read_bytes())
    assert list(columns["temp-sweep"]) == HAND_X
    for name, printed in (("vref", HAND_VREF), ("i1r1", HAND_I1R1), ("i3r1", HAND_I3R1)):
        assert columns[name] == pytest.approx(printed, rel=6e-8)


# EXTREMA
SKEWED = {
    # name: VREF, temperature of the maximum, temperature of the minimum
    "rising": (lambda x: 1.19 + 20e-6 * (x + 40) + 0.1e-6 * (x + 40) ** 2, 125, -40),
    "falling": (lambda x: 1.19 - 20e-6 * (x + 40) - 0.05e-6 * (x + 40) ** 2, -40, 125),
    "peak cold, minimum hot": (lambda x: bell(x, peak=10), 10, 125),
    "peak hot, minimum cold": (lambda x: bell(x, peak=80), 80, -40),
    "dip hot, maximum cold": (lambda x: 1.19 + 0.6e-6 * (x - 70) ** 2, -40, 70),
    "dip cold, maximum hot": (lambda x: 1.19 + 0.6e-6 * (x - 20) ** 2, 125, 20),
}


@pytest.mark.parametrize("name", SKEWED)
@pytest.mark.parametrize("order", [1, -1])
def test_extrema_of_skewed_curves(tmp_path, capsys, name, order):
    shape, hottest, coldest = SKEWED[name]
    x = grid()[::order]
    vref = shape(x)
    vref_max, vref_min = float(shape(hottest)), float(shape(coldest))
    assert vref_max > vref_min
    raw, extrema = case(tmp_path, x, vref)
    code, out, err = post(capsys, raw, extrema)
    assert code == 0, err
    found = figures(out)
    vref_27 = shape(25.0) + (shape(30.0) - shape(25.0)) * 2 / 5  # 27 C lies between grid points
    assert found["numpy_drift_ppm"] == pytest.approx(drift(vref_max, vref_min, vref_27), abs=1e-4)
    assert found["numpy_drift_ppm"] > 0
    assert found["numpy_gap_uv"] == pytest.approx(0, abs=1e-4)
    assert f"at {coldest:g} C to {vref_max:.9f} V at {hottest:g} C" in err


@pytest.mark.parametrize("name", SKEWED)
def test_swapped_control_extrema_are_caught(tmp_path, capsys, name):
    shape, hottest, coldest = SKEWED[name]
    vref_max, vref_min = float(shape(hottest)), float(shape(coldest))
    raw, extrema = case(tmp_path, grid(), shape(grid()), extrema=extrema_text(vref_min, vref_max))
    code, out, _ = post(capsys, raw, extrema)
    assert code == 0
    assert figures(out)["numpy_gap_uv"] == pytest.approx((vref_max - vref_min) * 1e6, abs=1e-3)


@pytest.mark.parametrize("max_off, min_off", [(1.5e-6, 0.4e-6), (0.4e-6, 1.5e-6), (-1.5e-6, 0.4e-6),
                                              (0.4e-6, -1.5e-6)])
def test_gap_is_the_larger_difference(tmp_path, capsys, max_off, min_off):
    x = grid()
    vref = bell(x)
    raw, extrema = case(tmp_path, x, vref, extrema=extrema_text(vref.max() + max_off, vref.min() + min_off))
    code, out, _ = post(capsys, raw, extrema)
    assert code == 0
    assert figures(out)["numpy_gap_uv"] == pytest.approx(1.5, abs=1e-3)


def test_points_past_the_interval_are_left_out(tmp_path, capsys):
    # the curve's own extrema lie at -60 and 145 C, outside the box
    x = grid(-60, 145)
    vref = 1.19 + 20e-6 * (x + 40)
    raw, extrema = case(tmp_path, x, vref)
    code, out, err = post(capsys, raw, extrema)
    assert code == 0, err
    expected = drift(1.19 + 20e-6 * 165, 1.19, 1.19 + 20e-6 * 67)
    assert figures(out)["numpy_drift_ppm"] == pytest.approx(expected, abs=1e-4)
    assert "42 points of temp-sweep from -60 to 145 C" in err


def test_detail_reads_as_no_figure(tmp_path, capsys):
    # signoff reads both streams together, so no log line may look like "name = value"
    raw, extrema = case(tmp_path, grid(), bell(grid()))
    code, out, err = post(capsys, raw, extrema)
    assert code == 0
    assert len(out.splitlines()) == 3
    assert err and all(line.startswith("temp: ") for line in err.splitlines())
    assert " = " not in err


# INTERVAL
@pytest.mark.parametrize("low, high, step", [(-35, 125, 5), (-40, 120, 5), (-39, 126, 1), (-42, 128, 5),
                                             (-45, 120, 5), (0, 125, 5)])
def test_interval_past_the_curve_fails(tmp_path, capsys, low, high, step):
    x = grid(low, high, step)
    raw, extrema = case(tmp_path, x, bell(x), extrema=extrema_text(1.2, 1.19))
    code, out, err = post(capsys, raw, extrema)
    assert code == 2 and out == ""
    assert "does not lie inside it" in err


@pytest.mark.parametrize("low, high, step", [(-40, 125, 1), (-40, 125, 0.5), (-45, 130, 5), (-40, 150, 5)])
def test_interval_inside_the_curve_passes(tmp_path, capsys, low, high, step):
    x = grid(low, high, step)
    raw, extrema = case(tmp_path, x, bell(x))
    assert post(capsys, raw, extrema)[0] == 0


# FAILING CURVES
@pytest.mark.parametrize("where", [0, 16, 32])
@pytest.mark.parametrize("height", [10e-3, -10e-3, 0.45])
def test_one_hop_fails(tmp_path, capsys, where, height):
    x = grid()
    vref = bell(x)
    vref[where + 1:] += height
    raw, extrema = case(tmp_path, x, vref)
    code, out, err = post(capsys, raw, extrema)
    assert code == 1
    assert out == ""
    assert f"hop between points {where} and {where + 1}" in err


@pytest.mark.parametrize("scale, code", [(1.001, 1), (0.999, 0)])
@pytest.mark.parametrize("sign", [1, -1])
def test_hop_floor(tmp_path, capsys, scale, code, sign):
    x = grid(step=1)
    vref = 1.19 + 20e-6 * (x + 40)
    vref[81:] += sign * scale * HOP_FLOOR_V
    raw, extrema = case(tmp_path, x, vref)
    assert post(capsys, raw, extrema)[0] == code


@pytest.mark.parametrize("scale, code", [(1 - BRANCH_TOLERANCE * 1.002, 1), (1 - BRANCH_TOLERANCE * 0.998, 0)])
@pytest.mark.parametrize("larger", ["i1r1", "i3r1"])
def test_branch_tolerance(tmp_path, capsys, scale, code, larger):
    x = grid()
    high = drops(x)
    low = high.copy()
    low[20] *= scale
    pair = (high, low) if larger == "i1r1" else (low, high)
    raw, extrema = case(tmp_path, x, bell(x), *pair)
    result, out, err = post(capsys, raw, extrema)
    assert result == code
    if code:
        assert out == "" and "point 20 at x 60: branch currents apart" in err


@pytest.mark.parametrize("scale, code", [(0.999, 1), (1.001, 0)])
def test_branch_floor(tmp_path, capsys, scale, code):
    x = grid()
    i1r1, i3r1 = drops(x), drops(x)
    i1r1[3] = i3r1[3] = scale * BRANCH_FLOOR_V
    raw, extrema = case(tmp_path, x, bell(x), i1r1, i3r1)
    assert post(capsys, raw, extrema)[0] == code


@pytest.mark.parametrize("index", [0, -1])
def test_transient_fallback_point_fails(tmp_path, capsys, index):
    # 19.6 uA in branch 1 against 2.23 uA in branch 3 at one end, VREF on the curve
    x = grid()
    i1r1 = drops(x)
    i1r1[index] *= 19.6 / 2.23
    raw, extrema = case(tmp_path, x, bell(x), i1r1)
    code, out, err = post(capsys, raw, extrema)
    assert code == 1 and out == ""
    assert "branch currents apart" in err


# UNUSABLE RAW FILES
def good_raw(folder):
    return case(folder, grid(), bell(grid()))


def unusable(capsys, raw, extrema, message):
    code, out, err = post(capsys, raw, extrema)
    assert code == 2
    assert out == ""
    assert message in err


def test_missing_raw(tmp_path, capsys):
    _, extrema = good_raw(tmp_path)
    unusable(capsys, tmp_path / "absent.raw", extrema, "no file")


@pytest.mark.parametrize("content", [b"", b"\n\n", b"   \n"])
def test_empty_raw(tmp_path, capsys, content):
    raw, extrema = good_raw(tmp_path)
    raw.write_bytes(content)
    unusable(capsys, raw, extrema, "is empty")


@pytest.mark.parametrize("content, message", [(bytes(range(256)) * 4, "spicelib cannot read"),
                                              (b"Error: no such vector vref\n" * 10, "spicelib cannot read"),
                                              (b"Title: x\nDate: y\n" * 8, "holds 0 plots")])
def test_not_a_raw_file(tmp_path, capsys, content, message):
    raw, extrema = good_raw(tmp_path)
    raw.write_bytes(content)
    unusable(capsys, raw, extrema, message)


@pytest.mark.parametrize("cut", [8, 4 * 8, 3])
def test_truncated_raw(tmp_path, capsys, cut):
    raw, extrema = good_raw(tmp_path)
    raw.write_bytes(raw.read_bytes()[:-cut])
    unusable(capsys, raw, extrema, "spicelib cannot read")


def test_header_only(tmp_path, capsys):
    raw, extrema = good_raw(tmp_path)
    data = raw.read_bytes()
    raw.write_bytes(data[:data.index(b"Binary:\n") + 8])
    unusable(capsys, raw, extrema, "spicelib cannot read")


@pytest.mark.parametrize("tail", [b"\0" * 8, b"\n", b"x" * 100])
def test_bytes_after_the_plot(tmp_path, capsys, tail):
    raw, extrema = good_raw(tmp_path)
    raw.write_bytes(raw.read_bytes() + tail)
    unusable(capsys, raw, extrema, "bytes where its header announces")


@pytest.mark.parametrize("old, new, message", [
    (b"No. Points: 34", b"No. Points: 3x4", "spicelib cannot read"),
    (b"No. Points: 34", b"No. Points: 35", "spicelib cannot read"),
    (b"No. Variables: 4", b"No. Variables: 5", "announces 5 vectors and lists 4"),
    (b"Flags: real", b"Flags: complex", "spicelib cannot read"),
])
def test_garbled_header(tmp_path, capsys, old, new, message):
    raw, extrema = good_raw(tmp_path)
    data = raw.read_bytes()
    assert old in data
    raw.write_bytes(data.replace(old, new, 1))
    unusable(capsys, raw, extrema, message)


def test_complex_vectors(tmp_path, capsys):
    # as an ac analysis writes them, each value followed by its imaginary part
    raw, extrema = good_raw(tmp_path)
    data = raw.read_bytes()
    start = data.index(b"Binary:\n") + 8
    values = numpy.frombuffer(data[start:], dtype="<f8")
    pairs = numpy.column_stack([values, numpy.zeros(len(values))]).tobytes()
    raw.write_bytes(data[:start].replace(b"Flags: real", b"Flags: complex") + pairs)
    unusable(capsys, raw, extrema, "holds complex vectors")


def test_two_plots(tmp_path, capsys):
    raw, extrema = good_raw(tmp_path)
    raw.write_bytes(raw.read_bytes() * 2)
    unusable(capsys, raw, extrema, "holds 2 plots")


def test_no_vref(tmp_path, capsys):
    x = grid()
    raw, extrema = good_raw(tmp_path)
    raw.write_bytes(raw_bytes(x, {"vreg": bell(x), "i1r1": drops(x), "i3r1": drops(x)}))
    unusable(capsys, raw, extrema, "has no vector vref")


def test_no_branch_vector(tmp_path, capsys):
    x = grid()
    raw, extrema = good_raw(tmp_path)
    raw.write_bytes(raw_bytes(x, {"vref": bell(x), "i1r1": drops(x)}))
    unusable(capsys, raw, extrema, "has no vector i3r1")


@pytest.mark.parametrize("scale", ["v-sweep", "time", "frequency"])
def test_scale_that_is_no_temperature(tmp_path, capsys, scale):
    x = grid()
    raw, extrema = good_raw(tmp_path)
    raw.write_bytes(raw_bytes(x, {"vref": bell(x), "i1r1": drops(x), "i3r1": drops(x), "v(q1)": bell(x)}, scale))
    unusable(capsys, raw, extrema, "not a temperature")


def test_scale_not_monotonic(tmp_path, capsys):
    x = grid()
    x[[10, 11]] = x[[11, 10]]
    raw, extrema = case(tmp_path, x, bell(x))
    unusable(capsys, raw, extrema, "not monotonic")


def test_scale_not_even(tmp_path, capsys):
    x = numpy.concatenate([grid(-40, 25, 5), grid(26, 125, 1)])
    raw, extrema = case(tmp_path, x, bell(x))
    unusable(capsys, raw, extrema, "not evenly spaced")


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_vref_not_finite(tmp_path, capsys, value):
    x = grid()
    vref = bell(x)
    vref[5] = value
    raw, extrema = case(tmp_path, x, vref, extrema=extrema_text(1.2, 1.19))
    unusable(capsys, raw, extrema, "not finite")


def test_two_points(tmp_path, capsys):
    x = numpy.array([-40.0, 125.0])
    raw, extrema = case(tmp_path, x, bell(x))
    unusable(capsys, raw, extrema, "at least 3")


def test_reference_not_positive(tmp_path, capsys):
    x = grid()
    raw, extrema = case(tmp_path, x, -bell(x))
    unusable(capsys, raw, extrema, "no drift can be given")


# UNUSABLE EXTREMA FILES
def test_missing_extrema(tmp_path, capsys):
    raw, _ = good_raw(tmp_path)
    unusable(capsys, raw, tmp_path / "absent.txt", "no file")


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("\n  \n", "is empty"),
    ("vref_max_v = 1.2\n", "lacks vref_min_v"),
    ("vref_min_v = 1.19\n", "lacks vref_max_v"),
    ("vref_max_v 1.2\nvref_min_v = 1.19\n", "not a line of the form"),
    ("vref_max_v = 1.2 V\nvref_min_v = 1.19\n", "not a line of the form"),
    ("vref_max_v = 1.2V\nvref_min_v = 1.19\n", "is not a number"),
    ("vref_max_v = nan\nvref_min_v = 1.19\n", "is not a number"),
    ("vref_max_v = 1.2\nvref_min_v = 1.19\nvref_max_v = 1.2\n", "a second time"),
    ("vref_max_v = 1.2\nvref_min_v = 1.19\nvref_27_v = 1.195\n", "unexpected name"),
    ("Error: vref_max_v: no such vector\n", "not a line of the form"),
])
def test_garbled_extrema(tmp_path, capsys, text, message):
    raw, extrema = good_raw(tmp_path)
    extrema.write_text(text)
    unusable(capsys, raw, extrema, message)


def test_binary_extrema(tmp_path, capsys):
    raw, extrema = good_raw(tmp_path)
    extrema.write_bytes(bytes(range(256)))
    unusable(capsys, raw, extrema, "cannot read")


# THE COMMAND
def command(*arguments):
    return subprocess.run([sys.executable, "-m", "pegref.analysis.temp", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command_on_the_sweep_deck(sweep_run):
    done = command(*map(str, sweep_run))
    assert done.returncode == 0, done.stderr
    assert list(figures(done.stdout)) == ["numpy_drift_ppm", "numpy_gap_uv", "largest_step_mv"]


@pytest.mark.parametrize("which", ["raw", "extrema"])
def test_command_on_a_missing_file(tmp_path, which):
    raw, extrema = good_raw(tmp_path)
    (raw if which == "raw" else extrema).unlink()
    done = command(str(raw), str(extrema))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no file" in done.stderr


@pytest.mark.parametrize("count", [0, 1])
def test_command_without_both_files(tmp_path, count):
    raw, extrema = good_raw(tmp_path)
    done = command(*[str(raw), str(extrema)][:count])
    assert done.returncode != 0
    assert done.stdout == ""
