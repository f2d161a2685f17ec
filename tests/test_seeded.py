import re

import pytest
from benchrun import ROOT, run_seeded

CASES = ROOT / "tests" / "cases" / "seeded"
HEADER = ["* stand-in", ".option seed=1", ".temp 27", ".param vdd=1.8"]
NODES = {"out", "vdd", "xdut.mid"}


def seeded(folder, seed="powerup.sp", bench="bench.sp", table=None, **options):
    """The stand-in through pegref.analysis.seeded, with no kit; table is a case file copied in as the seed table."""
    extra = {"SEEDED_CASE": str(CASES / table)} if table else None
    if table:
        seed = "copied_table.sp"
    return run_seeded(folder, CASES / seed, CASES / bench, HEADER, [(CASES / "standin.spice").read_text()],
                      osdi=False, extra=extra, timeout=120, **options)


def time_average(path):
    """Every column's mean over the table's time span, by the trapezoid rule."""
    names, *rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    rows = [[float(value) for value in row] for row in rows]
    span = rows[-1][0] - rows[0][0]
    means = {}
    for column, name in enumerate(names[1:], start=1):
        area = sum((later[0] - earlier[0]) * (earlier[column] + later[column]) / 2
                   for earlier, later in zip(rows, rows[1:]))
        means[name] = area / span
    return means


def nodesets(folder):
    found = re.findall(r"^\.nodeset v\((\S+)\)=(\S+)$", (folder / "seed.inc").read_text(), flags=re.M)
    return {name: float(value) for name, value in found}


def refused(result, figures, words):
    assert result.returncode != 0
    assert figures == {}
    assert words in result.stderr, result.stderr


# GOOD RUN
def test_good_run_prints_the_figures_from_the_seed(tmp_path):
    result, figures = seeded(tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"vout_v", "idd_ua"}
    assert "attempt 1 (gminsteps=1, mean seed) ran" in result.stderr

    # the bench deck starts from every node of the seed, averaged over its time span
    seed = time_average(tmp_path / "seed.dat")
    bench = (tmp_path / "bench1.sp").read_text()
    assert f".include {tmp_path / 'seed.inc'}" in bench.splitlines()
    assert "gminsteps=1" in bench
    starts = nodesets(tmp_path)
    assert NODES <= set(starts)
    for node in NODES:
        assert starts[node] == pytest.approx(seed[node], rel=1e-9)

    # a settled ramp and the operating point agree
    assert figures["vout_v"][0] == pytest.approx(seed["out"], rel=1e-4)
    assert figures["idd_ua"][0] == pytest.approx(-1e6 * seed["vdd#branch"], rel=1e-4)


