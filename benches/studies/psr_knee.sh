#!/usr/bin/env bash
# Usage: benches/studies/psr_knee.sh RUN_FOLDER...
# Each RUN_FOLDER is a folder of a psr run that signoff sim left, such as
# build/signoff/bandgap.sim.psr/spec/psr/fast_hot_vdd_1.65_sample_17; its header (corner, supply, seed) and
# schematic netlist are reused, and the study writes into a folder of its own beside it.
set -euo pipefail
cd "$(dirname "$0")/../.."

for run in "$@"; do
    [ -f "$run/header.spice" ] && [ -f "$run/cells.spice" ] || { echo "psr_knee: $run is no psr run folder" >&2; exit 1; }
    study="$run.knee"
    rm -rf "$study"
    mkdir -p "$study"
    # the kit's start-up file, one thread, and the transient fallback off as in the bandgap configuration
    cp "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$study/"
    printf 'set num_threads=1\noptran 1 1 1 0 10u 0\n' >> "$study/.spiceinit"
    echo "== $run"
    SIGNOFF_HEADER="$PWD/$run/header.spice" SIGNOFF_NETLIST="$PWD/$run/cells.spice" SIGNOFF_DIR="$PWD/$study" \
        .venv/bin/python -m pegref.analysis.seeded benches/bandgap/powerup.sp benches/studies/psr_knee.sp |
        grep -E '^[a-z0-9_]+ = '
done
