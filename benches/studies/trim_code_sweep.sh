#!/usr/bin/env bash
# Usage: benches/studies/trim_code_sweep.sh RUN_FOLDER RELTOL...
# RUN_FOLDER is a folder of a trim run that signoff sim left, such as
# build/signoff/bandgap.sim.trim/spec/trim/fast_hot_temp_27; its header and schematic netlist are reused. The study
# deck runs once for each RELTOL, in a folder of its own beside the run, and VREF and t15 at each code are printed.
set -euo pipefail
cd "$(dirname "$0")/../.."
source benches/studies/study_folder.sh

[ $# -gt 1 ] || { echo "usage: benches/studies/trim_code_sweep.sh RUN_FOLDER RELTOL..." >&2; exit 1; }
run=$(run_folder "$1")
shift

for reltol in "$@"; do
    study="$run.sweep$reltol"
    study_folder "$study"
    sed "s/^\.csparam study_reltol = .*/.csparam study_reltol = $reltol/" benches/studies/trim_code_sweep.sp \
        > "$study/study.sp"
    echo "== reltol $reltol"
    SIGNOFF_HEADER="$run/header.spice" SIGNOFF_NETLIST="$run/cells.spice" SIGNOFF_DIR="$study" \
        .venv/bin/python -m pegref.analysis.seeded benches/bandgap/powerup.sp "$study/study.sp" \
        >"$study/study.out" 2>&1 || { cat "$study/study.out" >&2; exit 1; }
    grep -E '^seeded|^[0-9]+\s' "$study/study.out" || { echo "trim_code_sweep: no rows printed" >&2; exit 1; }
done
