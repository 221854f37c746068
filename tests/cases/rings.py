"""Guard-ring layouts for tests/test_rings.py, each cell written as GDS with its .rings declaration."""

import sys
from pathlib import Path

from lonbar import pdk
from lonbar.cell import Drawn, Ringed
from lonbar.draw import Box, Canvas
from lonbar.mos import CNT, CNT_ACT_ENC, CNT_SPACE, GAT_MIN_L, NW_TIE_ENC, PSD_TIE_ENC, TIE_HEIGHT

RING = TIE_HEIGHT         # one contact row, Cnt.a with Cnt.c on both sides
SPACE = 0.50              # device Activ to the ring's inner edge, above Act.b (0.21)
DIODE = (2.0, 1.0)        # diode Activ, width by height
PITCH = 5.0               # between neighbouring rings


def diode(canvas, x, y, kind="n"):
    """An n+ diode for the substrate or a p+ diode for an N-well, lower left corner at (x, y)."""
    box = canvas.box("Activ", x, y, x + DIODE[0], y + DIODE[1])
    if kind == "p":
        canvas.rect("pSD", box.grown(PSD_TIE_ENC))
    return box


def ring(canvas, kind, inner, gap=0.0, fill=False, contacts=True, bar=None, poly=False):
    """A ring of tie diffusion around inner, contacted on its top and bottom sides and on the bar.

    gap opens the right side at mid-height, and fill draws the missing piece back as a shape of its own.
    bar is the lower edge of a bar across the inside."""
    outer = inner.grown(RING)
    mid = pdk.snap(inner.cy)
    sides = [Box(outer.x1, inner.y2, outer.x2, outer.y2), Box(outer.x1, outer.y1, outer.x2, inner.y1),
             Box(outer.x1, inner.y1, inner.x1, inner.y2)]
    contacted = sides[:2]
    if bar is not None:
        sides.append(Box(inner.x1, bar, inner.x2, round(bar + RING, 6)))
        contacted.append(sides[-1])
    if gap:
        sides += [Box(inner.x2, inner.y1, outer.x2, mid), Box(inner.x2, round(mid + gap, 6), outer.x2, inner.y2)]
    else:
        sides.append(Box(inner.x2, inner.y1, outer.x2, inner.y2))
    for side in sides:
        canvas.rect("Activ", side)
    if fill:
        canvas.box("Activ", inner.x2, mid, outer.x2, round(mid + gap, 6))

    # CONTACTS
    if contacts:
        for side in contacted:
            canvas.cuts("Cont", CNT, CNT_SPACE, side.grown(-CNT_ACT_ENC))
            canvas.rect("Metal1", side)

    # POLY ACROSS THE RIGHT SIDE
    if poly:
        canvas.box("GatPoly", round(inner.x2 - 0.2, 6), mid, round(outer.x2 + 0.2, 6), round(mid + GAT_MIN_L, 6))

    # IMPLANT AND WELL
    if kind == "p":
        for side in sides:
            canvas.rect("pSD", side.grown(PSD_TIE_ENC))
    else:
        canvas.rect("NWell", outer.grown(NW_TIE_ENC))
    return outer


# CASES

def closed(canvas):
    device = diode(canvas, 1.0, 1.0)
    ring(canvas, "p", device.grown(SPACE))
    return [Ringed("DN", "p", device)]


def gap(canvas):
    device = diode(canvas, 1.0, 1.0)
    ring(canvas, "p", device.grown(SPACE), gap=pdk.GRID_UM)
    return [Ringed("DN", "p", device)]


def filled(canvas):
    device = diode(canvas, 1.0, 1.0)
    ring(canvas, "p", device.grown(SPACE), gap=pdk.GRID_UM, fill=True)
    return [Ringed("DN", "p", device)]


def shared(canvas):
    left, right = diode(canvas, 1.0, 1.0), diode(canvas, 4.0, 1.0)
    ring(canvas, "p", left.union(right).grown(SPACE))
    return [Ringed("DA", "p", left), Ringed("DB", "p", right)]


def two_rings(canvas):
    left, right = diode(canvas, 1.0, 1.0), diode(canvas, 1.0 + PITCH, 1.0)
    ring(canvas, "p", left.grown(SPACE))
    ring(canvas, "p", right.grown(SPACE))
    return [Ringed("DA", "p", left), Ringed("DB", "p", right)]


