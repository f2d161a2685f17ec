#!/usr/bin/env bash
# Usage: benches/studies/clock_edges.sh FOLDER
# Runs benches/studies/clock_edges.sp at 0.8, 1.0 and 1.25 MHz in FOLDER and prints, for each clock, how many
# rising edges reached the digital side more than 1 ns after their time and the latest of them.
set -euo pipefail
cd "$(dirname "$0")/../.."
source benches/studies/study_folder.sh

[ $# -eq 1 ] || { echo "usage: benches/studies/clock_edges.sh FOLDER" >&2; exit 1; }

for fclk in 0.8 1.0 1.25; do
    study="$1/fclk_$fclk"
    study_folder "$study"
    sed "s/^\.param fclk_mhz = .*/.param fclk_mhz = $fclk/" benches/studies/clock_edges.sp > "$study/study.sp"
    (cd "$study" && ngspice -b study.sp > study.log 2>&1) || { cat "$study/study.log" >&2; exit 1; }
    python3 - "$study" "$fclk" <<'PYTHON'
import pathlib
import sys

folder, fclk = pathlib.Path(sys.argv[1]), float(sys.argv[2])
period = 1e-6 / fclk
for clock in ("pulse_edges", "oscillator_edges"):
    rows = [line.split() for line in (folder / f"{clock}.txt").read_text().splitlines()]
    rises = [float(row[0]) for row in rows
             if len(row) == 2 and row[1].startswith("1") and row[0][0].isdigit() and float(row[0]) > 0]
    if len(rises) < 60:
        sys.exit(f"{clock}: only {len(rises)} rising edges read at {fclk} MHz")
    late = [(time - (round(time / period - 0.5) + 0.5) * period) * 1e9 for time in rises]
    print(f"{fclk:5.2f} MHz  {clock:17s} {len(rises):3d} edges, {sum(value > 1 for value in late):3d} more than "
          f"1 ns late, latest {max(late):6.2f} ns")
PYTHON
done
