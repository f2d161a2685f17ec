import argparse
import concurrent.futures
import dataclasses
import datetime
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from pegref.analysis.seeded import FAILED  # noqa: E402

DECK = ROOT / "benches" / "bandgap" / "startup.sp"
SEED = "benches/bandgap/powerup.sp"
NETLIST = ROOT / "build" / "netlist" / "bandgap.spice"
CONFIG = ROOT / "signoff" / "bandgap.toml"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice"

# VARIANTS
STEP_CONTROL = ".option trtol=1"
VARIANTS = {  # the line put in place of STEP_CONTROL, None to drop it
    "trapezoidal": None,
    "trtol=1": STEP_CONTROL,
    "gear": ".option method=gear",
    "reltol=1e-6": ".option reltol=1e-6",
}
LEGEND = {
    "trapezoidal": f"{STEP_CONTROL} removed, ngspice's default (trapezoidal, trtol=7)",
    "trtol=1": f"{STEP_CONTROL} kept, the committed deck",
    "gear": f"{STEP_CONTROL} replaced by .option method=gear",
    "reltol=1e-6": f"{STEP_CONTROL} replaced by .option reltol=1e-6",
}
REFERENCE = "trapezoidal"

# FIGURES
FIGURES = ("vref_op", "off_error_mv", "on_error_mv", "settle_off_us", "settle_on_us")
SETTLING = ("settle_off_us", "settle_on_us")


class StudyError(RuntimeError):
    """A study that cannot be run as asked."""


@dataclasses.dataclass
class Run:
    corner: str
    vdd: float
    variant: str
    figures: dict
    finished: bool
    attempt: str = ""
    failure: str = ""
    elapsed: float = 0.0

    @property
    def point(self):
        return f"{self.corner} {self.vdd:g} V"


# DECK
def variant_decks(path):
    """The deck's text in every variant; it must hold exactly one STEP_CONTROL line."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"no deck {path}")
    lines = path.read_text().splitlines()
    found = [number for number, line in enumerate(lines) if " ".join(line.split()).lower() == STEP_CONTROL]
    if len(found) != 1:
        raise StudyError(f"{path} holds {len(found)} '{STEP_CONTROL}' lines, not exactly one, so the variants "
                         "would not differ from the committed deck by that line alone")
    index = found[0]
    decks = {}
    for variant, replacement in VARIANTS.items():
        middle = [] if replacement is None else [replacement]
        decks[variant] = "\n".join(lines[:index] + middle + lines[index + 1:]) + "\n"
    return decks


# FRAMING
def configuration(path=CONFIG):
    """Corners, supplies and the [spice] table of the signoff configuration and its limits file."""
    table = tomllib.loads(pathlib.Path(path).read_text())
    limits = tomllib.loads((ROOT / table["include"]).read_text())
    corners = limits.get("corner", [])
    supplies = set()
    for spec in limits.get("spec", []) + table.get("spec", []):
        if spec.get("figure", "").startswith("startup."):
            supplies.update(spec.get("at", {}).get("vdd", []))
    if not corners or not supplies:
        raise StudyError(f"{path} gives no corner or no supply for the startup bench")
    return corners, sorted(supplies), table.get("spice", {})


def header_lines(corner, vdd, spice):
    models = f"{KIT}/models"
    return [
        f"* {corner['name']} vdd={vdd}",
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{corner['process']}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed=1 {spice.get('options', '')}".rstrip(),
        f".temp {corner['temp']}",
        f".param vdd={vdd}",
        *(f'.include "{ROOT / include}"' for include in spice.get("include", [])),
    ]


def start_up_lines(spice):
    """signoff's own start-up file: one thread, full precision, the kit's OSDI models, then [spice] init."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for line in pathlib.Path(KIT, ".spiceinit").read_text().splitlines():
        words = line.split(None, 1)
        if words[:1] == ["osdi"]:
            path = words[1].strip().strip("'\"").replace("$PDK_ROOT", PDK_ROOT).replace("$PDK", "ihp-sg13g2")
            lines.append(f"osdi {path}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return lines + list(spice.get("init", []))


# LOGS
def printed(text):
    """The first value of every "name = number" line."""
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, flags=re.M):
        try:
            figures.setdefault(name, float(value))
        except ValueError:
            continue
    return figures


def has_figures(figures):
    return all(name in figures and math.isfinite(figures[name]) for name in FIGURES)