def one_open(canvas, open_first):
    """DA on the left and DB on the right, each in a ring. The ring of DA (open_first) or of DB has a gap."""
    left, right = diode(canvas, 1.0, 1.0), diode(canvas, 1.0 + PITCH, 1.0)
    ring(canvas, "p", left.grown(SPACE), gap=pdk.GRID_UM if open_first else 0.0)
    ring(canvas, "p", right.grown(SPACE), gap=0.0 if open_first else pdk.GRID_UM)
    return [Ringed("DA", "p", left), Ringed("DB", "p", right)]


def nested(canvas, inner_first):
    """DA in a ring of its own, and that ring beside DB inside a second ring."""
    inside = diode(canvas, 2.0, 2.0)
    beside = diode(canvas, 6.0, 2.0)
    outer = ring(canvas, "p", inside.grown(SPACE))
    ring(canvas, "p", outer.union(beside).grown(SPACE))
    entries = [Ringed("DA", "p", inside), Ringed("DB", "p", beside)]
    return entries if inner_first else entries[::-1]


def wrong_kind(canvas):
    device = diode(canvas, 1.0, 1.0)
    ring(canvas, "n", device.grown(SPACE))
    return [Ringed("DN", "p", device)]


def no_contacts(canvas):
    device = diode(canvas, 1.0, 1.0)
    ring(canvas, "p", device.grown(SPACE), contacts=False)
    return [Ringed("DN", "p", device)]


def poly_across(canvas):
    device = diode(canvas, 1.0, 1.0)
    ring(canvas, "p", device.grown(SPACE), poly=True)
    return [Ringed("DN", "p", device)]


def not_found(canvas):
    device = diode(canvas, 1.0, 1.0)
    ring(canvas, "p", device.grown(SPACE))
    return [Ringed("DN", "p", device.moved(PITCH, 0.0))]


def no_activ(canvas):
    canvas.box("Metal1", 1.0, 1.0, 3.0, 2.0)
    return [Ringed("DN", "p", Box(1.0, 1.0, 3.0, 2.0))]


def undeclared(canvas):
    diode(canvas, 1.0, 1.0)
    return []


def mixed(canvas):
    """A, B and F in rings of their own (F in both holes of a barred ring), C and D sharing one, E's ring open."""
    entries = []
    a = diode(canvas, 1.0, 1.0)
    ring(canvas, "p", a.grown(SPACE))
    entries.append(Ringed("A", "p", a))

    b = diode(canvas, 1.0 + PITCH, 1.0, kind="p")
    ring(canvas, "n", b.grown(SPACE))
    entries.append(Ringed("B", "n", b))

    c, d = diode(canvas, 1.0 + 2 * PITCH, 1.0), diode(canvas, 4.0 + 2 * PITCH, 1.0)
    ring(canvas, "p", c.union(d).grown(SPACE))
    entries += [Ringed("C", "p", c), Ringed("D", "p", d)]

    e = diode(canvas, 1.0 + 4 * PITCH, 1.0)
    ring(canvas, "p", e.grown(SPACE), gap=pdk.GRID_UM)
    entries.append(Ringed("E", "p", e))

    lower = diode(canvas, 1.0 + 5 * PITCH, 1.0)
    upper = diode(canvas, 1.0 + 5 * PITCH, round(lower.y2 + 2 * SPACE + RING, 6))
    ring(canvas, "p", lower.union(upper).grown(SPACE), bar=round(lower.y2 + SPACE, 6))
    entries.append(Ringed("F", "p", lower.union(upper)))
    return entries


CASES = {case.__name__: case for case in (closed, gap, filled, shared, two_rings, one_open, nested, wrong_kind,
                                          no_contacts, poly_across, not_found, no_activ, undeclared, mixed)}


def write(folder, name, *options):
    """Draw a case into folder as the cell name and return its GDS path, with the .rings file beside it."""
    canvas = Canvas.new(name)
    drawn = Drawn(canvas.layout, canvas.cell, "", (), ringed=CASES[name](canvas, *options))
    path = drawn.write_gds(Path(folder) / f"{name}.gds")
    drawn.write_rings(path.with_suffix(".rings"))
    return path


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/rings")
    for case in CASES:
        options = (True,) if case in ("one_open", "nested") else ()
        print(write(out, case, *options))
