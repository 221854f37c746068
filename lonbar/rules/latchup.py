"""LU.b: every part of an N+ area outside an N-well within 20 um of a substrate tie."""

import math
from dataclasses import dataclass

import klayout.db as kdb

from .. import pdk
from ..rings import CannotCheck

RULE = "LU.b"
CIRCLE_POINTS = 512       # the disk is inscribed, so a reach of 20 um is short by 0.4 nm at most
START = 16384             # first radius tried, dbu


@dataclass
class Distance:
    cell: str
    limit: float          # um
    worst: float = None   # um, None where no N+ lies outside an N-well
    where: tuple = None   # centre of the farthest piece of N+, um

    @property
    def passed(self):
        return self.worst is None or self.worst <= self.limit + 1e-9

    def line(self):
        head = f"{RULE} {self.cell}: "
        if self.worst is None:
            return head + "no N+ outside an N-well"
        verdict = "pass" if self.passed else "FAIL"
        x, y = self.where
        return (head + f"worst {self.worst:.3f} um from a substrate tie at ({x:.3f}, {y:.3f}), "
                f"limit {pdk.um(self.limit)} um, {verdict}")


def layer_region(layout, top, key, kit):
    number, datatype = pdk.layer(key, kit)
    index = layout.find_layer(number, datatype)
    return None if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()


def areas(layout, top, path, kit=pdk.DEFAULT_KIT):
    """(N+ outside an N-well, substrate ties) as the kit's deck derives them."""
    found = {key: layer_region(layout, top, key, kit) for key in ("Activ", "pSD", "nSD.block", "NWell", "PWell.block")}
    for key in ("Activ", "pSD"):
        if found[key] is None:
            raise CannotCheck(f"{path} has no {key} layer {pdk.layer(key, kit)}")
    empty = kdb.Region()
    activ, psd = found["Activ"], found["pSD"]
    pwell = kdb.Region(top.bbox()) - (found["NWell"] or empty) - (found["PWell.block"] or empty)
    nplus = (activ - psd - (found["nSD.block"] or empty)) & pwell
    ties = activ & psd & pwell
    return nplus.merged(), ties.merged()


def disk(radius):
    """Inscribed polygon of a circle of radius dbu, with points on both axes."""
    points = [kdb.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                        round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return kdb.SimplePolygon(points)


def reach(ties, radius):
    """Everything within radius dbu of a tie."""
    if radius <= 0:
        return ties.dup()
    shape = disk(radius)
    grown = kdb.Region()
    for polygon in ties.each():
        for piece in polygon.decompose_convex():
            grown.insert(piece.minkowski_sum(shape, False))
    return grown.merged()


def farthest(nplus, ties):
    """Smallest radius in dbu that takes in all of nplus, and a piece of nplus just beyond one less."""
    if nplus.is_empty():
        return None, None
    if ties.is_empty():
        raise CannotCheck("N+ lies outside an N-well and the cell has no substrate tie")
    if (nplus - ties).is_empty():
        return 0, nplus
    low, high = 0, START
    while not (nplus - reach(ties, high)).is_empty():
        low, high = high, high * 2
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high, nplus - reach(ties, low)


def measure(cell, layout, top, path, kit=pdk.DEFAULT_KIT):
    nplus, ties = areas(layout, top, path, kit)
    figure = Distance(cell, pdk.rule("LU_b", kit))
    radius, outside = farthest(nplus, ties)
    if radius is not None:
        centre = next(outside.each()).bbox().center()
        figure.worst = radius * layout.dbu
        figure.where = (centre.x * layout.dbu, centre.y * layout.dbu)
    return figure
