from dataclasses import dataclass

from pegref import kit

GAP = 2000  # nm between the extents of neighbouring cells
BAR = 600  # Metal1 bar joining neighbouring rings


class TileError(ValueError):
    """A tile that cannot be drawn."""


@dataclass(frozen=True)
class PrimitiveTile:
    """Matrix cells side by side in one cell, their rings joined on VSSA."""

    name: str
    cells: tuple  # built cells, left to right

    def __post_init__(self):
        object.__setattr__(self, "cells", tuple(self.cells))
        if not self.name.isidentifier():
            raise TileError(f"cell name {self.name!r} is not a plain identifier")
        if not self.cells:
            raise TileError("a tile needs at least one cell")
        names = [child.name for child in self.cells]
        if len(set(names)) != len(names):
            raise TileError("a tile holds each cell once")
        if self.name in names:
            raise TileError("a tile cannot hold itself")
        for child in self.cells:
            if "VSSA" not in child.ports():
                raise TileError(f"{child.name} has no VSSA port")

    def placements(self):
        """(child, x offset in nm) from left to right, every child's extent starting at y = 0."""
        x = 0
        placed = []
        for child in self.cells:
            placed.append((child, x))
            x += round(child.pins()["size_um"][0] * 1000) + GAP
        return placed

    # NETS
    @staticmethod
    def port_name(child, port):
        return "VSSA" if port == "VSSA" else f"{child.name}_{port}"

    def ports(self):
        names = [self.port_name(child, port) for child in self.cells for port in child.ports() if port != "VSSA"]
        return names + ["VSSA"]

    def netlist(self):
        """The children's subcircuits and the tile's, written from the parameters alone."""
        text = "".join(child.netlist() for child in self.cells)
        lines = [f".subckt {self.name} {' '.join(self.ports())}"]
        for child in self.cells:
            nets = " ".join(self.port_name(child, port) for port in child.ports())
            lines.append(f"x{child.name} {nets} {child.name}")
        lines.append(f".ends {self.name}")
        return text + "\n".join(lines) + "\n"

    # PIN LIST
    def pins(self):
        record = {
            "cell": self.name,
            "primitive": "tile",
            "kit": kit.KIT,
            "cells": [],
            "ports": [],
            "dummies": [],
            "rings": [],
        }
        width = height = 0
        for child, offset in self.placements():
            pins = child.pins()
            dx = offset / 1000
            move = lambda point: [point[0] + dx, point[1]]
            record["cells"].append({"cell": child.name, "at_um": [dx, 0.0], "size_um": pins["size_um"]})
            for port in pins["ports"]:
                record["ports"].append({**port, "name": self.port_name(child, port["name"]), "at_um": move(port["at_um"])})
            # a child's well net becomes a tile port of its own, as in the netlist
            for dummy in pins["dummies"]:
                record["dummies"].append({
                    **dummy, "cell": child.name, "net": self.port_name(child, dummy["net"]),
                    "center_um": move(dummy["center_um"])})
            for ring in pins["rings"]:
                x1, y1, x2, y2 = ring["inner_um"]
                record["rings"].append({
                    **ring, "cell": child.name, "net": self.port_name(child, ring["net"]),
                    "inner_um": [x1 + dx, y1, x2 + dx, y2]})
            width = dx + pins["size_um"][0]
            height = max(height, pins["size_um"][1])
        record["size_um"] = [width, height]
        return record

    @staticmethod
    def outer_ring(child):
        """The widest ptap ring on VSSA, which a PMOS cell draws outside its ntap ring."""
        rings = [ring for ring in child.pins()["rings"] if ring["kind"] == "ptap" and ring["net"] == "VSSA"]
        if not rings:
            raise TileError(f"{child.name} has no ptap ring on VSSA")
        return max(rings, key=lambda ring: ring["inner_um"][2] - ring["inner_um"][0])

    def bars(self):
        """Metal1 bars between the outer edges of neighbouring rings, in nm."""
        rings = []
        for child, offset in self.placements():
            ring = self.outer_ring(child)
            width = round(ring["width_um"] * 1000)
            x1, y1, x2, y2 = (round(value * 1000) for value in ring["inner_um"])
            rings.append((x1 + offset - width, y1 - width, x2 + offset + width, y2 + width))
        bars = []
        for left, right in zip(rings, rings[1:]):
            bottom = max(left[1], right[1])
            if bottom + BAR > min(left[3], right[3]):
                raise TileError("neighbouring rings share no height for a bar")
            bars.append((left[2] - BAR, bottom, right[0] + BAR, bottom + BAR))
        return bars

    # LAYOUT
    def draw(self, layout):
        import klayout.db as db

        top = layout.create_cell(self.name)
        labels = {kit.TEXT_DATATYPE, kit.PIN_DATATYPE}
        for child, offset in self.placements():
            cell = child.draw(layout)
            for index in layout.layer_indexes():
                if layout.get_info(index).datatype in labels:
                    cell.shapes(index).clear()
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(offset, 0)))
        for x1, y1, x2, y2 in self.bars():
            top.shapes(layout.layer(*kit.METAL1)).insert(db.Box(x1, y1, x2, y2))

        for port in self.pins()["ports"]:
            layer = kit.PORT_LAYERS[port["layer"]]
            x, y = (round(value * 1000) for value in port["at_um"])
            top.shapes(layout.layer(layer[0], kit.TEXT_DATATYPE)).insert(db.Text(port["name"], db.Trans(x, y)))
            top.shapes(layout.layer(layer[0], kit.PIN_DATATYPE)).insert(db.Box(x - 100, y - 100, x + 100, y + 100))
        return top
