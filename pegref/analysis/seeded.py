"""Run a bench deck from a full .nodeset of a settled power-up.

ngspice 45 finds no operating point of the bandgap from scratch at most corners: Newton, gmin and source stepping
all fail on the amplifier's output node and the rppd segments' inner nodes, and source stepping stalls below 0.2 V
of supply, where every device is off. A transient from a supply ramp settles at every corner, and an operating point
started from a .nodeset of the settled state converges. So a command bench runs two decks: the seed deck, whose
control script ends in `wrdata seed.dat all` with wr_vecnames and wr_singlescale set, and then the bench deck with
every node voltage of the table, averaged over its time span, as a .nodeset. The nodesets only choose where Newton
starts, so the bench's operating points are solved as in any other deck, and a failed one still voids the run (the
fallback stays off).

Should an analysis still fail, the bench deck runs again from the seed's last point instead of its mean, and then with
each of a fixed list of stepping options in turn, and the first run in which no analysis fails gives the figures.
Which start converges changes with the last digits of the seed. Every attempt solves the same equations at the same
tolerances, and the log names the one that ran.
"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

SEED_TABLE = "seed.dat"

# STEPPING OPTIONS, TRIED IN THIS ORDER
ATTEMPTS = (
    "gminsteps=1",  # ngspice's default: dynamic and true gmin stepping, then source stepping
    "gminsteps=50",  # spice3 gmin stepping, then source stepping
    "gminsteps=0",  # source stepping alone
)

# ngspice reports a failed analysis in these words and still exits 0 in batch mode. A d_cosim library that does not
# load leaves its outputs at zero and the transient runs on, so that counts as a failure too.
FAILED = re.compile(r"simulation\(s\) aborted|DC solution failed|doAnalyses:|Simulation interrupted|"
                    r"incomplete or empty netlist|no simulations run|failed to load simulation binary|"
                    r"Cannot open shared library", re.IGNORECASE)


class SeedError(RuntimeError):
    """A seed or bench run that cannot be used."""


def read_deck(path):
    """Title line and body of a plain ngspice deck."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SeedError(f"no deck {path}")
    lines = path.read_text(encoding="utf-8").splitlines()
    if not lines or not lines[0].strip():
        raise SeedError(f"{path} has no title line")
    if not any(line.strip().lower() == ".end" for line in lines):
        raise SeedError(f"{path} has no .end line")
    return lines[0], lines[1:]


def compose(title, includes, body):
    """A deck in the run folder. $ROOT stands for the project's root, where signoff starts the command, as it does
    in a deck that signoff runs itself (the d_cosim library of the cosim bench)."""
    root = str(pathlib.Path.cwd())
    body = [line.replace("$ROOT", root) for line in body]
    return "\n".join([title, *(f".include {path}" for path in includes), *body]) + "\n"


def seed_nodes(path, last=False, scale="time"):
    """Node voltages of a wrdata table written with wr_vecnames and wr_singlescale, averaged over its time span,
    or those of its last point.

    A settled seed reads its last point. A loop that rings, as with a shrunk Miller capacitor, reads near the
    middle of its swing, from where Newton still reaches the operating point. Device-internal nodes (names with #)
    and branch currents are left out, since ngspice creates those after it reads the .nodeset lines.

    The scale is time for a transient; a dc sweep's table (scale temp-sweep, say) is read at its last point only,
    since an average over a sweep is no state of the circuit."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SeedError(f"no seed table {path}")
    rows = [line.split() for line in path.read_text(encoding="ascii", errors="replace").splitlines() if line.strip()]
    if len(rows) < 2:
        raise SeedError(f"{path} holds no point")
    names = rows[0]
    if names[0] != scale:
        raise SeedError(f"{path} does not start with the {scale} scale (wr_vecnames unset, or another analysis)")
    if scale != "time" and not last:
        raise SeedError(f"{path} is a {scale} table, which is read at its last point only")
    # wrdata's "all" writes the scale once more as a vector; a copy before every vector means wr_singlescale was unset
    if names.count(scale) > 2:
        raise SeedError(f"{path} repeats the {scale} scale {names.count(scale)} times (wr_singlescale unset?)")
    table = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise SeedError(f"{path} line {number} has {len(row)} columns against {len(names)} names")
        values = []
        for name, field in zip(names, row):
            try:
                value = float(field)
            except ValueError:
                raise SeedError(f"{path} line {number}: {name} reads {field!r}, not a number") from None
            if not math.isfinite(value):
                raise SeedError(f"{path} line {number}: {name} reads {field}")
            values.append(value)
        table.append(values)

    times = [values[0] for values in table]
    if scale == "time" and any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SeedError(f"{path}: the time column does not rise")
    span = times[-1] - times[0]
    nodes = {}
    for column, name in enumerate(names[1:], start=1):
        if "#" in name or name == scale:
            continue
        if last:
            value = table[-1][column]
        elif span > 0:
            area = sum((times[row + 1] - times[row]) * (table[row][column] + table[row + 1][column]) / 2
                       for row in range(len(table) - 1))
            value = area / span
        else:
            value = table[0][column]
        match = re.fullmatch(r"v\((.+)\)", name)
        nodes[match.group(1) if match else name] = value
    if not nodes:
        raise SeedError(f"{path} holds no node voltage")
    return nodes


def nodeset_lines(nodes):
    return [f".nodeset v({name})={value:.12g}" for name, value in nodes.items()]


def run(deck, folder, log):
    """ngspice -b on one deck in the run folder; its whole output, or SeedError when an analysis failed."""
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    failed = [line.strip() for line in output.splitlines() if FAILED.search(line)]
    if result.returncode != 0 or failed:
        reason = failed[0] if failed else f"ngspice returned {result.returncode}"
        raise SeedError(f"{deck.name}: {reason} (see {log})")
    return output


def defaults(pairs, header):
    """.param lines for each NAME=VALUE that the header does not set. signoff writes a parameter of a row's `at` into
    the header, and a deck's own .param of the same name would override it, since ngspice keeps the last one."""
    header = pathlib.Path(header)
    if not header.is_file():
        raise SeedError(f"no header {header}")
    text = header.read_text(encoding="utf-8", errors="replace")
    lines = []
    for pair in pairs:
        name, separator, value = pair.partition("=")
        name, value = name.strip(), value.strip()
        if not separator or not re.fullmatch(r"[A-Za-z_]\w*", name) or not value:
            raise SeedError(f"default {pair!r} is not NAME=VALUE")
        try:
            float(value)
        except ValueError:
            raise SeedError(f"default {pair!r} has no number") from None
        if not re.search(rf"^\s*\.param\s+{name}\s*=", text, re.IGNORECASE | re.MULTILINE):
            lines.append(f".param {name}={value}")
    return lines


