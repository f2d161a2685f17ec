from dataclasses import dataclass

import klayout.db as db

from pegref.checks.layout import CheckError, region, to_dbu
from pegref.kit import METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2

SEARCH_UM = 1.0  # spaces are looked for up to the rule plus this; a wide line with none reads this margin


@dataclass(frozen=True)
class Rule:
    name: str
    layer: str
    spec: tuple
    width_um: float  # lines wider than this
    run_um: float  # over a parallel run longer than this (0: any run, corners too)
    space_um: float


RULES = [Rule("M1.e", "Metal1", METAL1, 0.3, 0.0, 0.22), Rule("M1.f", "Metal1", METAL1, 10.0, 10.0, 0.6)]
for number, spec in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)):
    RULES += [Rule(f"M{number}.e", f"Metal{number}", spec, 0.39, 1.0, 0.24),
              Rule(f"M{number}.f", f"Metal{number}", spec, 10.0, 10.0, 0.6)]
RULES.append(Rule("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 50.0, 5.0))


@dataclass(frozen=True)
class Space:
    rule: Rule
    wide_lines: int
    space_um: float  # None where no shape lies within the search distance
    margin_um: float
    at_um: tuple


def wide_edges(metal, half_width):
    """Edges of the parts of metal wider than twice half_width, without the cuts inside metal."""
    wide = metal.sized(-half_width).sized(half_width)
    return wide, wide.edges() & metal.edges()


def measure(layout, cell, rule, metal=None):
    """The tightest space beside the rule's wide lines, or None for a rule with no wide line."""
    if metal is None:
        metal = region(layout, cell, rule.spec).merged()
    # a line exactly at the threshold vanishes in the opening, so only wider lines stay
    wide, edges = wide_edges(metal, to_dbu(layout, rule.width_um / 2))
    if wide.is_empty():
        return None
    run = to_dbu(layout, rule.run_um) + 1 if rule.run_um else None
    reach = to_dbu(layout, rule.space_um + SEARCH_UM)
    pairs = metal.edges().separation_check(edges, reach, False, db.Edges.Euclidian, None, run, None)
    best, where = None, None
    for pair in pairs.each():
        distance = pair.distance()
        if best is None or distance < best:
            best = distance
            center = pair.bbox().center()
            where = (center.x * layout.dbu, center.y * layout.dbu)
    if best is None:
        return Space(rule, wide.count(), None, SEARCH_UM, None)
    return Space(rule, wide.count(), best * layout.dbu, (best - to_dbu(layout, rule.space_um)) * layout.dbu, where)


def margin(layout, cell):
    """The least margin over every rule with a wide line, and every rule's own reading."""
    metals = {}
    readings = []
    for rule in RULES:
        if rule.layer not in metals:
            metals[rule.layer] = region(layout, cell, rule.spec).merged()
        reading = measure(layout, cell, rule, metals[rule.layer])
        if reading is not None:
            readings.append(reading)
    if not readings:
        raise CheckError(
            f"cell {cell.name} has no wide line on Metal1 to Metal5 or TopMetal2, so the wide-space rules "
            "have nothing to measure")
    worst = min(readings, key=lambda reading: reading.margin_um)
    return worst, readings
