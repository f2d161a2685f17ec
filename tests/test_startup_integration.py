import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "studies" / "startup_integration.py"
DECK = """bandgap: stand-in
vdda vdda 0 1
{lines}
.control
tran 0.1u 1u
.endc
.end
"""


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("startup_integration", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def written(folder, lines):
    path = folder / "startup.sp"
    path.write_text(DECK.format(lines="\n".join(lines)))
    return path


# DECK CHECK
def test_one_step_control_line_gives_every_variant(study, tmp_path):
    decks = study.variant_decks(written(tmp_path, [".option trtol=1"]))
    assert list(decks) == list(study.VARIANTS)
    assert ".option" not in decks["trapezoidal"]
    assert ".option trtol=1\n" in decks["trtol=1"]
    assert ".option method=gear\n" in decks["gear"] and "trtol" not in decks["gear"]
    assert ".option reltol=1e-6\n" in decks["reltol=1e-6"] and "trtol" not in decks["reltol=1e-6"]


@pytest.mark.parametrize("lines", [[], [".option trtol=1", ".option trtol=1"]], ids=["none", "two"])
def test_deck_without_exactly_one_line_is_refused(study, tmp_path, lines):
    with pytest.raises(study.StudyError, match=f"holds {len(lines)} "):
        study.variant_decks(written(tmp_path, lines))


def test_missing_deck_is_refused(study, tmp_path):
    with pytest.raises(study.StudyError, match="no deck"):
        study.variant_decks(tmp_path / "startup.sp")


# DIFFERENCES
@pytest.mark.parametrize("values", [{"gear": 10.5, "reltol=1e-6": 8.0}, {"reltol=1e-6": 8.0, "gear": 10.5}])
def test_largest_difference_below_reference(study, values):
    variant, difference, percent = study.largest_difference(10.0, values)
    assert variant == "reltol=1e-6"
    assert difference == pytest.approx(-2.0)
    assert percent == pytest.approx(-20.0)


@pytest.mark.parametrize("values", [{"gear": 13.0, "reltol=1e-6": 8.0}, {"reltol=1e-6": 8.0, "gear": 13.0}])
def test_largest_difference_above_reference(study, values):
    variant, difference, percent = study.largest_difference(10.0, values)
    assert variant == "gear"
    assert difference == pytest.approx(3.0)
    assert percent == pytest.approx(30.0)


def test_difference_table_skips_an_unfinished_reference(study):
    figures = {"vref_op": 1.0, "off_error_mv": 0.1, "on_error_mv": 0.1, "settle_off_us": 10.0, "settle_on_us": 5.0}
    runs = [study.Run("slow_cold", 1.65, "trapezoidal", {"vref_op": 1.0}, False),
            study.Run("slow_cold", 1.65, "gear", figures, True),
            study.Run("typical", 3.3, "trapezoidal", figures, True),
            study.Run("typical", 3.3, "gear", dict(figures, settle_off_us=9.0), True)]
    rows = study.difference_rows(runs)
    assert [row[:2] for row in rows] == [("typical 3.3 V", "settle_off_us"), ("typical 3.3 V", "settle_on_us")]
    assert rows[0][3:5] == ("gear", pytest.approx(-1.0))


# LOGS
def test_log_without_figures_is_not_finished(study):
    log = "Circuit: bandgap\ndoAnalyses: TRAN:  Timestep too small; time = 2.79e-07\ntran simulation(s) aborted\n"
    assert not study.has_figures(study.printed(log))
    assert "Timestep too small; time = 2.79e-07" in study.failure_line(log)


def test_log_with_every_figure_is_finished(study):
    names = study.FIGURES
    log = "\n".join(f"{name} = {value:.10e}" for value, name in enumerate(names, start=1))
    assert study.has_figures(study.printed(log))
    assert not study.has_figures(study.printed(log.replace("settle_on_us", "settle_on")))


def test_failure_names_the_run_from_off(study):
    log = "vref_op = 1.048\ndoAnalyses: TRAN:  Timestep too small; time = 2.79e-07\non_error_mv = 3.3e-05\n"
    assert study.failure_line(log).startswith("from off: ")
