import copy
import itertools
import pathlib
import re
import tomllib

import pytest

from pegref.blocks.bandgap import parameters
from pegref.blocks.bandgap.sizing import RATIOS, drawn_ratios, write_ratios
from pegref.cells import MATRIX, cell

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).resolve().parent / "cases" / "ratios"
TOLERANCE = 1e-4  # relative
# rppd_narrow's unit and half ratios, which decks also write as gains and voltages (pair.sp's split and common mode)
PLAIN = (1.0, 0.5)
SCALES = {"meg": 1e6, "mil": 25.4e-6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.\d*|\.\d+|\d+)(?:e[+-]?\d+)?)([a-z]*)", re.I)


# DETECTOR
def literal(match):
    """Value of a SPICE number: a scale suffix counts, and any letters after it are ignored, as ngspice does."""
    letters = match[2].lower()
    scale = next((value for suffix, value in SCALES.items() if letters.startswith(suffix)), 1.0)
    return float(match[1]) * scale


def near(value, targets):
    return any(abs(value - target) <= TOLERANCE * abs(target) for target in targets)


def typed_ratios(path, ratios, counts):
    """(line number, line) of every line of a deck that types a drawn ratio.

    A ratio is typed as a decimal literal equal to one of ratios, or as a quotient of two literals equal to the
    ratio of two group counts of one array. The title line and comments are not read.
    """
    lines = pathlib.Path(path).read_text().splitlines()
    if not any(line.strip().lower() == ".end" for line in lines):
        raise ValueError(f"{path} is no deck: it has no .end line")
    quotients = [first / second for groups in counts
                 for first, second in itertools.permutations(groups.values(), 2)]
    found = []
    for number, line in enumerate(lines[1:], start=2):
        if line.lstrip().startswith("*"):
            continue
        code = re.split(r";|\$ ", line, maxsplit=1)[0]
        literals = list(NUMBER.finditer(code))
        typed = any("." in match[1] and near(literal(match), ratios) for match in literals)

        # a quotient binds to its own operands only, so not after / or ^ and not before ^ or **
        for left, right in zip(literals, literals[1:]):
            if not re.fullmatch(r"\s*/\s*", code[left.end():right.start()]):
                continue
            if re.search(r"[/^]\s*$", code[:left.start()]) or re.match(r"\s*(\^|\*\*)", code[right.end():]):
                continue
            typed = typed or near(literal(left) / literal(right), quotients)
        if typed:
            found.append((number, line.strip()))
    return found


def included(path):
    """{name: value} of an include's .param lines; each must also be a .csparam of itself."""
    text = pathlib.Path(path).read_text()
    values = {}
    for name, value in re.findall(r"^\.param (\w+) = (.*)$", text, flags=re.M):
        try:
            values[name] = float(value)
        except ValueError:
            raise ValueError(f"{path}: {name} = {value} is no number") from None
        if not re.search(rf"^\.csparam {name} = \{{{name}\}}$", text, flags=re.M):
            raise ValueError(f"{path}: {name} is no .csparam")
    if not values:
        raise ValueError(f"{path} holds no .param")
    return values


def with_taps(values):
    """The include's ratios and every tap's ratio made from them, as a deck would type them."""
    bandgap, narrow = cell("rppd_bandgap").taps, cell("rppd_narrow").taps
    taps = [values["bandgap_r2_over_r1"] + tap * values["bandgap_tap_over_r1"] for tap in range(bandgap)]
    taps += [values["narrow_rb_over_ra"] + tap * values["narrow_tap_over_ra"] for tap in range(narrow)]
    return [*values.values(), *taps]


def sized(groups):
    """The bandgap's cells with other group counts for rppd_bandgap."""
    cells = copy.deepcopy(parameters.CELLS)
    cells["rppd_bandgap"][1]["groups"] = dict(groups)
    return cells


def array_counts(cells=parameters.CELLS):
    """Group counts of every rppd array of the matrix, with rppd_bandgap's from cells."""
    arrays = {name: settings for name, (primitive, settings) in MATRIX.items() if primitive == "rppd_array"}
    arrays["rppd_bandgap"] = cells["rppd_bandgap"][1]
    return [settings["groups"] for settings in arrays.values()]


def marked(path, marker):
    return [number for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1)
            if line.rstrip().endswith(f"$ {marker}")]


# INCLUDE
def test_include_is_what_the_sizing_writes(tmp_path):
    written = write_ratios(parameters.CELLS, tmp_path / "drawn_ratios.inc")
    assert RATIOS.read_text() == written.read_text(), "rerun python -m pegref.blocks.bandgap.sizing --no-check"
    expected = {name: value for name, value, _ in drawn_ratios(parameters.CELLS)}
    assert included(RATIOS) == pytest.approx(expected, rel=1e-8)