def environment():
    """The run folder and the header and netlist includes that signoff gives a command bench."""
    found = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST", "DIR")}
    missing = [name for name, value in found.items() if not value]
    if missing:
        raise SeedError(f"not run by signoff: SIGNOFF_{', SIGNOFF_'.join(missing)} unset")
    return pathlib.Path(found["DIR"]), [found["HEADER"], found["NETLIST"]]


def seed(deck, folder, includes):
    """Run the seed deck and write seed.inc (its mean) and seed_last.inc (its last point) in the run folder."""
    title, body = read_deck(deck)
    seed_deck = folder / "seed.sp"
    seed_deck.write_text(compose(title, includes, body))
    table = folder / SEED_TABLE
    table.unlink(missing_ok=True)
    run(seed_deck, folder, folder / "seed.log")
    nodes = seed_nodes(table)
    (folder / "seed.inc").write_text("\n".join(nodeset_lines(nodes)) + "\n")
    (folder / "seed_last.inc").write_text("\n".join(nodeset_lines(seed_nodes(table, last=True))) + "\n")
    print(f"seeded: {len(nodes)} node voltages from {deck}", file=sys.stderr)


def attempt(deck, folder, includes, starts, stem, source_first=False, lines=()):
    """Run a deck from each start (a name and its .nodeset file) under each stepping option in turn, and return
    the output of the first run in which no analysis failed. lines go before the deck's body (parameters that a
    driver sets). The decks and logs are stem1.sp, stem1.log and so on."""
    title, body = read_deck(deck)
    failures = []
    order = [ATTEMPTS[-1], *ATTEMPTS[:-1]] if source_first else ATTEMPTS
    attempts = [(options, start) for options in order for start in starts]
    for number, (options, start) in enumerate(attempts, start=1):
        bench_deck = folder / f"{stem}{number}.sp"
        bench_deck.write_text(compose(title, [*includes, str(starts[start])],
                                      [f".option {options}", *lines, *body]))
        try:
            output = run(bench_deck, folder, folder / f"{stem}{number}.log")
        except SeedError as error:
            failures.append(str(error))
            print(f"seeded: {stem} attempt {number} ({options}, {start} seed) failed: {error}", file=sys.stderr)
            continue
        print(f"seeded: {stem} attempt {number} ({options}, {start} seed) ran", file=sys.stderr)
        return output
    raise SeedError(f"every attempt failed ({deck}): {'; '.join(failures)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pegref.analysis.seeded", description=__doc__.splitlines()[0])
    parser.add_argument("seed", help="deck that settles the block and writes seed.dat")
    parser.add_argument("bench", help="bench deck run from the seed's node voltages")
    parser.add_argument("--source-first", action="store_true",
                        help="try source stepping alone before the default stepping, for a bench whose operating "
                        "points reach source stepping anyway after gmin stepping has failed")
    parser.add_argument("--default", action="append", default=[], metavar="NAME=VALUE",
                        help="a bench parameter's value where the header does not set it (a row without that "
                        "parameter in its `at`); may be given more than once")
    parser.add_argument("--post", help="shell command run after the bench in the project's root, as signoff's post "
                        "for a deck (signoff takes no post with a command); its figures follow the bench's")
    args = parser.parse_args(argv)

    try:
        folder, includes = environment()
        lines = defaults(args.default, includes[0])
        seed(args.seed, folder, includes)

        # BENCH
        starts = {"mean": folder / "seed.inc", "last": folder / "seed_last.inc"}
        output = attempt(args.bench, folder, includes, starts, "bench", source_first=args.source_first,
                         lines=lines)
    except SeedError as error:
        print(f"seeded: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(output)
    sys.stdout.flush()
    return post(args.post, "seeded")


def post(command, prefix):
    """Run a bench's post command in the project's root and pass its output on; 1 if it fails, else 0."""
    if not command:
        return 0
    result = subprocess.run(command, shell=True, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        print(f"{prefix}: post command returned {result.returncode}: {command}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
