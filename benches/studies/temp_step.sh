#!/usr/bin/env bash
# Usage: benches/studies/temp_step.sh RUN_FOLDER [STEP...]
# RUN_FOLDER is a folder of a temp run that signoff sim left, such as build/signoff/bandgap.sim.temp/spec/temp/typical;
# its header (corner, supply, seed, trim target) and schematic netlist are reused. The temp bench's driver runs once
# for each STEP in C (1, 2.5 and 5 by default), each in a folder of its own beside the run, and the study prints the
# chosen code, the drift, both extrema and the curve's time for each, to compare the 5 C chain of the drift rows
# with a 1 C one.
set -euo pipefail
cd "$(dirname "$0")/../.."
source benches/studies/study_folder.sh

[ $# -gt 0 ] || { echo "usage: benches/studies/temp_step.sh RUN_FOLDER [STEP...]" >&2; exit 1; }
run=$(run_folder "$1")
shift
steps=("$@")
[ ${#steps[@]} -gt 0 ] || steps=(1 2.5 5)
temp=$(sed -n 's/^\.temp \([-0-9.e+]*\)$/\1/p' "$run/header.spice")
[ -n "$temp" ] || { echo "temp_step: no .temp line in $run/header.spice" >&2; exit 1; }

for step in "${steps[@]}"; do
    study="$run.step$step"
    study_folder "$study"
    SIGNOFF_HEADER="$run/header.spice" SIGNOFF_NETLIST="$run/cells.spice" SIGNOFF_DIR="$study" \
        SIGNOFF_TEMP="$temp" .venv/bin/python -m pegref.analysis.tempbench benches/bandgap/powerup.sp \
        benches/bandgap/temp_point.sp benches/bandgap/temp.sp benches/bandgap/temp_measure.sp --step "$step" \
        >"$study/study.out" 2>"$study/study.err" || { cat "$study/study.err" >&2; exit 1; }
    curve=$(sed -n 's/^tempbench: curve: \([0-9.]*\) s.*/\1/p' "$study/study.err")
    echo "== step $step C: $(grep -E '^(trim_code|drift_ppm) = ' "$study/study.out" | tr '\n' ' ')" \
         "$(tr -s ' \n' ' ' <"$study/extrema.txt")curve ${curve} s"
done
