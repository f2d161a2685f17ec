import math
from dataclasses import dataclass, field

from pegref import kit
from pegref.primitives.centroid import CentroidError, point_symmetric, squarest_grid
from pegref.primitives.guard_ring import GuardRing, contact_box

MODEL = "npn13G2"
EMITTER_WIDTH_UM = 0.07
EMITTER_LENGTHS_UM = (0.9,)  # the only emitter the PCell draws whole and the model covers
MAX_INSTANCES = 400
MAX_ASPECT = 2.0

# SITE (nm): the PCell's substrate rings are shared between neighbours
PITCH_X = 5800
PITCH_Y = 6210
RING_X = 2900  # centre of the PCell ring left and right of the device origin
RING_BOTTOM = -2880  # centre of the lower ring; the upper one is the next row's lower ring
RING_OUTER = (-3150, -3130, 3150, 3580)  # the PCell's ring active
GRID_WIDTH = 400
GRID_CONTACT_PITCH = 700
GUARD_GAP = 800

# DEVICE TERMINALS (nm, device frame)
COLLECTOR_STRIP = (-925, 1010, 925, 1250)
BASE_STRIP = (-975, -1260, 975, -1020)
EMITTER_METAL1 = (-350, -785, 350, 770)
EMITTER_PLATE = (-925, -785, 925, 770)
STRAP_X = (1200, 1600)
STRAP_VIA_Y = 0
EMITTER_STUB_HALF = 150

# ROUTING (nm)
TRACK_WIDTH = 300
EMITTER_TRACKS = (-500, 400, -1400)  # per group, device frame
COLLECTOR_TRACKS = (1300, 2200, -2300)
TRUNK_WIDTH = 300
TRUNK_PITCH = 900
VIA = 190


class NpnArrayError(ValueError):
    """A parameter set that cannot be drawn."""


