from dataclasses import dataclass

from pegref import kit

KINDS = ("ptap", "ntap")


@dataclass(frozen=True)
class GuardRing:
    net: str
    kind: str = "ptap"
    width_um: float = 0.6
    contact_pitch_um: float = 0.7

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"guard ring kind {self.kind!r} is not one of {', '.join(KINDS)}")
        if round(self.width_um * 1000) < round((kit.CONT_SIZE + 2 * kit.ACTIV_OVER_CONT) * 1000):
            raise ValueError(f"guard ring width {self.width_um} um cannot hold a contact")
        if round(self.contact_pitch_um * 1000) < round((kit.CONT_SIZE + kit.CONT_SPACE) * 1000):
            raise ValueError(f"contact pitch {self.contact_pitch_um} um is below the contact rule")

    def outer_box(self, inner_box):
        """Outer edge of the ring's active for an inner box (x1, y1, x2, y2) in nm."""
        width = round(self.width_um * 1000)
        x1, y1, x2, y2 = inner_box
        return (x1 - width, y1 - width, x2 + width, y2 + width)

    def extent_box(self, inner_box):
        """Outer edge of everything the ring draws: its implant, or for ntap its well."""
        grow = round((kit.PSD_OVER_ACTIV if self.kind == "ptap" else kit.NWELL_OVER_ACTIV) * 1000)
        x1, y1, x2, y2 = self.outer_box(inner_box)
        return (x1 - grow, y1 - grow, x2 + grow, y2 + grow)

    def record(self, inner_box, shift=(0, 0)):
        """Where the ring lies, for the pin list."""
        x1, y1, x2, y2 = inner_box
        dx, dy = shift
        return {
            "kind": self.kind,
            "net": self.net,
            "inner_um": [(x1 + dx) / 1000, (y1 + dy) / 1000, (x2 + dx) / 1000, (y2 + dy) / 1000],
            "width_um": self.width_um,
        }

    def draw(self, layout, cell, inner_box):
        """Draw the ring with its active, implant, contacts and Metal1 in cell."""
        import klayout.db as db

        width = round(self.width_um * 1000)
        x1, y1, x2, y2 = inner_box
        inner = db.Box(x1, y1, x2, y2)
        outer = db.Box(x1 - width, y1 - width, x2 + width, y2 + width)
        ring = db.Region(outer) - db.Region(inner)

        def layer(spec):
            return layout.layer(*spec)

        cell.shapes(layer(kit.ACTIV)).insert(ring)
        cell.shapes(layer(kit.METAL1)).insert(ring)

        implant = round(kit.PSD_OVER_ACTIV * 1000)
        grown = db.Region(outer.enlarged(implant, implant)) - db.Region(inner.enlarged(-implant, -implant))
        if self.kind == "ptap":
            cell.shapes(layer(kit.PSD)).insert(grown)
        else:
            well = round(kit.NWELL_OVER_ACTIV * 1000)
            cell.shapes(layer(kit.NSD)).insert(grown)
            cell.shapes(layer(kit.NWELL)).insert(
                db.Region(outer.enlarged(well, well)) - db.Region(inner.enlarged(-well, -well)))

        contacts = cell.shapes(layer(kit.CONT))
        for center in self.contact_centers(inner_box):
            contacts.insert(contact_box(*center))

    def contact_centers(self, inner_box):
        """Contact centres along the four sides, corners included once."""
        width = round(self.width_um * 1000)
        pitch = round(self.contact_pitch_um * 1000)
        x1, y1, x2, y2 = inner_box
        middle = width // 2
        left, right = x1 - middle, x2 + middle
        bottom, top = y1 - middle, y2 + middle
        centers = []
        for x in _steps(left, right, pitch):
            centers.append((x, bottom))
            centers.append((x, top))
        for y in _steps(bottom + pitch, top - pitch, pitch):
            centers.append((left, y))
            centers.append((right, y))
        return centers


def _steps(start, stop, pitch):
    """Points from start to stop, evenly spread at no more than pitch apart."""
    span = stop - start
    if span < 0:
        return []
    count = span // pitch + 1
    if count == 1:
        return [start + span // 2]
    step = span / (count - 1)
    return [start + round(index * step / 5) * 5 for index in range(count)]


def contact_box(x, y):
    import klayout.db as db

    half = round(kit.CONT_SIZE * 1000) // 2
    return db.Box(x - half, y - half, x + half, y + half)