def test_nodesets_hold_node_voltages_only(tmp_path):
    # wrdata's "all" repeats the time scale as a vector, which is no node
    result, _ = seeded(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "time" in (tmp_path / "seed.dat").read_text().split("\n")[0].split()[1:]
    assert set(nodesets(tmp_path)) == NODES


def test_internal_nodes_and_branch_currents_are_left_out(tmp_path):
    result, figures = seeded(tmp_path, table="internal.dat")
    assert result.returncode == 0, result.stderr
    assert "vout_v" in figures
    starts = nodesets(tmp_path)
    assert not any("#" in name for name in starts)
    assert not {"xdut.m1#drain", "n.xdut.m1.nstandin#DI", "vdd#branch"} & set(starts)

    # two rows 0.1 us apart, so each node starts at the mean of its two values
    for node, value in {"out": (0.7 + 0.59481105813) / 2, "vdd": 1.8, "xdut.mid": (0.4 + 0.59930562711) / 2}.items():
        assert starts[node] == pytest.approx(value, rel=1e-9)


def test_seed_weighs_each_point_by_its_time_step(tmp_path):
    # out is 0, 1 and 3 V at 0, 1 and 3 us: the trapezoids hold 0.5 and 4 V us over 3 us, a mean of 1.5 V,
    # where the plain mean of the rows reads 1.333 V and the last row 3 V
    result, figures = seeded(tmp_path, table="uneven.dat")
    assert result.returncode == 0, result.stderr
    starts = nodesets(tmp_path)
    assert starts["out"] == pytest.approx(1.5, rel=1e-9)
    assert starts["xdut.mid"] == pytest.approx((0.5 * 1 + 1.25 * 2) / 3, rel=1e-9)


def test_second_start_is_the_last_point(tmp_path):
    result, figures = seeded(tmp_path, table="uneven.dat")
    assert result.returncode == 0, result.stderr
    found = re.findall(r"^\.nodeset v\((\S+)\)=(\S+)$", (tmp_path / "seed_last.inc").read_text(), flags=re.M)
    assert {name: float(value) for name, value in found}["out"] == pytest.approx(3.0, rel=1e-9)


def test_table_without_single_scale_is_refused(tmp_path):
    result, figures = seeded(tmp_path, table="scale_per_vector.dat")
    refused(result, figures, "wr_singlescale unset")


def test_post_command_runs_in_the_root_after_the_bench(tmp_path):
    result, figures = seeded(tmp_path, post="test -f pegref/analysis/seeded.py && echo post_figure = 1")
    assert result.returncode == 0, result.stderr
    assert figures["post_figure"] == [1.0]
    assert result.stdout.index("idd_ua =") < result.stdout.index("post_figure =")


# BAD SEED
def test_no_seed_table(tmp_path):
    refused(*seeded(tmp_path, seed="no_table.sp"), "no seed table")


@pytest.mark.parametrize("table, words", [
    ("empty.dat", "holds no point"),
    ("header_only.dat", "holds no point"),
    ("garbled.dat", "not a number"),
    ("unnamed.dat", "does not start with the time scale"),
    ("ac_scale.dat", "does not start with the time scale"),
    ("nan.dat", "out reads nan"),
    ("short_row.dat", "has 5 columns against 6 names"),
])
def test_bad_seed_table_is_refused(tmp_path, table, words):
    result, figures = seeded(tmp_path, table=table)
    refused(result, figures, words)
    assert not list(tmp_path.glob("bench*.sp"))


# BAD BENCH
def test_bench_that_never_solves_fails_every_attempt(tmp_path):
    result, figures = seeded(tmp_path, bench="unsolvable.sp")
    refused(result, figures, "every attempt failed")
    attempts = [(options, start) for options in ("gminsteps=1", "gminsteps=50", "gminsteps=0") for start in ("mean", "last")]
    for number, (options, start) in enumerate(attempts, start=1):
        assert f"attempt {number} ({options}, {start} seed) failed" in result.stderr
        assert f"bench{number}.sp" in result.stderr
    assert "attempt 7" not in result.stderr
    assert "vout_v" not in result.stdout


def test_source_first_fails_every_attempt_in_its_own_order(tmp_path):
    result, figures = seeded(tmp_path, bench="unsolvable.sp", arguments=["--source-first"])
    refused(result, figures, "every attempt failed")
    attempts = [(options, start) for options in ("gminsteps=0", "gminsteps=1", "gminsteps=50") for start in ("mean", "last")]
    for number, (options, start) in enumerate(attempts, start=1):
        assert f"attempt {number} ({options}, {start} seed) failed" in result.stderr
    assert "attempt 7" not in result.stderr


def test_source_first_starts_with_source_stepping(tmp_path):
    result, figures = seeded(tmp_path, arguments=["--source-first"])
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"vout_v", "idd_ua"}
    assert "attempt 1 (gminsteps=0, mean seed) ran" in result.stderr
    assert ".option gminsteps=0" in (tmp_path / "bench1.sp").read_text()


def test_failing_post_command_fails_the_run(tmp_path):
    result, figures = seeded(tmp_path, post="exit 3")
    assert result.returncode != 0
    assert "post command returned 3" in result.stderr


# NOT RUN BY SIGNOFF
@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_unset_signoff_variable_fails(tmp_path, name):
    result, figures = seeded(tmp_path, unset=[name])
    refused(result, figures, f"{name} unset")
    assert result.stdout == ""
    assert not (tmp_path / "seed.sp").exists()


# PARAMETER DEFAULTS AND $ROOT
def test_default_goes_in_only_where_the_header_has_no_value(tmp_path):
    from pegref.analysis.seeded import defaults
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.65\n.PARAM fclk_mhz = 0.8\n")
    assert defaults(["fclk_mhz=1.0", "load_pf=5"], header) == [".param load_pf=5"]
    header.write_text(".param vdd=1.65\n* .param fclk_mhz=0.8 in a comment\n")
    assert defaults(["fclk_mhz=1.0"], header) == [".param fclk_mhz=1.0"]


@pytest.mark.parametrize("pair", ["fclk_mhz", "fclk_mhz=", "=1.0", "fclk mhz=1.0", "fclk_mhz=fast"])
def test_garbled_default_is_refused(tmp_path, pair):
    from pegref.analysis.seeded import SeedError, defaults
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.65\n")
    with pytest.raises(SeedError):
        defaults([pair], header)


def test_default_without_a_header_is_refused(tmp_path):
    from pegref.analysis.seeded import SeedError, defaults
    with pytest.raises(SeedError, match="no header"):
        defaults(["fclk_mhz=1.0"], tmp_path / "header.spice")


def test_root_stands_for_the_working_folder(tmp_path, monkeypatch):
    from pegref.analysis.seeded import compose
    monkeypatch.chdir(tmp_path)
    deck = compose("title", ["header.spice"], ['.model c d_cosim simulation="$ROOT/build/c.so"'])
    assert f'simulation="{tmp_path}/build/c.so"' in deck
    assert "$ROOT" not in deck
