#!/usr/bin/env bash
# Usage: benches/studies/temp_step.sh RUN_FOLDER [STEP...]
# RUN_FOLDER is a folder of a temp run that signoff sim left, such as build/signoff/bandgap.sim.temp/spec/temp/typical;
# its header (corner, supply, seed, trim target) and schematic netlist are reused. The temp bench's driver runs once
# for each STEP in C (1, 2.5 and 5 by default), each in a folder of its own beside the run, and the study prints the
# chosen code, the drift, both extrema and the curve's time for each, to compare the 5 C chain of the drift rows
# with a 1 C one.
set -euo pipefail
cd "$(dirname "$0")/../.."

[ $# -gt 0 ] || { echo "usage: benches/studies/temp_step.sh RUN_FOLDER [STEP...]" >&2; exit 1; }
run=$(realpath "$1")
shift
steps=("$@")
[ ${#steps[@]} -gt 0 ] || steps=(1 2.5 5)
[ -f "$run/header.spice" ] && [ -f "$run/cells.spice" ] || { echo "temp_step: $run is no temp run folder" >&2; exit 1; }
temp=$(sed -n 's/^\.temp \([-0-9.e+]*\)$/\1/p' "$run/header.spice")
[ -n "$temp" ] || { echo "temp_step: no .temp line in $run/header.spice" >&2; exit 1; }
export PDK=ihp-sg13g2

for step in "${steps[@]}"; do
    study="$run.step$step"
    rm -rf "$study"
    mkdir -p "$study"
    # the kit's start-up file, one thread, and the transient fallback off as in the bandgap configuration
    cp "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$study/"
    printf 'set num_threads=1\noptran 1 1 1 0 10u 0\n' >> "$study/.spiceinit"
    SIGNOFF_HEADER="$run/header.spice" SIGNOFF_NETLIST="$run/cells.spice" SIGNOFF_DIR="$study" \
        SIGNOFF_TEMP="$temp" .venv/bin/python -m pegref.analysis.tempbench benches/bandgap/powerup.sp \
        benches/bandgap/temp_point.sp benches/bandgap/temp.sp benches/bandgap/temp_measure.sp --step "$step" \
        >"$study/study.out" 2>"$study/study.err" || { cat "$study/study.err" >&2; exit 1; }
    curve=$(sed -n 's/^tempbench: curve: \([0-9.]*\) s.*/\1/p' "$study/study.err")
    echo "== step $step C: $(grep -E '^(trim_code|drift_ppm) = ' "$study/study.out" | tr '\n' ' ')" \
         "$(tr -s ' \n' ' ' <"$study/extrema.txt")curve ${curve} s"
done
