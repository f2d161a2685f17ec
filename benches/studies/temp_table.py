"""Print VREF of the temp bench's curves at every 15 C as an rst table, one column a run folder.

    PYTHONPATH=. .venv/bin/python benches/studies/temp_table.py build/signoff/bandgap.sim.temp/spec/temp/{typical,slow_cold,fast_hot}
"""

import pathlib
import sys

from pegref.analysis.tempbench import join, read_half

TEMPERATURES = range(-40, 126, 15)


def curve(folder):
    folder = pathlib.Path(folder)
    temperature, vref, _, _ = join(read_half(folder / "temp_hot.dat"), read_half(folder / "temp_cold.dat"), 5.0)
    return dict(zip((round(value, 6) for value in temperature), vref))


def main(folders):
    curves = [curve(folder) for folder in folders]
    names = [pathlib.Path(folder).name for folder in folders]
    rule = "  ".join(["=" * 8] + ["=" * 12] * len(names))
    print(rule)
    print("  ".join(["temp (C)"] + [f"{name:<12}" for name in names]).rstrip())
    print(rule)
    for temperature in TEMPERATURES:
        print("  ".join([f"{temperature:<8}"] + [f"{found[float(temperature)]:<12.7f}" for found in curves]).rstrip())
    print(rule)


if __name__ == "__main__":
    main(sys.argv[1:])