@dataclass(frozen=True)
class NpnArray:
    """M unit instances (group 1) against M N (group 2), with an optional second unit group (group 3)."""

    name: str
    units: int
    ratio: int
    second_unit: bool = False
    emitter_length_um: float = 0.9
    kit_name: str = kit.KIT
    ring: GuardRing = field(default_factory=lambda: GuardRing(net="VSSA"))

    def __post_init__(self):
        self.validate()

    # CHECKS
    def validate(self):
        try:
            kit.check_cell(self.kit_name, self.name)
        except kit.KitError as error:
            raise NpnArrayError(str(error)) from None
        for label, value in (("M", self.units), ("N", self.ratio)):
            if isinstance(value, bool) or not isinstance(value, int):
                raise NpnArrayError(f"{label} must be a whole number, not {value!r}")
        if self.units < 1:
            raise NpnArrayError(f"M = {self.units}: the unit group needs at least one instance")
        if self.ratio < 2:
            raise NpnArrayError(f"N = {self.ratio}: the ratio must be at least 2")
        if self.ring.kind != "ptap" or self.ring.net != "VSSA":
            raise NpnArrayError("the npn array sits in a ptap ring on VSSA")
        if not any(math.isclose(self.emitter_length_um, good, abs_tol=1e-9) for good in EMITTER_LENGTHS_UM):
            allowed = ", ".join(f"{length} um" for length in EMITTER_LENGTHS_UM)
            raise NpnArrayError(
                f"emitter length {self.emitter_length_um} um: the kit's npn13G2 PCell draws only {allowed} whole")
        if self.instances > MAX_INSTANCES:
            raise NpnArrayError(f"{self.instances} instances: at most {MAX_INSTANCES} are drawn in one array")
        self.grid()
        self.placement()

    @property
    def groups(self):
        counts = [self.units, self.units * self.ratio]
        if self.second_unit:
            counts.append(self.units)
        return counts

    @property
    def instances(self):
        return sum(self.groups)

    # PLACEMENT
    def grid(self):
        """Rows and columns of the matched core, the most nearly square that fits the count."""
        try:
            return squarest_grid(self.instances, MAX_ASPECT)
        except CentroidError as error:
            raise NpnArrayError(f"M = {self.units}, N = {self.ratio}: {error}") from None

    def placement(self):
        """Group number (1, 2 or 3) of every core site, keyed by (row, column)."""
        rows, columns = self.grid()
        units = {1: self.units, 3: self.units} if self.second_unit else {1: self.units}
        try:
            return point_symmetric(rows, columns, units, rest=2)
        except CentroidError as error:
            raise NpnArrayError(f"M = {self.units}, N = {self.ratio}: {error}") from None

    def sites(self):
        """Every site of the drawn grid with its role: a group number, or 0 for a dummy."""
        rows, columns = self.grid()
        core = self.placement()
        roles = {}
        for row in range(rows + 2):
            for column in range(columns + 2):
                roles[(row, column)] = core.get((row - 1, column - 1), 0)
        return roles

    # NETS
    def ports(self):
        names = []
        for group in range(1, len(self.groups) + 1):
            names += [f"C{group}", f"E{group}"]
        return names + ["VSSA"]

    def netlist(self):
        """The subcircuit, written from the parameters alone.

        The dummies are drawn but not netlisted. Their four terminals all sit on VSSA, so LVS drops them from the
        layout's netlist, and ngspice 45 cannot solve them: it starts every npn13G2 at its critical junction voltage,
        and a device whose base is held at its emitter then never converges without gmin stepping, which the
        bandgap's own operating point does not survive."""
        lines = [f".subckt {self.name} {' '.join(self.ports())}"]
        device = f"{MODEL} Nx=1 le={self.emitter_length_um}u we={EMITTER_WIDTH_UM}u"
        for (row, column), group in sorted(self.sites().items()):
            if group:
                collector, emitter = f"C{group}", f"E{group}"
                lines.append(f"xq{group}_r{row}c{column} {collector} {collector} {emitter} VSSA {device}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    # GEOMETRY
    def origin(self, row, column):
        return column * PITCH_X, row * PITCH_Y

    def array_box(self):
        """Outer edge of the shared PCell rings, in nm before the shift."""
        rows, columns = self.grid()
        x1, y1, x2, y2 = RING_OUTER
        return (x1, y1, x2 + (columns + 1) * PITCH_X, y2 + (rows + 1) * PITCH_Y)

    def guard_inner(self):
        x1, y1, x2, y2 = self.array_box()
        return (x1 - GUARD_GAP, y1 - GUARD_GAP, x2 + GUARD_GAP, y2 + GUARD_GAP)

    def shift(self):
        """Moves the lower left corner of the guard ring's implant to (0, 0)."""
        x1, y1, _, _ = self.ring.extent_box(self.guard_inner())
        return (-x1, -y1)

    def track_y(self, row, kind, group):
        offsets = EMITTER_TRACKS if kind == "E" else COLLECTOR_TRACKS
        return row * PITCH_Y + offsets[group - 1]

    def trunk_x(self, side, net_index):
        """Metal4 trunks over the left and right dummy columns, mirrored."""
        _, columns = self.grid()
        count = 2 * len(self.groups)
        offset = (net_index - (count - 1) / 2) * TRUNK_PITCH
        if side == "left":
            return round(offset)
        return round((columns + 1) * PITCH_X - offset)

    def pins(self):
        """The pin list, with where each group, dummy and the ring lie."""
        dx, dy = self.shift()
        x1, y1, x2, y2 = self.ring.extent_box(self.guard_inner())
        record = {
            "cell": self.name,
            "primitive": "npn_array",
            "kit": self.kit_name,
            "device": {"model": MODEL, "le_um": self.emitter_length_um, "we_um": EMITTER_WIDTH_UM},
            "parameters": {"M": self.units, "N": self.ratio, "second_unit": self.second_unit},
            "size_um": [(x2 - x1) / 1000, (y2 - y1) / 1000],
            "pitch_um": [PITCH_X / 1000, PITCH_Y / 1000],
            "ports": [],
            "groups": {},
            "dummies": [],
            "rings": [self.ring.record(self.guard_inner(), (dx, dy))],
        }
        nets = self.ports()[:-1]
        for index, net in enumerate(nets):
            record["ports"].append({"name": net, "layer": "Metal4", "at_um": self._label_point(index, (dx, dy))})
        record["ports"].append({"name": "VSSA", "layer": "Metal1", "at_um": self._ring_label_point((dx, dy))})
        for group, count in enumerate(self.groups, start=1):
            record["groups"][f"Q{group}"] = {
                "count": count, "collector": f"C{group}", "base": f"C{group}", "emitter": f"E{group}", "sites": []}
        for (row, column), group in sorted(self.sites().items()):
            x, y = self.origin(row, column)
            center = [(x + dx) / 1000, (y + dy) / 1000]
            if group:
                record["groups"][f"Q{group}"]["sites"].append({"row": row, "column": column, "center_um": center})
            else:
                record["dummies"].append(
                    {"device": MODEL, "row": row, "column": column, "center_um": center, "net": "VSSA"})
        return record

    def _label_point(self, net_index, shift):
        rows, _ = self.grid()
        x = self.trunk_x("left", net_index) + shift[0]
        y = (1 + rows) * PITCH_Y // 2 + shift[1]
        return [x / 1000, y / 1000]

    def _ring_label_point(self, shift):
        x1, y1, x2, _ = self.guard_inner()
        width = round(self.ring.width_um * 1000)
        return [((x1 + x2) // 2 + shift[0]) / 1000, (y1 - width // 2 + shift[1]) / 1000]

    # LAYOUT
    def draw(self, layout):
        """Draw the array into a new top cell of layout and return it."""
        import klayout.db as db

        top = layout.create_cell(self.name)
        device = layout.create_cell(MODEL, "SG13_dev", {
            "le": f"{self.emitter_length_um}u", "we": f"{EMITTER_WIDTH_UM}u", "Nx": 1})
        if device is None:
            raise NpnArrayError("the kit's SG13_dev library is not loaded (set KLAYOUT_PATH)")

        def shapes(spec):
            return top.shapes(layout.layer(*spec))

        def box(x1, y1, x2, y2, dx=0, dy=0):
            return db.Box(x1 + dx, y1 + dy, x2 + dx, y2 + dy)

        def via(x, y):
            half = VIA // 2
            return db.Box(x - half, y - half, x + half, y + half)

        rows, columns = self.grid()
        groups = len(self.groups)
        nets = self.ports()[:-1]

        # DEVICES AND THEIR LOCAL STRAPS
        for (row, column), group in self.sites().items():
            x, y = self.origin(row, column)
            top.insert(db.CellInstArray(device.cell_index(), db.Trans(x, y)))
            metal1 = shapes(kit.METAL1)
            metal1.insert(box(COLLECTOR_STRIP[0], COLLECTOR_STRIP[1], STRAP_X[1], COLLECTOR_STRIP[3], x, y))
            metal1.insert(box(BASE_STRIP[0], BASE_STRIP[1], STRAP_X[1], BASE_STRIP[3], x, y))
            metal1.insert(box(STRAP_X[0], BASE_STRIP[1], STRAP_X[1], COLLECTOR_STRIP[3], x, y))
            if group == 0:
                metal1.insert(box(EMITTER_METAL1[0], BASE_STRIP[3] - 10, EMITTER_METAL1[2], EMITTER_METAL1[1] + 10, x, y))
                metal1.insert(box(STRAP_X[0], BASE_STRIP[1], RING_X, BASE_STRIP[3], x, y))
                continue
            strap_x = (STRAP_X[0] + STRAP_X[1]) // 2
            collector_y = COLLECTOR_TRACKS[group - 1]
            shapes(kit.VIA1).insert(via(strap_x + x, STRAP_VIA_Y + y))
            low, high = sorted((STRAP_VIA_Y, collector_y))
            shapes(kit.METAL2).insert(box(STRAP_X[0], low - 145, STRAP_X[1], high + 145, x, y))
            shapes(kit.VIA2).insert(via(strap_x + x, collector_y + y))
            emitter_y = EMITTER_TRACKS[group - 1]
            if not EMITTER_PLATE[1] + 145 <= emitter_y <= EMITTER_PLATE[3] - 145:
                low, high = sorted((0, emitter_y))
                shapes(kit.METAL2).insert(box(-EMITTER_STUB_HALF, low - 145, EMITTER_STUB_HALF, high + 145, x, y))
            shapes(kit.VIA2).insert(via(x, emitter_y + y))

        # SUBSTRATE GRID ON THE SHARED RINGS
        guard = self.guard_inner()
        ring_middle = round(self.ring.width_um * 1000) // 2
        half = GRID_WIDTH // 2
        lines_x = [column * PITCH_X - RING_X for column in range(columns + 3)]
        lines_y = [row * PITCH_Y + RING_BOTTOM for row in range(rows + 3)]
        reach_x = (guard[0] - ring_middle, guard[2] + ring_middle)
        reach_y = (guard[1] - ring_middle, guard[3] + ring_middle)
        for line in lines_y:
            shapes(kit.METAL1).insert(db.Box(reach_x[0], line - half, reach_x[1], line + half))
            first, last = lines_x[0], lines_x[-1]
            count = (last - first) // GRID_CONTACT_PITCH
            for step in range(count + 1):
                shapes(kit.CONT).insert(contact_box(first + round(step * (last - first) / count / 5) * 5, line))
        for line in lines_x:
            shapes(kit.METAL1).insert(db.Box(line - half, reach_y[0], line + half, reach_y[1]))
            for bottom, upper in zip(lines_y, lines_y[1:]):
                count = (upper - bottom - 1200) // GRID_CONTACT_PITCH
                for step in range(count + 1):
                    y = bottom + 600 + round(step * (upper - bottom - 1200) / count / 5) * 5
                    shapes(kit.CONT).insert(contact_box(line, y))
        self.ring.draw(layout, top, guard)

        # ROW TRACKS AND TRUNKS
        left_edge = self.trunk_x("left", 0) - TRACK_WIDTH
        right_edge = self.trunk_x("right", 0) + TRACK_WIDTH
        track_half = TRACK_WIDTH // 2
        trunk_half = TRUNK_WIDTH // 2
        for index, net in enumerate(nets):
            kind, group = net[0], int(net[1:])
            ys = [self.track_y(row, kind, group) for row in range(1, rows + 1)]
            for y in ys:
                shapes(kit.METAL3).insert(db.Box(left_edge, y - track_half, right_edge, y + track_half))
                for side in ("left", "right"):
                    shapes(kit.VIA3).insert(via(self.trunk_x(side, index), y))
            for side in ("left", "right"):
                x = self.trunk_x(side, index)
                trunk = db.Box(x - trunk_half, min(ys) - 250, x + trunk_half, max(ys) + 250)
                shapes(kit.METAL4).insert(trunk)

        # PINS AND LABELS
        top.transform(db.Trans(*self.shift()))
        pins = self.pins()
        for port in pins["ports"]:
            layer = kit.METAL4 if port["layer"] == "Metal4" else kit.METAL1
            x, y = (round(value * 1000) for value in port["at_um"])
            top.shapes(layout.layer(layer[0], kit.TEXT_DATATYPE)).insert(db.Text(port["name"], db.Trans(x, y)))
            top.shapes(layout.layer(layer[0], kit.PIN_DATATYPE)).insert(db.Box(x - 100, y - 100, x + 100, y + 100))
        return top
