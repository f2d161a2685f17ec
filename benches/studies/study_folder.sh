# Sourced by the study scripts. study_folder FOLDER makes an empty run folder with the kit's start-up file, one
# thread, and the transient fallback off as in the bandgap configuration. run_folder PATH prints the absolute path of
# a run folder that signoff sim left, or fails when it holds no header and netlist.
export PDK=ihp-sg13g2

study_folder() {
    rm -rf "$1"
    mkdir -p "$1"
    cp "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$1/"
    printf 'set num_threads=1\noptran 1 1 1 0 10u 0\n' >> "$1/.spiceinit"
}

run_folder() {
    [ -f "$1/header.spice" ] && [ -f "$1/cells.spice" ] || { echo "$1 is no run folder of signoff sim" >&2; return 1; }
    realpath "$1"
}
