"""cap_cmim ratio arrays: one row of active pieces inside a dummy ring, with compensated top-plate routing."""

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

# SG13G2 LAYOUT RULES
MIM_MIN_WIDTH = 1.14      # MIM.a
M5_MIM_ENC = 0.60         # MIM.c
MIM_VIA_ENC = 0.36        # MIM.d, taken for Vmim as well
TM1_MIM_SPACE = 0.60      # MIM.e
MIM_MIN_AREA = 1.30       # MIM.f
MIM_MAX_AREA = 5625.0     # MIM.g
VIA = 0.42                # TV1.a, and the Vmim cut of the kit's cmim cell
VIA_M5_ENC = 0.10         # TV1.c
VIA_TM1_ENC = 0.42        # TV1.d
VMIM_SPACE = 0.84         # Vmim pitch of the kit's cmim cell, wider than TV1.b
TM1_MIN_WIDTH = 1.64      # TM1.a
TM1_SPACE = 1.64          # TM1.b

# ARRAY
GAP = 4.0                 # MIM to MIM, the same beside every piece
PLATE_INSET = 2.0         # top plates of neighbouring pieces stand 2 x 2 + 4 = 8 um apart
DUMMY = 6.0               # dummy rows above and below the pieces, and the end columns
STRAP = TM1_MIN_WIDTH
CHANNEL = 3.0             # opening in a dummy row for a strap, MIM.e on both sides
M5_MARGIN = 2.5           # bottom plate beyond the outer MIM, room for the dummy ties
CLEAR = 8.5               # routing this far from the bottom plate, past the extractor's 8 um side halo
TIE_INSIDE = 0.5          # Vmim of a dummy tie, this far inside its MIM edge
TAP = 0.30                # substrate tie width
TAP_SPACE = 3.0           # substrate tie beside the bottom plate
MAX_PIECES = 16
WIDEST_BAR = 20.0

CAP_RATIO45_UNIT_UM = 48.0
CAP_RATIO3_UNIT_UM = 6.0


def dbu(value_um):
    return int(round(value_um / pdk.DBU_UM))


def snap_dbu(value_um):
    return dbu(pdk.snap(value_um))


def on_grid(value):
    """A length in database units rounded to the 5 nm grid."""
    return snap_dbu(value * pdk.DBU_UM)


@dataclass
class Piece:
    name: str
    node: str        # C1T, C2T or B
    width: int       # dbu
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
                         "MIM width (MIM.a)")
    area = width_um * height_um
    if area < MIM_MIN_AREA - 1e-9:
        raise RatioError(f"{label} has {area:.4f} um2 of MIM, below the {MIM_MIN_AREA:.2f} um2 of MIM.f")
    if area > MIM_MAX_AREA + 1e-9:
        raise RatioError(f"{label} has {area:.2f} um2 of MIM, above the {MIM_MAX_AREA:.0f} um2 "
                         "that MIM.g allows a device")


def order(pieces, gap):
    """Row order that brings the centroid of C1 nearest the area centroid of C2."""
    c1, units = pieces[0], [p for p in pieces[1:] if p.width == p.height]
    rect = [p for p in pieces[1:] if p.width != p.height]
    best = None
    count = len(pieces)
    for at_c1 in range(count):
        for at_rect in ([None] if not rect else [i for i in range(count) if i != at_c1]):
            row, spare = [], list(units)
            for index in range(count):
                row.append(c1 if index == at_c1 else rect[0] if index == at_rect else spare.pop())
            x, centres = 0, []
            for piece in row:
                centres.append(x + piece.width / 2)
                x += piece.width + gap
            weights = [p.width * p.height for p in row]
            c2 = sum(w * c for p, w, c in zip(row, weights, centres) if p.node == "C2T")
            c2 /= sum(w for p, w in zip(row, weights) if p.node == "C2T")
            offset = abs(centres[row.index(c1)] - c2)
            if best is None or offset < best[0] - 1e-6:
                best = (offset, row)
    return best[1]


def compensating_sides(area, perimeter):
    """Sides (long, short) of a rectangle with the given area and perimeter, or None."""
    half = perimeter / 4
    root = half * half - area
    if root < 0:
        return None
    return half + math.sqrt(root), half - math.sqrt(root)


