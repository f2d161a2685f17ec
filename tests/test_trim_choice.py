import pathlib
import re
import subprocess
import sys

import numpy
import pytest

from pegref.analysis import trim
from pegref.analysis.trim import CODES, TIE_V, TrimError

ROOT = pathlib.Path(__file__).resolve().parent.parent
STEP_V = 2.15e-3


def ascending(low=1.025, step=STEP_V):
    return low + step * numpy.arange(CODES)


def figures(out):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, flags=re.M)}


# CHOICE
@pytest.mark.parametrize("order", [1, -1])
def test_nearest_code(order):
    ladder = ascending()[::order]
    target = ladder[6] + 0.3e-3
    assert trim.choose(ladder, target) == 6


@pytest.mark.parametrize("offset, code", [(0.4e-3, 6), (-0.4e-3, 6), (1.2e-3, 7), (-1.2e-3, 5)])
def test_unequal_distances_in_both_orders(offset, code):
    ladder = ascending()
    assert trim.choose(ladder, ladder[6] + offset) == code


def test_exact_tie_picks_the_lower_code():
    # binary fractions, so both distances are exactly 0.125 V
    ladder = 1.0 + 0.25 * numpy.arange(CODES)
    assert trim.choose(ladder, 2.125) == 4


@pytest.mark.parametrize("order", [1, -1])
def test_decimal_tie_picks_the_lower_code(order):
    # 1.040 and 1.042 V around 1.041 V, whose distances differ only by binary rounding
    ladder = numpy.array([1.040 + 0.002 * (code - 7) for code in range(CODES)])[::order]
    assert sorted([ladder[7], ladder[8]]) == pytest.approx([1.040, 1.042])
    assert trim.choose(ladder, 1.041) == 7


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("scale, code", [(1.2, 8), (0.8, 7)])
def test_tie_tolerance(order, scale, code):
    # the target moved towards code 8 so that the two distances differ by scale times the tolerance
    ladder = ascending()[::order]
    middle = (ladder[7] + ladder[8]) / 2
    target = middle + numpy.sign(ladder[8] - ladder[7]) * scale * TIE_V / 2
    assert trim.choose(ladder, target) == code


@pytest.mark.parametrize("target, code", [(0.9, 0), (1.2, 15)])
def test_target_past_the_ladder(target, code):
    assert trim.choose(ascending(), target) == code


def test_non_monotonic_ladder_when_allowed():
    ladder = ascending()
    ladder[[4, 5]] = ladder[[5, 4]]
    assert trim.choose(ladder, ladder[4]) == 4


@pytest.mark.parametrize("change", ["swap", "flat", "dip at the end"])
@pytest.mark.parametrize("order", [1, -1])
def test_non_monotonic_ladder_refused_when_asked(change, order):
    ladder = ascending()
    if change == "swap":
        ladder[[4, 5]] = ladder[[5, 4]]
    elif change == "flat":
        ladder[9] = ladder[8]
    else:
        ladder[15] = ladder[14] - 0.1e-3
    with pytest.raises(TrimError, match="not monotonic"):
        trim.choose(ladder[::order], 1.04, monotonic=True)


@pytest.mark.parametrize("order", [1, -1])
def test_monotonic_ladder_accepted_when_asked(order):
    assert trim.choose(ascending()[::order], ascending()[3], monotonic=True) == (3 if order == 1 else 12)


@pytest.mark.parametrize("values, message", [
    (ascending()[:15], "15 values"),
    (numpy.append(ascending(), 1.1), "17 values"),
    ([], "0 values"),
    (numpy.where(numpy.arange(CODES) == 3, numpy.nan, ascending()), "code 3 holds a value that is not finite"),
    (numpy.where(numpy.arange(CODES) == 0, numpy.inf, ascending()), "code 0 holds a value that is not finite"),
    (["1.0"] * 15 + ["a"], "not a vector of numbers"),
    (numpy.ones((4, 4)), "not one-dimensional"),
])
def test_unusable_ladder(values, message):
    with pytest.raises(TrimError, match=message):
        trim.choose(values, 1.04)
    with pytest.raises(TrimError, match=message):
        trim.figures(values)


def test_target_not_finite():
    with pytest.raises(TrimError, match="target"):
        trim.choose(ascending(), float("nan"))


# FIGURES
def test_even_ladder():
    found = trim.figures(ascending())
    assert found["range_mv"] == pytest.approx(15 * 2.15)
    assert found["max_step_mv"] == pytest.approx(2.15)
    assert found["min_step_mv"] == pytest.approx(2.15)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_and_smallest_step_in_either_order(order):
    steps = numpy.full(CODES - 1, 2.0e-3)
    steps[0], steps[-1] = 2.6e-3, 0.3e-3
    steps = steps[::order]
    ladder = 1.025 + numpy.concatenate([[0], numpy.cumsum(steps)])
    found = trim.figures(ladder)
    assert found["max_step_mv"] == pytest.approx(2.6)
    assert found["min_step_mv"] == pytest.approx(0.3)


@pytest.mark.parametrize("where", [0, 7, 14])
def test_reversed_step_is_negative(where):
    steps = numpy.full(CODES - 1, 2.15e-3)
    steps[where] = -0.5e-3
    ladder = 1.025 + numpy.concatenate([[0], numpy.cumsum(steps)])
    found = trim.figures(ladder)
    assert found["min_step_mv"] == pytest.approx(-0.5)
    assert found["max_step_mv"] == pytest.approx(2.15)


