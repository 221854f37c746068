"""cap_cmim ratio arrays: one row of pieces inside a dummy ring, with top-plate routing in proportion."""

import math
from dataclasses import dataclass

import klayout.db as kdb

from .. import pdk
from ..cell import Drawn
from ..draw import Box, Canvas
from ..mos import CNT, CNT_ACT_ENC, CNT_SPACE, M1_ENDCAP, PSD_TIE_ENC
from .ratio import RatioError, ratio_plan

PORTS = ("C1T", "C2T", "B", "VSS")
MODEL = "cap_cmim"

CAP_RATIO45_UNIT_UM = 48.0
CAP_RATIO3_UNIT_UM = 6.0

# SG13G2 LAYOUT RULES
MIM_MIN_WIDTH = 1.14      # MIM.a
MIM_VIA_ENC = 0.36        # MIM.d, kept for Vmim as well
TM1_MIM_SPACE = 0.60      # MIM.e
MIM_MIN_AREA = 1.30       # MIM.f
MIM_MAX_AREA = 5625.0     # MIM.g
VIA = 0.42                # TV1.a, and the Vmim cut of the kit's cmim cell
VIA_TM1_ENC = 0.42        # TV1.d
VMIM_SPACE = 0.84         # Vmim space of the kit's cmim cell, wider than TV1.b
TM1_MIN_WIDTH = 1.64      # TM1.a
TM1_SPACE = 1.64          # TM1.b

# ARRAY
GAP = 4.0                 # MIM to MIM, the same beside every piece
PLATE_INSET = 2.0         # top plates of neighbouring pieces stand 2 x 2 + 4 = 8 um apart
DUMMY = 6.0               # dummy rows above and below the pieces, and the end columns
STRAP = TM1_MIN_WIDTH
CHANNEL = 3.0             # opening in a dummy row for a strap, MIM.e on both sides
M5_MARGIN = 2.5           # bottom plate beyond the outer MIM, room for the dummy ties (MIM.c, TV1.c)
CLEAR = 8.5               # routing this far from the bottom plate, past the extractor's 8 um side halo
TIE_INSIDE = 0.5          # Vmim of a dummy tie, this far inside its MIM edge
TAP = 0.30                # substrate tie width
TAP_SPACE = 3.0           # substrate tie beside the bottom plate
B_PIN = 2.0             # size of the B pin on the bottom plate
MAX_PIECES = 16
WIDEST_BAR = 20.0


def dbu(value_um):
    return int(round(value_um / pdk.DBU_UM))


def on_grid(value):
    """A length in database units rounded to the 5 nm grid."""
    return dbu(pdk.snap(value * pdk.DBU_UM))


@dataclass
class Piece:
    name: str
    node: str           # C1T, C2T or B
    width: int          # database units
    height: int
    box: kdb.Box = None


def pieces_of(plan):
    side = dbu(plan.unit_um)
    pieces = [Piece("C1", "C1T", side, side)]
    pieces += [Piece(f"C2_{index}", "C2T", side, side) for index in range(plan.units)]
    if plan.rect:
        pieces.append(Piece(f"C2_{plan.units}", "C2T", dbu(plan.rect[0]), dbu(plan.rect[1])))
    return pieces


def check_piece(label, width_um, height_um):
    if min(width_um, height_um) < MIM_MIN_WIDTH - 1e-9:
        raise RatioError(f"{label} is {width_um:.3f} by {height_um:.3f} um, below the {MIM_MIN_WIDTH:.2f} um "
                         "MIM width of MIM.a")
    area = width_um * height_um
    if area < MIM_MIN_AREA - 1e-9:
        raise RatioError(f"{label} has {area:.4f} um2 of MIM, below the {MIM_MIN_AREA:.2f} um2 of MIM.f")
    if area > MIM_MAX_AREA + 1e-9:
        raise RatioError(f"{label} has {area:.2f} um2 of MIM, above the {MIM_MAX_AREA:.2f} um2 "
                         "that MIM.g allows a device")


def centroid_offset(row, gap):
    """Distance along the row between the centre of C1 and the area centroid of C2, in database units."""
    x, centres = 0, []
    for piece in row:
        centres.append(x + piece.width / 2)
        x += piece.width + gap
    weights = [p.width * p.height for p in row]
    c2 = sum(w * c for p, w, c in zip(row, weights, centres) if p.node == "C2T")
    c2 /= sum(w for p, w in zip(row, weights) if p.node == "C2T")
    c1 = next(c for p, c in zip(row, centres) if p.node == "C1T")
    return abs(c1 - c2)


