import os
import re
import shutil
import subprocess

import pytest

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"


def run_deck(folder, bench, header, netlists):
    """A bench on given netlists the way signoff frames a deck; every printed figure as a list of values."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed to run the bench")
    shutil.copy(f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    title, *body = open(bench).read().splitlines()
    # print full precision, as signoff's runs do, so the hand comparisons can be tight
    body = [line + ("\nset numdgt=10" if line.strip() == ".control" else "") for line in body]
    (folder / "run.sp").write_text("\n".join([title] + header + netlists + body) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M):
        figures.setdefault(name, []).append(float(value))
    return result, figures
