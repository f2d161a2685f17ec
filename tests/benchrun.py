import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"
KIT_INIT = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/.spiceinit"
ROOT = pathlib.Path(__file__).resolve().parent.parent


def printed(text):
    """Every "name = number" line of ngspice's output, as lists of values by name."""
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, flags=re.M):
        figures.setdefault(name, []).append(float(value))
    return figures


def run_deck(folder, bench, header, netlists, init=(), timeout=120):
    """A bench on given netlists the way signoff frames a deck; every printed figure as a list of values.

    init adds lines to the start-up file, as signoff's [spice] init does.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed to run the bench")
    shutil.copy(KIT_INIT, folder)
    if init:
        with open(folder / ".spiceinit", "a") as start:
            start.write("\n".join(["", *init, ""]))
    title, *body = open(bench).read().splitlines()
    # print full precision, as signoff's runs do, so the hand comparisons can be tight
    body = [line + ("\nset numdgt=10" if line.strip() == ".control" else "") for line in body]
    (folder / "run.sp").write_text("\n".join([title] + header + netlists + body) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=timeout)
    return result, printed(result.stdout)


def kit_osdi_lines():
    """The kit start-up file's osdi lines, with the kit's path written out."""
    lines = []
    for line in open(KIT_INIT).read().splitlines():
        if line.split()[:1] == ["osdi"]:
            path = line.split(None, 1)[1].strip().strip("'\"")
            lines.append("osdi " + path.replace("$PDK_ROOT", PDK_ROOT).replace("$PDK", "ihp-sg13g2"))
    assert lines, f"no osdi line in {KIT_INIT}"
    return lines


def start_up_folder(folder, init=(), osdi=True):
    """A folder holding a start-up file like signoff's own: one thread, full precision, osdi lines, then init."""
    folder.mkdir(exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += kit_osdi_lines() if osdi else []
    (folder / ".spiceinit").write_text("\n".join([*lines, *init]) + "\n")
    return folder


def run_seeded(folder, seed, bench, header, netlists, init=(), post=None, osdi=True, extra=None, unset=(),
               arguments=(), timeout=900):
    """A bench through pegref.analysis.seeded, framed as signoff frames a command bench.

    folder becomes $SIGNOFF_DIR and holds header.spice, cells.spice and the runs; the start-up file goes in
    folder/spice. extra adds variables to the environment and unset removes some. Returns the finished process and
    the figures printed on stdout. arguments go to the driver's command line.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed to run the bench")
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    (folder / "cells.spice").write_text("\n".join(netlists) + "\n")
    start = start_up_folder(folder / "spice", init, osdi)

    # drop anything a surrounding signoff run may have set
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_") and key != "SPICE_USERINIT_DIR"}
    environment.update(PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT, SPICE_USERINIT_DIR=str(start),
                       SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                       SIGNOFF_DIR=str(folder), **(extra or {}))
    for name in unset:
        del environment[name]
    command = [sys.executable, "-m", "pegref.analysis.seeded", str(seed), str(bench), *arguments]
    if post is not None:
        command += ["--post", post]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=timeout)
    return result, printed(result.stdout)


def patched_rtl(folder, patch):
    """A copy of rtl/bandgap_ctrl.v under folder/rtl, with a patch of tests/cases/rtl applied when one is named."""
    (folder / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "bandgap_ctrl.v", folder / "rtl")
    if patch:
        done = subprocess.run(["git", "apply", str(ROOT / "tests" / "cases" / "rtl" / f"{patch}.patch")],
                              cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
    return folder / "rtl" / "bandgap_ctrl.v"


def planted(folder, bench, lines=(), replace=()):
    """A test copy of a bench: (old, new) line replacements, then lines added just before .control."""
    text = open(bench).read()
    for old, new in replace:
        pattern = rf"^{re.escape(old)}$"
        text, count = re.subn(pattern, lambda match: new, text, flags=re.M)
        assert count == 1, f"{old!r} is not one line of {bench}"
    text, count = re.subn(r"^\.control$", lambda match: "\n".join([*lines, ".control"]), text, flags=re.M)
    assert count == 1
    copy = folder / "planted.sp"
    copy.write_text(text)
    return copy


def strengths(netlist, models=("sg13_hv_nmos", "sg13_hv_pmos")):
    """Sum of m W/L per drain net of a subcircuit; the kit's w already spans every finger."""
    text = re.sub(r"\n\+", " ", netlist)
    totals = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX" or not any(model in words for model in models):
            continue
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        width, length = (float(sizes[key].rstrip("u")) for key in ("w", "l"))
        totals[words[1]] = totals.get(words[1], 0.0) + float(sizes.get("m", 1)) * width / length
    return totals