def test_descending_ladder():
    # steps follow the ladder's own direction; the range is code 15 minus code 0 as the row defines it
    ladder = ascending()[::-1].copy()
    ladder[[6, 7]] = ladder[[7, 6]]
    found = trim.figures(ladder)
    assert found["range_mv"] == pytest.approx(-15 * 2.15)
    assert found["max_step_mv"] == pytest.approx(2 * 2.15)
    assert found["min_step_mv"] == pytest.approx(-2.15)


# THE COMMAND
def values_text(ladder):
    return "".join(f"vref_code{code} = {value:.10e}\n" for code, value in enumerate(ladder))


def run(tmp_path, capsys, text, *options):
    path = tmp_path / "trim.txt"
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    code = trim.main([str(path), *options])
    out, err = capsys.readouterr()
    return code, out, err


def test_command_prints_the_figures(tmp_path, capsys):
    code, out, err = run(tmp_path, capsys, values_text(ascending()))
    assert code == 0, err
    assert figures(out) == {"range_mv": pytest.approx(32.25, abs=1e-4), "max_step_mv": pytest.approx(2.15, abs=1e-4),
                            "min_step_mv": pytest.approx(2.15, abs=1e-4)}
    assert err and all(line.startswith("trim: ") for line in err.splitlines())
    assert " = " not in err


def test_command_with_a_target(tmp_path, capsys):
    ladder = ascending()
    code, out, _ = run(tmp_path, capsys, values_text(ladder), "--target", f"{ladder[9] - 0.4e-3:.6f}")
    assert code == 0
    assert figures(out)["trim_code"] == 9


def test_command_in_another_line_order(tmp_path, capsys):
    lines = values_text(ascending()).splitlines()
    code, out, _ = run(tmp_path, capsys, "\n".join(lines[::-1]) + "\n\n")
    assert code == 0
    assert figures(out)["range_mv"] == pytest.approx(32.25, abs=1e-4)


def test_command_prints_a_reversed_step(tmp_path, capsys):
    ladder = ascending()
    ladder[[4, 5]] = ladder[[5, 4]]
    code, out, _ = run(tmp_path, capsys, values_text(ladder))
    assert code == 0
    assert figures(out)["min_step_mv"] == pytest.approx(-2.15, abs=1e-4)


def test_command_refuses_a_reversed_step_when_asked(tmp_path, capsys):
    ladder = ascending()
    ladder[[4, 5]] = ladder[[5, 4]]
    code, out, err = run(tmp_path, capsys, values_text(ladder), "--monotonic")
    assert code == 2 and out == ""
    assert "not monotonic between codes 4 and 5" in err


def unusable(tmp_path, capsys, text, message):
    code, out, err = run(tmp_path, capsys, text)
    assert code == 2
    assert out == ""
    assert message in err


def test_command_on_a_missing_file(tmp_path, capsys):
    assert trim.main([str(tmp_path / "absent.txt")]) == 2
    out, err = capsys.readouterr()
    assert out == "" and "no file" in err


@pytest.mark.parametrize("text", ["", "\n", "  \n\n"])
def test_command_on_an_empty_file(tmp_path, capsys, text):
    unusable(tmp_path, capsys, text, "is empty")


def test_command_on_a_binary_file(tmp_path, capsys):
    unusable(tmp_path, capsys, bytes(range(256)), "cannot read")


@pytest.mark.parametrize("code", [0, 7, 15])
def test_command_on_a_missing_code(tmp_path, capsys, code):
    lines = values_text(ascending()).splitlines()
    del lines[code]
    unusable(tmp_path, capsys, "\n".join(lines) + "\n", f"lacks vref_code{code}")


def test_command_on_a_repeated_code(tmp_path, capsys):
    text = values_text(ascending())
    unusable(tmp_path, capsys, text + "vref_code3 = 1.03\n", "vref_code3 appears a second time")


def test_command_on_a_seventeenth_code(tmp_path, capsys):
    unusable(tmp_path, capsys, values_text(ascending()) + "vref_code16 = 1.06\n", "unexpected name 'vref_code16'")


@pytest.mark.parametrize("line, message", [
    ("vref_code4 1.03", "not a line of the form"),
    ("vref_code4 = ", "not a line of the form"),
    ("vref_code4 = 1.03 V", "not a line of the form"),
    ("vref_code4 = 1.03V", "is not a number"),
    ("vref_code4 = nan", "is not a number"),
    ("vref_code4 = 1,03", "is not a number"),
    ("Error: vref_code4: no such vector", "not a line of the form"),
])
def test_command_on_a_garbled_line(tmp_path, capsys, line, message):
    lines = values_text(ascending()).splitlines()
    lines[4] = line
    unusable(tmp_path, capsys, "\n".join(lines) + "\n", message)


def test_command_as_a_module(tmp_path):
    path = tmp_path / "trim.txt"
    path.write_text(values_text(ascending()))
    done = subprocess.run([sys.executable, "-m", "pegref.analysis.trim", str(path), "--target", "1.04"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["trim_code"] == 7
    assert subprocess.run([sys.executable, "-m", "pegref.analysis.trim"], cwd=ROOT, capture_output=True,
                          timeout=60).returncode != 0