def order(pieces, gap):
    """The row order that brings C1's centre nearest C2's centroid; the first such order on a tie."""
    c1 = pieces[0]
    units = [p for p in pieces[1:] if p.width == p.height]
    rect = [p for p in pieces[1:] if p.width != p.height]
    count, best = len(pieces), None
    for at_c1 in range(count):
        for at_rect in ([None] if not rect else [i for i in range(count) if i != at_c1]):
            spare = list(units)
            row = [c1 if i == at_c1 else rect[0] if i == at_rect else spare.pop(0) for i in range(count)]
            offset = centroid_offset(row, gap)
            if best is None or offset < best[0] - 1e-6:
                best = (offset, row)
    return best[1]


def compensating_sides(area, perimeter):
    """Sides (long, short) of the rectangle with this area and perimeter, or None where there is none."""
    half = perimeter / 4
    root = half * half - area
    if root < 0:
        return None
    return half + math.sqrt(root), half - math.sqrt(root)


def vmim_array(canvas, room):
    """Vmim cuts on the kit's pitch, centred in room, with the TV1.d enclosure inside it."""
    pitch = dbu(VIA + VMIM_SPACE)
    cut, enc = dbu(VIA), dbu(VIA_TM1_ENC)
    nx = max(1, (room.width() - 2 * enc - cut) // pitch + 1)
    ny = max(1, (room.height() - 2 * enc - cut) // pitch + 1)
    x0 = on_grid(room.center().x - ((nx - 1) * pitch + cut) / 2)
    y0 = on_grid(room.center().y - ((ny - 1) * pitch + cut) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * pitch, y0 + j * pitch
            canvas.shape("Vmim", kdb.Box(x, y, x + cut, y + cut))
    return nx * ny


def tie(canvas, mim, side, along):
    """Join a dummy's top plate to the bottom plate: Vmim inside one edge, TopMetal1 out, TopVia1 down.

    along is the tie's centre on that edge, and each box below is (from, to) along the edge and
    (inward, outward) distance from it."""
    half_tm1, half_via = dbu(TM1_MIN_WIDTH / 2), dbu(VIA / 2)
    inside, cut, enc = dbu(TIE_INSIDE), dbu(VIA), dbu(VIA_TM1_ENC)
    reach = dbu(TM1_MIM_SPACE + TM1_MIN_WIDTH)
    pad = reach - half_tm1
    boxes = {
        "TopMetal1": (along - half_tm1, along + half_tm1, -(inside + cut + enc), reach),
        "Vmim": (along - half_via, along + half_via, -(inside + cut), -inside),
        "TopVia1": (along - half_via, along + half_via, pad - half_via, pad + half_via),
    }
    for layer, (a1, a2, d1, d2) in boxes.items():
        if side == "bottom":
            box = kdb.Box(a1, mim.bottom - d2, a2, mim.bottom - d1)
        elif side == "top":
            box = kdb.Box(a1, mim.top + d1, a2, mim.top + d2)
        elif side == "left":
            box = kdb.Box(mim.left - d2, a1, mim.left - d1, a2)
        else:
            box = kdb.Box(mim.right + d1, a1, mim.right + d2, a2)
        canvas.shape(layer, box)


def top_plate(canvas, piece):
    """TopMetal1 plate and its Vmim cuts; returns the plate."""
    cx, cy = on_grid(piece.box.center().x), on_grid(piece.box.center().y)
    inset = dbu(PLATE_INSET)
    if min(piece.width, piece.height) - 2 * inset >= dbu(TM1_MIN_WIDTH):
        plate = piece.box.enlarged(-inset, -inset)
    else:
        # A unit too small for the inset gets a TM1.a square at its centre, which may overhang it.
        half = dbu(TM1_MIN_WIDTH / 2)
        plate = kdb.Box(cx - half, cy - half, cx + half, cy + half)
    canvas.shape("TopMetal1", plate)
    room = dbu(VIA_TM1_ENC - MIM_VIA_ENC)
    vmim_array(canvas, plate & piece.box.enlarged(room, room))
    return plate


def dummy_ring(row, gap, height):
    """Dummy MIM around the row as (box, side of its tie, centre of its tie)."""
    dummy, channel = dbu(DUMMY), dbu(CHANNEL / 2)
    left, right = row[0].box.left, row[-1].box.right
    outer_left, outer_right = left - gap - dummy, right + gap + dummy
    centres = [on_grid(p.box.center().x) for p in row]
    pitch = next(p.width for p in row if p.node == "C1T") + gap
    ring = []

    # ROWS ABOVE AND BELOW
    # Every piece gets an opening above and below, used or not, so each piece sees the same edges.
    # Ties sit halfway between openings, and the end ones as far from the last opening.
    edges = [outer_left] + [e for c in centres for e in (c - channel, c + channel)] + [outer_right]
    spots = [centres[0] - pitch // 2] + [(a + b) // 2 for a, b in zip(centres, centres[1:])]
    spots.append(centres[-1] + pitch // 2)
    for y1, side in ((-gap - dummy, "bottom"), (height + gap, "top")):
        for x1, x2, spot in zip(edges[::2], edges[1::2], spots):
            ring.append((kdb.Box(x1, y1, x2, y1 + dummy), side, on_grid(spot)))

    # END COLUMNS
    for x1, side in ((outer_left, "left"), (right + gap, "right")):
        ring.append((kdb.Box(x1, 0, x1 + dummy, height), side, on_grid(height / 2)))

    # FILLERS ABOVE SHORT PIECES
    for piece in row:
        room = height - gap - piece.height
        if room < dbu(MIM_MIN_WIDTH) or piece.width * room * pdk.DBU_UM ** 2 < MIM_MIN_AREA:
            continue
        count = math.ceil(piece.width * room * pdk.DBU_UM ** 2 / MIM_MAX_AREA)
        step = on_grid(piece.width // count)
        for index in range(count):
            x1 = piece.box.left + index * step
            x2 = piece.box.right if index == count - 1 else x1 + step - gap
            ring.append((kdb.Box(x1, piece.height + gap, x2, height), "top", x1 + dbu(TM1_MIN_WIDTH)))
    return ring


def routing(canvas, straps, ratio, low_edge, high_edge):
    """C2's bar below the array and C1's rectangle above it, in area and perimeter as 1 to ratio."""
    low = min(s.left for s in straps["C2T"])
    high = max(s.right for s in straps["C2T"])
    bar_width, sides = dbu(TM1_MIN_WIDTH), None
    while sides is None and bar_width <= dbu(WIDEST_BAR):
        area = (high - low) * bar_width * pdk.DBU_UM ** 2
        perimeter = 2 * ((high - low) + bar_width) * pdk.DBU_UM
        sides = compensating_sides(area / ratio, perimeter / ratio)
        if sides is None or sides[1] < TM1_MIN_WIDTH:
            sides = None
            bar_width += dbu(0.05)
    if sides is None:
        raise RatioError(f"no TopMetal1 rectangle of at least {TM1_MIN_WIDTH:.2f} um (TM1.a) can route C1 "
                         f"in proportion at ratio {ratio:g}")
    bar = canvas.shape("TopMetal1", kdb.Box(low, low_edge - bar_width, high, low_edge))
    long_side, short_side = on_grid(dbu(sides[0])), on_grid(dbu(sides[1]))
    x1 = on_grid(straps["C1T"][0].center().x - long_side / 2)
    land = canvas.shape("TopMetal1", kdb.Box(x1, high_edge, x1 + long_side, high_edge + short_side))
    return bar, land


def substrate_tie(canvas, m5):
    tap = kdb.Box(m5.left - dbu(TAP_SPACE + TAP), m5.bottom, m5.left - dbu(TAP_SPACE), m5.top)
    canvas.shape("Activ", tap)
    canvas.shape("pSD", tap.enlarged(dbu(PSD_TIE_ENC), dbu(PSD_TIE_ENC)))
    d = pdk.DBU_UM
    canvas.cuts("Cont", CNT, CNT_SPACE, Box(tap.left * d, tap.bottom * d, tap.right * d, tap.top * d).grown(-CNT_ACT_ENC))
    end = dbu(CNT_ACT_ENC - M1_ENDCAP)
    return canvas.shape("Metal1", kdb.Box(tap.left, tap.bottom + end, tap.right, tap.top - end))


def spice_line(name, plus, minus, box):
    w, l = box.width() * pdk.DBU_UM, box.height() * pdk.DBU_UM
    return f"X{name} {plus} {minus} {MODEL} w={w:.6g}u l={l:.6g}u"


def cap_ratio(ratio, unit_um=6.0, name=None, layout=None, kit=pdk.DEFAULT_KIT):
    """Draw C2/C1 = ratio from square units of side unit_um; returns the cell and its SPICE subcircuit."""
    pdk.check_kit(kit)
    plan = ratio_plan(ratio, unit_um)
    pieces = pieces_of(plan)
    if len(pieces) > MAX_PIECES:
        raise RatioError(f"ratio {plan.ratio:g} needs {len(pieces)} pieces, more than the {MAX_PIECES} "
                         "that one row takes")
    check_piece("the unit", plan.unit_um, plan.unit_um)
    if plan.rect:
        check_piece("the compensating rectangle", *plan.rect)
    if name is None:
        name = f"cap_ratio_{plan.ratio:g}_{plan.unit_um:g}".replace(".", "p")
    canvas = Canvas.new(name, layout, kit)

    # ROW OF PIECES
    # Small units get a wider gap so that a dummy tie fits between two straps.
    gap = on_grid(max(dbu(GAP), dbu(STRAP + 2 * TM1_SPACE + TM1_MIN_WIDTH) - pieces[0].width))
    row = order(pieces, gap)
    height = max(p.height for p in row)
    x = 0
    for piece in row:
        piece.box = canvas.shape("MIM", kdb.Box(x, 0, x + piece.width, piece.height))
        x += piece.width + gap
    devices = [(p.name, p.node, p.box) for p in row]

    # BOTTOM PLATE
    margin = dbu(DUMMY + M5_MARGIN) + gap
    m5 = canvas.shape("Metal5", kdb.Box(row[0].box.left - margin, -margin, row[-1].box.right + margin, height + margin))
    middle, half_pin = on_grid(m5.center().y), dbu(B_PIN / 2)
    canvas.pin_shape("Metal5", "B", kdb.Box(m5.left, middle - half_pin, m5.left + 2 * half_pin, middle + half_pin))

    # TOP PLATES AND STRAPS
    # C1 leaves upwards and C2 downwards through the same kind of opening in the dummy rows, so
    # every strap has the same surroundings and no route crosses another.
    low_edge, high_edge = m5.bottom - dbu(CLEAR), m5.top + dbu(CLEAR)
    half_strap = dbu(STRAP / 2)
    straps = {"C1T": [], "C2T": []}
    for piece in row:
        plate = top_plate(canvas, piece)
        cx = on_grid(piece.box.center().x)
        if piece.node == "C1T":
            strap = kdb.Box(cx - half_strap, plate.top - half_strap, cx + half_strap, high_edge)
        else:
            strap = kdb.Box(cx - half_strap, low_edge, cx + half_strap, plate.bottom + half_strap)
        straps[piece.node].append(canvas.shape("TopMetal1", strap))

    # DUMMY RING
    for index, (box, side, along) in enumerate(dummy_ring(row, gap, height)):
        check_piece(f"dummy {index}", box.width() * pdk.DBU_UM, box.height() * pdk.DBU_UM)
        canvas.shape("MIM", box)
        tie(canvas, box, side, along)
        devices.append((f"D{index}", "B", box))

    # ROUTING AND PORTS
    # Both routes lie over bare substrate with nothing else within the side halo, so a rectangle with
    # the bar's area and perimeter over the ratio loads C1 in proportion to C2.
    bar, land = routing(canvas, straps, plan.ratio, low_edge, high_edge)
    canvas.pin_shape("TopMetal1", "C2T", bar)
    canvas.pin_shape("TopMetal1", "C1T", land)
    canvas.pin_shape("Metal1", "VSS", substrate_tie(canvas, m5))
    canvas.normalise()

    lines = [f".subckt {name} {' '.join(PORTS)}"]
    lines += [spice_line(n, node, "B", box) for n, node, box in devices]
    lines.append(".ends")
    return Drawn(canvas.layout, canvas.cell, "\n".join(lines) + "\n", PORTS, canvas.pins)
