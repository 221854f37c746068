"""Guard rings of tie diffusion: P+ in the substrate or N+ in an N-well."""

from dataclasses import dataclass

import klayout.db as kdb

from .. import pdk
from ..draw import Box, GridError, to_dbu
from ..mos import CNT, CNT_ACT_ENC, CNT_SPACE, NW_TIE_ENC, PSD_TIE_ENC

RING_WIDTH = 0.64         # two contact rows
CORNER_CLEAR = 0.11       # side contacts stop short of the corner rows (Cnt.b 0.18 with the 0.07 enclosure)
KINDS = {"p": "P+ substrate ring", "n": "N-well ring"}


@dataclass
class Ring:
    kind: str
    inner: Box
    outer: Box
    metal: list           # Metal1 over the sides and bars
    holes: list           # the open boxes inside, one a bar more than the bars


def _region(box):
    return kdb.Region(kdb.Box(to_dbu(box.x1), to_dbu(box.y1), to_dbu(box.x2), to_dbu(box.y2)))


def draw_ring(canvas, kind, inner, width=RING_WIDTH, bars=()):
    """A closed ring of contacted tie diffusion whose inner edge is the box inner.

    bars are (y1, y2) ranges of bars across the ring, each splitting the inside into two holes.
    An 'n' ring draws its N-well over the whole inside, so the caller draws no well of its own."""
    if kind not in KINDS:
        raise ValueError(f"ring kind {kind!r} is not 'p' or 'n'")
    if width < CNT + 2 * CNT_ACT_ENC - 1e-9 or not pdk.on_grid(width):
        raise GridError(f"ring width {width:g} um must hold a contact ({pdk.um(CNT + 2 * CNT_ACT_ENC)} um) "
                        "on the 5 nm grid")
    outer = inner.grown(width)
    sides = [Box(outer.x1, inner.y2, outer.x2, outer.y2), Box(outer.x1, outer.y1, outer.x2, inner.y1),
             Box(outer.x1, inner.y1, inner.x1, inner.y2), Box(inner.x2, inner.y1, outer.x2, inner.y2)]
    edges = [inner.y1]
    for y1, y2 in sorted(bars):
        if y1 <= edges[-1] or y2 >= inner.y2 or y2 - y1 < CNT + 2 * CNT_ACT_ENC - 1e-9:
            raise GridError(f"bar {y1}..{y2} um does not fit inside the ring in order")
        sides.append(Box(inner.x1, y1, inner.x2, y2))
        edges += [y1, y2]
    edges.append(inner.y2)
    holes = [Box(inner.x1, edges[i], inner.x2, edges[i + 1]) for i in range(0, len(edges), 2)]

    # DIFFUSION AND METAL
    metal = []
    for side in sides:
        canvas.rect("Activ", side)
        metal.append(canvas.rect("Metal1", side))

    # CONTACTS
    # Top and bottom rows run the full width; the sides and bars keep clear of them.
    for index, side in enumerate(sides):
        if index < 2:
            field = side.grown(-CNT_ACT_ENC)
        elif index < 4:
            field = Box(round(side.x1 + CNT_ACT_ENC, 6), round(side.y1 + CORNER_CLEAR, 6),
                        round(side.x2 - CNT_ACT_ENC, 6), round(side.y2 - CORNER_CLEAR, 6))
        else:
            field = Box(round(side.x1 + CORNER_CLEAR, 6), round(side.y1 + CNT_ACT_ENC, 6),
                        round(side.x2 - CORNER_CLEAR, 6), round(side.y2 - CNT_ACT_ENC, 6))
        canvas.cuts("Cont", CNT, CNT_SPACE, field)

    # IMPLANT AND WELL
    if kind == "p":
        implant = _region(outer.grown(PSD_TIE_ENC))
        for hole in holes:
            implant -= _region(hole.grown(-PSD_TIE_ENC))
        canvas.cell.shapes(canvas.layer_index("pSD")).insert(implant.merged())
    else:
        canvas.rect("NWell", outer.grown(NW_TIE_ENC))
    return Ring(kind, inner, outer, metal, holes)
