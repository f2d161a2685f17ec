import os
import re
import shutil
import subprocess

import pytest

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"


def run_deck(folder, bench, header, netlists, init=(), timeout=120):
    """A bench on given netlists the way signoff frames a deck; every printed figure as a list of values.

    init adds lines to the start-up file, as signoff's [spice] init does.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed to run the bench")
    shutil.copy(f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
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
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M):
        figures.setdefault(name, []).append(float(value))
    return result, figures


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
