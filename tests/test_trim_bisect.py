import numpy
import pytest

from pegref.analysis.trim import CODES, TIE_V, TrimError, bisect

STEP = 2.19e-3


def even(start=1.028):
    return [start + STEP * code for code in range(CODES)]


class Reader:
    """VREF of a ladder, counting the codes read."""

    def __init__(self, values):
        self.values = values
        self.read = []

    def __call__(self, code):
        self.read.append(code)
        return self.values[code]


def search(values, target):
    reader = Reader(values)
    code, seen = bisect(reader, target)
    assert len(reader.read) == len(set(reader.read)), "a code was read twice"
    assert len(reader.read) <= 5
    assert seen == {code: values[code] for code in reader.read}
    return code, reader.read


@pytest.mark.parametrize("code", range(CODES))
def test_every_code_is_found_on_its_own_value(code):
    values = even()
    assert search(values, values[code])[0] == code


@pytest.mark.parametrize("target", numpy.linspace(1.020, 1.070, 101))
def test_nearest_code_within_five_readings(target):
    values = even()
    expected = int(numpy.argmin(numpy.abs(numpy.asarray(values) - target)))
    assert search(values, target)[0] == expected


@pytest.mark.parametrize("low", range(CODES - 1))
def test_target_exactly_between_two_codes_picks_the_lower(low):
    values = [0.25 * code for code in range(CODES)]  # binary fractions, so the midpoint is exact
    target = (values[low] + values[low + 1]) / 2
    assert search(values, target)[0] == low


@pytest.mark.parametrize("low", (0, 6, 14))
def test_tie_tolerance(low):
    values = even()
    middle = (values[low] + values[low + 1]) / 2
    assert search(values, middle + 0.25 * TIE_V)[0] == low
    assert search(values, middle + 3 * TIE_V)[0] == low + 1
    assert search(values, middle - 3 * TIE_V)[0] == low


@pytest.mark.parametrize("low", (3, 9))
def test_unequal_distances_in_both_orders(low):
    values = even()
    assert search(values, values[low] + 0.4 * STEP)[0] == low
    assert search(values, values[low] + 0.6 * STEP)[0] == low + 1


def test_target_below_code_0():
    values = even()
    code, read = search(values, values[0] - 10 * STEP)
    assert code == 0
    assert read == [8, 4, 2, 1, 0]


def test_target_above_code_15():
    values = even()
    code, read = search(values, values[-1] + 10 * STEP)
    assert code == 15
    assert read == [8, 12, 14, 15]


@pytest.mark.parametrize("first, second", ((8, 4), (8, 12), (4, 6)))
@pytest.mark.parametrize("sense", ("flat", "falling"))
def test_values_that_do_not_rise_fail(first, second, sense):
    values = even()
    values[second] = values[first] if sense == "flat" else values[first] - (second - first) * STEP
    with pytest.raises(TrimError, match="does not rise"):
        bisect(Reader(values), values[first] + (second - first) * 0.5 * STEP)


def test_descending_ladder_fails():
    values = even()[::-1]
    with pytest.raises(TrimError, match="does not rise"):
        bisect(Reader(values), values[7])


@pytest.mark.parametrize("bad", (float("nan"), float("inf")))
def test_value_that_is_not_finite_fails(bad):
    values = even()
    values[8] = bad
    with pytest.raises(TrimError, match="not a finite"):
        bisect(Reader(values), 1.04)


def test_target_not_finite_fails():
    with pytest.raises(TrimError, match="target"):
        bisect(Reader(even()), float("nan"))


def test_reader_error_passes_through():
    def broken(code):
        raise TrimError(f"code {code} could not be solved")

    with pytest.raises(TrimError, match="code 8 could not be solved"):
        bisect(broken, 1.04)