def failure_line(text):
    """ngspice's first failure line, led by the analysis it stopped: operating point, from off or from on."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if FAILED.search(line):
            before = "\n".join(lines[:number])
            if not re.search(r"^vref_op = ", before, flags=re.M):
                stage = "operating point"
            elif not re.search(r"^off_error_mv = ", before, flags=re.M):
                stage = "from off"
            else:
                stage = "from on"
            return f"{stage}: {' '.join(line.split())}"
    return ""


# RUNS
def run(corner, vdd, variant, deck, folder, netlist, spice):
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("\n".join(header_lines(corner, vdd, spice)) + "\n")
    (folder / "cells.spice").write_text(netlist)
    (folder / ".spiceinit").write_text("\n".join(start_up_lines(spice)) + "\n")
    bench = folder / "startup.sp"
    bench.write_text(deck)

    # drop anything a surrounding signoff run may have set
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_") and key != "SPICE_USERINIT_DIR"}
    environment.update(PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT, SPICE_USERINIT_DIR=str(folder),
                       SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                       SIGNOFF_DIR=str(folder))
    command = [sys.executable, "-m", "pegref.analysis.seeded", SEED, str(bench)]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    elapsed = time.monotonic() - start
    (folder / "command.log").write_text(result.stdout + result.stderr)

    attempts = re.findall(r"^seeded: attempt (\d+) .* ran$", result.stderr, flags=re.M)
    figures = printed(result.stdout)
    finished = result.returncode == 0 and has_figures(figures)
    outcome = Run(corner["name"], vdd, variant, figures, finished, attempts[0] if attempts else "", "", elapsed)
    if finished:
        return outcome

    # the first attempt is the one signoff's run stands on, so its log gives the partial figures and the cause
    first = folder / "bench1.log"
    text = first.read_text() if first.is_file() else ""
    outcome.figures = printed(text)
    seed_log = folder / "seed.log"
    outcome.failure = (failure_line(text) or (failure_line(seed_log.read_text()) if seed_log.is_file() else "")
                       or next(iter(result.stderr.strip().splitlines()[-1:]), f"returned {result.returncode}"))
    return outcome


# DIFFERENCES
def largest_difference(reference, values):
    """(variant, difference, percent) of the value farthest from reference; values maps a variant to its value."""
    if not values:
        return None
    variant = max(values, key=lambda name: abs(values[name] - reference))
    difference = values[variant] - reference
    percent = 100 * difference / reference if reference else math.nan
    return variant, difference, percent


def difference_rows(runs):
    rows = []
    points = list(dict.fromkeys((run.corner, run.vdd) for run in runs))
    for corner, vdd in points:
        at_point = {run.variant: run for run in runs if (run.corner, run.vdd) == (corner, vdd)}
        reference = at_point.get(REFERENCE)
        if reference is None or not reference.finished:
            continue
        for figure in SETTLING:
            values = {variant: run.figures[figure] for variant, run in at_point.items()
                      if variant != REFERENCE and run.finished}
            largest = largest_difference(reference.figures[figure], values)
            if largest is not None:
                rows.append((reference.point, figure, reference.figures[figure], *largest))
    return rows


# OUTPUT
def number(value, digits=7):
    return "-" if value is None or not math.isfinite(value) else f"{value:.{digits}g}"


def table(heads, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(heads, *rows)]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(heads, widths)).rstrip(),
             "  ".join("-" * width for width in widths)]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines)


def provenance():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    state = commit.stdout.strip() or "unknown"
    if status.stdout.strip():
        state += " with uncommitted changes"
    version = subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout
    found = re.search(r"ngspice-\S+", version)
    return state, found.group(0) if found else "ngspice of unknown version"


def report(runs, jobs):
    state, version = provenance()
    lines = [f"Startup bench {DECK.relative_to(ROOT)} in four variants of its transient step control",
             f"Run on {datetime.date.today().isoformat()} at commit {state}, {version}, {jobs} runs at a time",
             "",
             "VARIANTS",
             table(("variant", "deck"), list(LEGEND.items())),
             "",
             "RUNS",
             "Elapsed seconds cover the seed run and every attempt of the seeded driver."]
    rows = []
    for run in runs:
        figures = [number(run.figures.get(name)) for name in FIGURES]
        rows.append((run.point, run.variant, "yes" if run.finished else "no", run.attempt or "-", *figures,
                     f"{run.elapsed:.0f}", run.failure))
    lines.append(table(("point", "variant", "finished", "attempt", *FIGURES, "elapsed_s", "failure"), rows))

    lines += ["", f"SETTLING AGAINST {REFERENCE.upper()}",
              "Largest difference of a finished variant from the trapezoidal run at the same point."]
    differences = [(point, figure, number(value), variant, f"{difference:+.4g}",
                    "-" if math.isnan(percent) else f"{percent:+.3g}")
                   for point, figure, value, variant, difference, percent in difference_rows(runs)]
    lines.append(table(("point", "figure", "trapezoidal_us", "largest_from", "difference_us", "percent"), differences)
                 if differences else "No point where the trapezoidal run and another variant finished.")

    lines += ["", "COST", "Elapsed seconds summed over the points."]
    cost = []
    for variant in VARIANTS:
        own = [run for run in runs if run.variant == variant]
        cost.append((variant, f"{sum(run.finished for run in own)} of {len(own)}",
                     f"{sum(run.elapsed for run in own):.0f}"))
    lines.append(table(("variant", "finished", "elapsed_s"), cost))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="The startup bench with four transient step controls.")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at a time (4)")
    parser.add_argument("--keep", type=pathlib.Path, help="folder for the run folders, kept after the study")
    args = parser.parse_args(argv)

    try:
        if args.jobs < 1:
            raise StudyError("--jobs must be at least 1")
        decks = variant_decks(DECK)
        if not NETLIST.is_file():
            raise StudyError(f"no netlist {NETLIST.relative_to(ROOT)}, run make first")
        netlist = NETLIST.read_text()
        corners, supplies, spice = configuration()
        points = [(corner, vdd) for corner in corners for vdd in supplies]
        if args.keep is not None and args.keep.exists() and any(args.keep.iterdir()):
            raise StudyError(f"{args.keep} is not empty")
    except (StudyError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"startup_integration: {error}", file=sys.stderr)
        return 1

    # RUNS
    with tempfile.TemporaryDirectory(prefix="startup_integration_") as scratch:
        base = args.keep if args.keep is not None else pathlib.Path(scratch)
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = []
            for corner, vdd in points:
                for variant, deck in decks.items():
                    folder = base / f"{corner['name']}_vdd_{vdd:g}" / re.sub(r"\W", "_", variant)
                    futures.append(pool.submit(run, corner, vdd, variant, deck, folder, netlist, spice))
            runs = [future.result() for future in futures]

    sys.stdout.write(report(runs, args.jobs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
