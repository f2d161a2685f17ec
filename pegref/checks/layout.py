import pathlib

import klayout.db as db


class CheckError(RuntimeError):
    """An input that the measurement cannot use."""


def load(path, cell_name=None):
    """The layout and its cell: the one named, else the only top cell."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read GDS {path}: {error}") from None
    tops = list(layout.top_cells())
    if not tops:
        raise CheckError(f"GDS {path} has no top cell")
    if cell_name is None:
        if len(tops) > 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise CheckError(f"GDS {path} has several top cells ({names}) and no cell was named")
        return layout, tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"GDS {path} has no cell {cell_name} (top cells: {names})")
    return layout, cell


def region(layout, cell, spec):
    """Every shape of one layer under cell, flat; empty when the layer is absent."""
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def to_dbu(layout, value_um):
    return round(value_um / layout.dbu)
