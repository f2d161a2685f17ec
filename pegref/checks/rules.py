import argparse
import os
import sys

from pegref.checks import latchup, matching, netlist, wide_space
from pegref.checks.layout import CheckError, load


def measure(gds, pins_path, netlist_path):
    """The four figures, with lines of detail for the log."""
    pins = matching.read_pins(pins_path)
    layout, cell = load(gds, pins.cell)
    devices = netlist.read(netlist_path, cell.name)
    detail = [f"cell {cell.name}: {len(devices)} devices in the netlist, "
              f"{len(pins.dummies)} dummies and {len(pins.rings)} rings in the pin list"]

    # LU.b
    worst = latchup.lu_b(layout, cell)
    detail.append(f"LU.b: worst N+ active at ({worst.at_um[0]:.3f}, {worst.at_um[1]:.3f}) um "
                  f"is {worst.distance_um:.4f} um from a substrate tie")

    # WIDE-LINE SPACE
    tightest, readings = wide_space.margin(layout, cell)
    for reading in readings:
        if reading.space_um is None:
            detail.append(f"{reading.rule.name}: {reading.wide_lines} wide lines, no space within "
                          f"{reading.rule.space_um + wide_space.SEARCH_UM:.3f} um")
        else:
            detail.append(f"{reading.rule.name}: {reading.wide_lines} wide lines, tightest space "
                          f"{reading.space_um:.4f} um at ({reading.at_um[0]:.3f}, {reading.at_um[1]:.3f}) um, "
                          f"rule {reading.rule.space_um} um")

    # DUMMIES
    in_layout = matching.absent_in_layout(layout, cell, pins.dummies)
    in_netlist = matching.absent_in_netlist(devices, pins.dummies)
    for dummy in in_layout:
        detail.append(f"dummy {dummy.device} at ({dummy.center_um[0]}, {dummy.center_um[1]}) um: no body in the GDS")
    for (model, net), count in sorted(in_netlist.items()):
        detail.append(f"dummies {model} on {net}: {count} fewer in the netlist than in the pin list")
    if not pins.dummies:
        detail.append("the pin list records no dummy")
    missing = max(len(in_layout), sum(in_netlist.values()))

    # RINGS
    gaps = matching.ring_gaps(layout, cell, pins.rings)
    for ring, count in zip(pins.rings, gaps):
        if count:
            noun = "gap" if count == 1 else "gaps"
            detail.append(f"{ring.kind} ring on {ring.net} inside {list(ring.inner_um)} um: {count} {noun}")
    if not pins.rings:
        detail.append("the pin list records no ring")

    figures = [
        ("lu_b_worst_um", f"{worst.distance_um:.4f}"),
        ("wide_space_margin_um", f"{tightest.margin_um:.4f}"),
        ("missing_dummies", str(missing)),
        ("ring_gaps", str(sum(gaps))),
    ]
    return figures, detail


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="LU.b distance, wide-line space margin, missing dummies and ring gaps of one cell.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--pins", required=True, help="the cell's pin list (JSON)")
    parser.add_argument("--netlist", help="extracted netlist (default: $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)

    netlist_path = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    try:
        if not netlist_path:
            raise CheckError("no netlist: pass --netlist or set SIGNOFF_NETLIST")
        figures, detail = measure(args.gds, args.pins, netlist_path)
    except CheckError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2
    for line in detail:
        print(f"rules: {line}", file=sys.stderr)
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