def vmim_array(canvas, plate):
    """Vmim cuts on the kit's pitch, centred in a top plate, with TV1.d enclosure."""
    pitch = dbu(VIA + VMIM_SPACE)
    cut, enc = dbu(VIA), dbu(VIA_TM1_ENC)
    nx = max(1, (plate.width() - 2 * enc - cut) // pitch + 1)
    ny = max(1, (plate.height() - 2 * enc - cut) // pitch + 1)
    x0 = snap_dbu((plate.center().x - ((nx - 1) * pitch + cut) / 2) * pdk.DBU_UM)
    y0 = snap_dbu((plate.center().y - ((ny - 1) * pitch + cut) / 2) * pdk.DBU_UM)
    for i in range(nx):
        for j in range(ny):
            canvas.shape("Vmim", kdb.Box(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + cut, y0 + j * pitch + cut))
    return nx * ny


def tie(canvas, mim, side, along):
    """Join a dummy's top plate to the bottom plate: Vmim inside the edge, TopMetal1 out, TopVia1 down."""
    half_tm1, half_via = dbu(TM1_MIN_WIDTH / 2), dbu(VIA / 2)
    inside, cut = dbu(TIE_INSIDE), dbu(VIA)
    reach = dbu(TM1_MIM_SPACE + TM1_MIN_WIDTH)
    enc = dbu(VIA_TM1_ENC)
    if side in ("bottom", "top"):
        edge = mim.bottom if side == "bottom" else mim.top
        sign = -1 if side == "bottom" else 1
        vmim_y = edge - sign * (inside + cut)
        lo, hi = sorted((vmim_y - sign * enc, edge + sign * reach))
        canvas.shape("TopMetal1", kdb.Box(along - half_tm1, lo, along + half_tm1, hi))
        canvas.shape("Vmim", kdb.Box(along - half_via, min(vmim_y, edge - sign * inside),
                                     along + half_via, max(vmim_y, edge - sign * inside)))
        pad = edge + sign * (reach - dbu(TM1_MIN_WIDTH / 2))
        canvas.shape("TopVia1", kdb.Box(along - half_via, pad - half_via, along + half_via, pad + half_via))
    else:
        edge = mim.left if side == "left" else mim.right
        sign = -1 if side == "left" else 1
        vmim_x = edge - sign * (inside + cut)
        lo, hi = sorted((vmim_x - sign * enc, edge + sign * reach))
        canvas.shape("TopMetal1", kdb.Box(lo, along - half_tm1, hi, along + half_tm1))
        canvas.shape("Vmim", kdb.Box(min(vmim_x, edge - sign * inside), along - half_via,
                                     max(vmim_x, edge - sign * inside), along + half_via))
        pad = edge + sign * (reach - dbu(TM1_MIN_WIDTH / 2))
        canvas.shape("TopVia1", kdb.Box(pad - half_via, along - half_via, pad + half_via, along + half_via))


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
    # Small units get a wider gap so that a dummy tie fits beside every strap.
    gap = max(dbu(GAP), dbu(STRAP + 2 * TM1_SPACE + TM1_MIN_WIDTH) - pieces[0].width)
    gap = snap_dbu(gap * pdk.DBU_UM)
    row = order(pieces, gap)
    height = max(p.height for p in row)
    x = 0
    for piece in row:
        piece.box = kdb.Box(x, 0, x + piece.width, piece.height)
        x += piece.width + gap
    left, right = row[0].box.left, row[-1].box.right
    devices = []
    for piece in row:
        canvas.shape("MIM", piece.box)
        devices.append((piece.name, piece.node, piece.box))

    # TOP PLATES AND STRAPS
    # C1 leaves upwards and C2 downwards, through the same opening in the dummy row, so
    # every strap sees the same surroundings and C1's routing never crosses C2's.
    dummy, m5_margin, clear = dbu(DUMMY), dbu(M5_MARGIN), dbu(CLEAR)
    m5 = kdb.Box(left - gap - dummy - m5_margin, -gap - dummy - m5_margin,
                 right + gap + dummy + m5_margin, height + gap + dummy + m5_margin)
    land_low, land_high = m5.bottom - clear, m5.top + clear
    half_strap = dbu(STRAP / 2)
    straps = {"C1T": [], "C2T": []}
    for piece in row:
        cx, cy = on_grid(piece.box.center().x), on_grid(piece.box.center().y)
        inset = dbu(PLATE_INSET)
        if min(piece.width, piece.height) - 2 * inset >= dbu(TM1_MIN_WIDTH):
            plate = piece.box.enlarged(-inset, -inset)
        else:
            # A unit too small for the inset gets a plate of TM1.a around its centre instead.
            half = dbu(TM1_MIN_WIDTH / 2)
            plate = kdb.Box(cx - half, cy - half, cx + half, cy + half)
        canvas.shape("TopMetal1", plate)
        # A plate wider than a small unit overhangs it, and its cuts keep MIM.d to the MIM instead.
        room = dbu(VIA_TM1_ENC - MIM_VIA_ENC)
        vmim_array(canvas, plate & piece.box.enlarged(room, room))
        if piece.node == "C1T":
            strap = kdb.Box(cx - half_strap, plate.top - half_strap, cx + half_strap, land_high)
        else:
            strap = kdb.Box(cx - half_strap, land_low, cx + half_strap, plate.bottom + half_strap)
        canvas.shape("TopMetal1", strap)
        straps[piece.node].append(strap)

    # FILLERS ABOVE SHORT PIECES
    fillers = []
    for piece in row:
        room = height - gap - piece.height
        if room >= dbu(MIM_MIN_WIDTH) and piece.width * room * pdk.DBU_UM ** 2 >= MIM_MIN_AREA:
            count = math.ceil(piece.width * room * pdk.DBU_UM ** 2 / MIM_MAX_AREA)
            step = on_grid(piece.width // count)
            for index in range(count):
                x1 = piece.box.left + index * step
                x2 = piece.box.right if index == count - 1 else x1 + step - gap
                fillers.append(kdb.Box(x1, piece.height + gap, x2, height))

    # DUMMY RING
    # Rows above and below open a channel over every piece, used or not, so each piece sees the same edges.
    channel = dbu(CHANNEL / 2)
    outer_left, outer_right = left - gap - dummy, right + gap + dummy
    centres = [on_grid(p.box.center().x) for p in row]
    pitch = pieces[0].width + gap
    ring = []
    for y1 in (-gap - dummy, height + gap):
        edges = [outer_left] + [e for c in centres for e in (c - channel, c + channel)] + [outer_right]
        spots = [centres[0] - pitch // 2] + [(a + b) // 2 for a, b in zip(centres, centres[1:])] + [centres[-1] + pitch // 2]
        for (x1, x2), spot in zip(zip(edges[::2], edges[1::2]), spots):
            ring.append((kdb.Box(x1, y1, x2, y1 + dummy), "bottom" if y1 < 0 else "top", on_grid(spot)))
    for x1 in (outer_left, right + gap):
        ring.append((kdb.Box(x1, 0, x1 + dummy, height), "left" if x1 < left else "right", on_grid(height / 2)))
    for box in fillers:
        ring.append((box, "top", box.left + dbu(TM1_MIN_WIDTH)))
    for index, (box, side, along) in enumerate(ring):
        check_piece(f"dummy {index}", box.width() * pdk.DBU_UM, box.height() * pdk.DBU_UM)
        canvas.shape("MIM", box)
        tie(canvas, box, side, along)
        devices.append((f"D{index}", "B", box))

    # BOTTOM PLATE
    canvas.shape("Metal5", m5)
    pin = dbu(2.0)
    middle = on_grid(m5.center().y)
    canvas.pin_shape("Metal5", "B", kdb.Box(m5.left, middle - pin // 2, m5.left + pin, middle + pin // 2))

    # ROUTING
    # C2's straps meet on a bar below the array. C1's strap ends in a rectangle above it whose area
    # and perimeter are the bar's divided by the ratio, so both routes load their nodes in proportion.
    low = min(s.left for s in straps["C2T"])
    high = max(s.right for s in straps["C2T"])
    bar_width, sides = dbu(TM1_MIN_WIDTH), None
    while bar_width <= dbu(WIDEST_BAR):
        area = (high - low) * bar_width * pdk.DBU_UM ** 2
        perimeter = 2 * ((high - low) + bar_width) * pdk.DBU_UM
        sides = compensating_sides(area / plan.ratio, perimeter / plan.ratio)
        if sides and sides[1] >= TM1_MIN_WIDTH:
            break
        bar_width += dbu(0.05)
        sides = None
    if sides is None:
        raise RatioError(f"no routing rectangle for C1 fits ratio {plan.ratio:g} at a {plan.unit_um:g} um unit")
    bar = kdb.Box(low, land_low - bar_width, high, land_low)
    canvas.shape("TopMetal1", bar)
    canvas.pin_shape("TopMetal1", "C2T", bar)
    c1_strap = straps["C1T"][0]
    long_side, short_side = snap_dbu(sides[0]), snap_dbu(sides[1])
    middle = c1_strap.center().x
    land = kdb.Box(snap_dbu((middle - long_side / 2) * pdk.DBU_UM), land_high,
                   snap_dbu((middle - long_side / 2) * pdk.DBU_UM) + long_side, land_high + short_side)
    canvas.shape("TopMetal1", land)
    canvas.pin_shape("TopMetal1", "C1T", land)

    # SUBSTRATE TIE
    tap = kdb.Box(m5.left - dbu(TAP_SPACE) - dbu(TAP), m5.bottom, m5.left - dbu(TAP_SPACE), m5.top)
    canvas.shape("Activ", tap)
    canvas.shape("pSD", tap.enlarged(dbu(PSD_TIE_ENC), dbu(PSD_TIE_ENC)))
    d = pdk.DBU_UM
    cuts = Box(tap.left * d, tap.bottom * d, tap.right * d, tap.top * d).grown(-CNT_ACT_ENC)
    canvas.cuts("Cont", CNT, CNT_SPACE, cuts)
    metal = kdb.Box(tap.left, tap.bottom + dbu(CNT_ACT_ENC - M1_ENDCAP), tap.right, tap.top - dbu(CNT_ACT_ENC - M1_ENDCAP))
    canvas.shape("Metal1", metal)
    canvas.pin_shape("Metal1", "VSS", metal)
    canvas.normalise()

    lines = [f".subckt {name} {' '.join(PORTS)}"]
    lines += [spice_line(n, node, "B", box) for n, node, box in devices]
    lines.append(".ends")
    return Drawn(canvas.layout, canvas.cell, "\n".join(lines) + "\n", PORTS, canvas.pins)
