import argparse
import ast
import json
import os
import pathlib
import subprocess
import sys
import tempfile

from pegref.blocks.bandgap.netlist import block as bandgap_block
from pegref.cells import MATRIX, PRIMITIVES, cell, make

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Blocks have a netlist of their own but no layout yet, so they stay out of the GDS and the tile.
BLOCKS = {"bandgap": bandgap_block, "bandgap_core": bandgap_block}


def module_files(module, seen=None):
    """Source files of a pegref module and of every pegref module it imports, at any depth."""
    seen = set() if seen is None else seen
    path = ROOT / pathlib.Path(*module.split("."))
    path = path / "__init__.py" if path.is_dir() else path.with_suffix(".py")
    if path in seen:
        return seen
    seen.add(path)
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        names = []
        if isinstance(node, ast.ImportFrom) and node.module and node.module.split(".")[0] == "pegref":
            names = [node.module] + [f"{node.module}.{alias.name}" for alias in node.names]
        elif isinstance(node, ast.Import):
            names = [alias.name for alias in node.names if alias.name.split(".")[0] == "pegref"]
        for name in names:
            candidate = ROOT / pathlib.Path(*name.split("."))
            if candidate.with_suffix(".py").is_file() or (candidate / "__init__.py").is_file():
                module_files(name, seen)
    return seen


def cell_sources(name):
    """Every file whose change can change a cell's layout, for make."""
    primitive, parameters = MATRIX[name]
    # The matrix module imports every primitive, but a cell reads only its parameters there.
    files = module_files(PRIMITIVES[primitive].__module__)
    # the tile gets its cells from the matrix, so its own imports miss their primitives
    if primitive == "tile":
        for child in parameters["cells"]:
            files |= {ROOT / source for source in cell_sources(child)}
    files |= {ROOT / "pegref" / "cells.py", ROOT / "pegref" / "views.py", ROOT / "scripts" / "draw_cell.py"}
    files |= module_files("pegref.blocks.bandgap.parameters")  # the bandgap's matrix points
    return sorted(str(path.relative_to(ROOT)) for path in files)


def write_views(primitive, build="build"):
    root = pathlib.Path(build)
    netlist = root / "netlist" / f"{primitive.name}.spice"
    pins = root / "pins" / f"{primitive.name}.json"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    pins.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(f"* {primitive.name}: written by pegref.views from its parameters\n" + primitive.netlist())
    pins.write_text(json.dumps(primitive.pins(), indent=1) + "\n")
    return netlist, pins


def write_block(name, build="build"):
    netlist = pathlib.Path(build) / "netlist" / f"{name}.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    text = BLOCKS[name](name).netlist()
    netlist.write_text(f"* {name}: written by pegref.views from the block's netlist code\n" + text)
    return netlist


def write_gds(primitive_kind, name, parameters, build="build", klayout="klayout"):
    """Draw the cell in KLayout, which loads the kit's PCells."""
    out = pathlib.Path(build) / "gds" / f"{name}.gds"
    spec = json.dumps({"primitive": primitive_kind, "name": name, "parameters": parameters})
    environment = dict(os.environ)
    pdk_root = environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment["KLAYOUT_PATH"] = f"{pdk_root}/ihp-sg13g2/libs.tech/klayout"
    # the kit's PCell library keeps scratch modules in TMPDIR under fixed names
    with tempfile.TemporaryDirectory() as scratch:
        environment["TMPDIR"] = scratch
        result = subprocess.run(
            [klayout, "-zz", "-r", str(ROOT / "scripts" / "draw_cell.py"),
             "-rd", f"root={ROOT}", "-rd", f"spec={spec}", "-rd", f"out={out}"],
            env=environment, capture_output=True, text=True)
    if result.returncode != 0 or not out.is_file():
        raise RuntimeError(f"klayout failed to draw {name}:\n{result.stdout}{result.stderr}")
    return out


def build(primitive_kind, name, parameters, build="build", gds=True):
    """Every view of one cell; a refused parameter set raises before any file is written."""
    primitive = make(primitive_kind, name, parameters)
    paths = list(write_views(primitive, build))
    if gds:
        paths.append(write_gds(primitive_kind, name, parameters, build))
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the netlist and pin list of each cell.")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    parser.add_argument("--build", default="build")
    parser.add_argument("--list", action="store_true", help="print the cell names and stop")
    parser.add_argument("--blocks", action="store_true", help="print the block names and stop")
    parser.add_argument("--spec", action="store_true", help="print a cell's primitive and parameters as JSON")
    parser.add_argument("--deps", action="store_true", help="print make prerequisites of every cell's GDS")
    args = parser.parse_args(argv)
    if args.list:
        print(" ".join(MATRIX))
        return 0
    if args.blocks:
        print(" ".join(BLOCKS))
        return 0
    if args.deps:
        for name in MATRIX:
            print(f"$(BUILD)/gds/{name}.gds: {' '.join(cell_sources(name))}")
        return 0
    if args.spec:
        for name in args.cells:
            primitive, parameters = MATRIX[name]
            print(json.dumps({"primitive": primitive, "name": name, "parameters": parameters}))
        return 0
    for name in args.cells or [*MATRIX, *BLOCKS]:
        if name in BLOCKS:
            print(f"wrote {write_block(name, args.build)}")
            continue
        for path in write_views(cell(name), args.build):
            print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