def test_changed_sizing_changes_the_include(tmp_path):
    groups = dict(parameters.CELLS["rppd_bandgap"][1]["groups"])
    groups["RL"] += 2
    written = write_ratios(sized(groups), tmp_path / "drawn_ratios.inc")
    assert written.read_text() != RATIOS.read_text()
    assert included(written)["bandgap_rl_over_r1"] != pytest.approx(included(RATIOS)["bandgap_rl_over_r1"])


def test_include_agrees_with_the_drawn_arrays():
    values = included(RATIOS)
    bandgap = cell("rppd_bandgap")
    taps, groups = bandgap.tap_ohms(), bandgap.group_ohms()
    r1 = groups["R1"]
    for tap, ohms in enumerate(taps):
        drawn = values["bandgap_r2_over_r1"] + tap * values["bandgap_tap_over_r1"]
        assert drawn == pytest.approx(ohms / r1, rel=1e-8)
    assert values["bandgap_ladder_over_r1"] == pytest.approx(taps[15] / r1, rel=1e-8)
    for group in ("RL", "RB", "RZ"):
        assert values[f"bandgap_{group.lower()}_over_r1"] == pytest.approx(groups[group] / r1, rel=1e-8)

    narrow = cell("rppd_narrow")
    ra = narrow.group_ohms()["RA"]
    assert narrow.ladder == "RB" and narrow.taps == 2
    assert values["narrow_rb_over_ra"] == pytest.approx(narrow.tap_ohms()[0] / ra, rel=1e-8)
    assert values["narrow_rb_over_ra"] + values["narrow_tap_over_ra"] == pytest.approx(narrow.tap_ohms()[1] / ra,
                                                                                        rel=1e-8)


def test_missing_or_garbled_include_fails():
    with pytest.raises(FileNotFoundError):
        included(CASES / "missing.inc")
    with pytest.raises(ValueError, match="bandgap_tap_over_r1"):
        included(CASES / "garbled.inc")


def test_every_configuration_whose_benches_use_the_ratios_includes_them():
    names = "|".join(included(RATIOS))
    users = []
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        configuration = tomllib.loads(path.read_text())
        decks = [bench["deck"] for bench in configuration.get("bench", []) if "deck" in bench]
        decks += [word for bench in configuration.get("bench", []) for word in bench.get("command", "").split()
                  if word.endswith(".sp")]
        if any(re.search(rf"\b({names})\b", (ROOT / deck).read_text()) for deck in decks):
            users.append(path.name)
            assert str(RATIOS.relative_to(ROOT)) in configuration.get("spice", {}).get("include", []), path.name
    assert {"primitives.toml", "bandgap.toml"} <= set(users)


# BENCH DECKS
def test_no_bench_deck_types_a_drawn_ratio():
    decks = sorted((ROOT / "benches").rglob("*.sp"))
    assert {"rppd.sp", "dcop.sp", "bias_loop_stability.sp"} <= {deck.name for deck in decks}
    ratios = [value for value in with_taps(included(RATIOS)) if not near(value, PLAIN)]
    typed = {str(deck.relative_to(ROOT)): found for deck in decks
             if (found := typed_ratios(deck, ratios, array_counts()))}
    assert not typed


# DETECTOR CASES
@pytest.mark.parametrize("rl_units", [24, 18])
def test_typed_decimal_is_found_at_its_own_sizing(rl_units):
    cells = sized({"R1": 10, "R2": 44, "RL": rl_units, "RB": 30, "RZ": 40})
    ratios = [value for _, value, _ in drawn_ratios(cells)]
    found = typed_ratios(CASES / "typed_decimal.sp", ratios, array_counts(cells))
    assert [number for number, _ in found] == marked(CASES / "typed_decimal.sp", f"typed with RL {rl_units}")


def test_typed_quotient_is_found():
    cells = sized({"R1": 10, "R2": 44, "RL": 24, "RB": 30, "RZ": 40})
    ratios = [value for _, value, _ in drawn_ratios(cells)]
    found = typed_ratios(CASES / "typed_quotient.sp", ratios, array_counts(cells))
    assert [number for number, _ in found] == marked(CASES / "typed_quotient.sp", "typed")


def test_match_ends_just_past_the_tolerance():
    found = typed_ratios(CASES / "tolerance.sp", [4.4], [{"R1": 10, "R2": 44}])
    assert [number for number, _ in found] == marked(CASES / "tolerance.sp", "typed")


def test_typed_tap_ratio_is_found():
    found = typed_ratios(CASES / "typed_tap.sp", with_taps(included(RATIOS)), array_counts())
    assert [number for number, _ in found] == marked(CASES / "typed_tap.sp", "typed")


def test_named_ratios_pass():
    assert typed_ratios(CASES / "named.sp", with_taps(included(RATIOS)), array_counts()) == []


@pytest.mark.parametrize("name, error", [("missing.sp", FileNotFoundError), ("garbled.sp", ValueError),
                                         (".", IsADirectoryError)])
def test_missing_or_garbled_deck_fails(name, error):
    with pytest.raises(error):
        typed_ratios(CASES / name, [4.4], [{"R1": 10, "R2": 44}])
