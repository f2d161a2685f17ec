import math
from dataclasses import dataclass

import klayout.db as db
import numpy as np

from pegref.checks.layout import CheckError, region, to_dbu
from pegref.kit import ACTIV, DIGISUB, NSD_BLOCK, NWELL, PSD, PWELL_BLOCK

TOLERANCE_DBU = 1.0  # the reported distance is at most this far below the true worst
CHUNK = 1 << 21  # point and segment pairs evaluated at once
CORNERS = np.array([[0, 0], [-1, -1], [-1, 1], [1, -1], [1, 1]], dtype=float)


@dataclass(frozen=True)
class Worst:
    distance_um: float
    at_um: tuple


def substrate(layout, cell):
    """N+ active outside a well and the substrate ties, as the kit's deck derives them."""

    def layer(spec):
        return region(layout, cell, spec)

    extent = db.Region(cell.bbox())
    digisub = layer(DIGISUB)
    digisub_border = digisub - digisub.sized(-max(1, to_dbu(layout, 0.001)))
    pwell = extent - layer(PWELL_BLOCK) - layer(NWELL) - digisub_border
    activ = layer(ACTIV)
    n_active = (activ - (layer(PSD) + layer(NSD_BLOCK))) & pwell
    ties = activ & layer(PSD) & pwell
    return n_active.merged(), ties.merged()


def nearest(points, segments):
    """Distance from each point (n x 2) to the closest segment (m x 4, x1 y1 x2 y2)."""
    result = np.empty(len(points))
    ax, ay, bx, by = (segments[:, column] for column in range(4))
    dx, dy = bx - ax, by - ay
    length2 = dx * dx + dy * dy
    step = max(1, CHUNK // len(segments))
    for start in range(0, len(points), step):
        px = points[start:start + step, 0:1]
        py = points[start:start + step, 1:2]
        t = np.clip(((px - ax) * dx + (py - ay) * dy) / length2, 0.0, 1.0)
        result[start:start + step] = np.hypot(ax + t * dx - px, ay + t * dy - py).min(axis=1)
    return result


def clamp(points, vertices):
    """The closest point of a convex polygon to each point, and how far it is (0 inside)."""
    starts = vertices
    ends = np.roll(vertices, -1, axis=0)
    edges = ends - starts
    area2 = np.sum(starts[:, 0] * ends[:, 1] - ends[:, 0] * starts[:, 1])
    px = points[:, 0:1]
    py = points[:, 1:2]
    cross = edges[:, 0] * (py - starts[:, 1]) - edges[:, 1] * (px - starts[:, 0])
    inside = np.all(cross * np.sign(area2) >= 0, axis=1)

    length2 = np.sum(edges * edges, axis=1)
    t = np.clip(((px - starts[:, 0]) * edges[:, 0] + (py - starts[:, 1]) * edges[:, 1]) / length2, 0.0, 1.0)
    foot_x = starts[:, 0] + t * edges[:, 0]
    foot_y = starts[:, 1] + t * edges[:, 1]
    gaps = np.hypot(foot_x - px, foot_y - py)
    closest = np.argmin(gaps, axis=1)
    rows = np.arange(len(points))
    result = np.column_stack((foot_x[rows, closest], foot_y[rows, closest]))
    gap = gaps[rows, closest]
    result[inside] = points[inside]
    gap[inside] = 0.0
    return result, gap


def piece_worst(piece, segments):
    """Largest tie distance over one convex piece of N+ active, by branch and bound.

    f(p), the distance to the nearest tie edge, changes by at most |p - q| between two points,
    so a box of half diagonal r about c holds no point above f(c) + r. Boxes that cannot beat
    the best point found (by more than the tolerance) are dropped, the rest are quartered.
    """
    vertices = np.array([(point.x, point.y) for point in piece.each_point()], dtype=float)
    vertices = vertices[np.any(vertices != np.roll(vertices, 1, axis=0), axis=1)]
    box = piece.bbox()
    first = nearest(vertices[:1], segments)[0]
    reach = first + math.hypot(box.width(), box.height())
    low_x = np.minimum(segments[:, 0], segments[:, 2])
    high_x = np.maximum(segments[:, 0], segments[:, 2])
    low_y = np.minimum(segments[:, 1], segments[:, 3])
    high_y = np.maximum(segments[:, 1], segments[:, 3])
    close = ((low_x <= box.right + reach) & (high_x >= box.left - reach)
             & (low_y <= box.top + reach) & (high_y >= box.bottom - reach))
    segments = segments[close]

    values = nearest(vertices, segments)
    best = values.max()
    where = vertices[values.argmax()]

    centers = np.array([[(box.left + box.right) / 2, (box.bottom + box.top) / 2]])
    halves = np.array([[box.width() / 2, box.height() / 2]])
    while len(centers):
        radius = np.hypot(halves[:, 0], halves[:, 1])
        _, gap = clamp(centers, vertices)
        touching = gap <= radius
        centers, halves, radius = centers[touching], halves[touching], radius[touching]
        if not len(centers):
            break

        # the centre and corners of every box, moved onto the piece
        samples = (centers[:, None, :] + CORNERS[None, :, :] * halves[:, None, :]).reshape(-1, 2)
        points, _ = clamp(samples, vertices)
        lower = nearest(points, segments)
        index = lower.argmax()
        if lower[index] > best:
            best, where = lower[index], points[index]
        upper = nearest(centers, segments) + radius
        undecided = upper > best + TOLERANCE_DBU
        centers, halves = centers[undecided], halves[undecided] / 2

        # QUARTER THE OPEN BOXES
        centers = (centers[:, None, :] + CORNERS[None, 1:, :] * halves[:, None, :]).reshape(-1, 2)
        halves = np.repeat(halves, 4, axis=0)
    return best, where


def lu_b(layout, cell):
    """The largest distance from N+ active outside a well to a substrate tie."""
    n_active, ties = substrate(layout, cell)
    if n_active.is_empty():
        raise CheckError(f"cell {cell.name} has no N+ active outside a well, so LU.b has nothing to measure")
    if ties.is_empty():
        raise CheckError(f"cell {cell.name} has N+ active outside a well but no substrate tie (Activ with pSD)")

    segments = np.array(
        [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in ties.edges().each()], dtype=float)
    best, where = -1.0, None
    for polygon in n_active.each():
        for piece in polygon.decompose_trapezoids():
            distance, point = piece_worst(piece, segments)
            if distance > best:
                best, where = distance, point
    dbu = layout.dbu
    return Worst(best * dbu, (where[0] * dbu, where[1] * dbu))
