"""Mid-supply reference for amux4: an rhigh divider from VDD to VSS, decoupled on VCM by cmim pieces."""

import klayout.db as kdb

from .. import pdk
from ..cell import Drawn
from ..draw import Box, Canvas
from ..mos import CNT
from ..prims.cap_ratio import (GAP as MIM_GAP, MIM_MAX_AREA, PLATE_INSET, VIA_TM1_ENC, Piece, dbu,
                               top_plate)
from ..prims.polyres import PolyRes, draw_poly_resistor
from ..prims.ring import RING_WIDTH, draw_ring

PORTS = ("VCM", "VDD", "VSS")

# DIVIDER
# Each half is about 120 kOhm at typ. The sheet of rhigh rises by 45% at res wcs and -40 C, where VCM
# sees 87 kOhm against the 100 kOhm allowed.
SEGMENTS = 8              # straight segments in series in each half
RHIGH_W = 1.0
RHIGH_L = 10.0

# DECOUPLING
# Three squares of 5625 um2, the most MIM.g allows a device, give 25.3 pF at typ and 22.8 pF at cap bcs.
PIECES = 3
MIM_SIDE = 75.0

# SG13G2 LAYOUT RULES
RHIGH_MIN_W = 0.50        # Rhi.a
RHIGH_MIN_L = 0.50        # Rhi.f
RHIGH_SAL_CONT = 0.20     # Rhi.d, exactly
RHIGH_POLY_CONT = 0.07    # Cnt.d
RHIGH_IMPLANT = 0.18      # Rhi.c, pSD and nSD drawn identical for Rhi.b
RHIGH_EXTB = 0.18         # Rhi.e
RHIGH_SAL_SIDE = 0.20     # Sal.c
RHIGH_KIND = PolyRes(RHIGH_SAL_CONT, RHIGH_POLY_CONT, RHIGH_SAL_SIDE, (("pSD", RHIGH_IMPLANT), ("nSD", RHIGH_IMPLANT)),
                     RHIGH_EXTB)
PLATE_MARGIN = 2.0        # Metal5 beyond the MIM (MIM.c 0.6)

# LAYOUT
STRIP_SPACE = 1.0         # poly to poly, leaving SalBlock 0.6 apart (Sal.b 0.42)
RING_CLEAR = 1.2          # EXTBlock to the ring, whose pSD reaches 0.1 inside it (EXTB.c 0.31)
ROW_GAP = 2.5             # ring to the bottom plate
STACK = 2.0               # VCM vias from Metal3 to TopMetal1, two TopVia1 a side
STACK_GAP = 3.0           # ring to the stack
STACK_CLEAR = 1.5         # stack to the bottom plate (Mn.b 0.21 on its Metal5 island)
LINE = 1.0                # Metal2 and Metal3 to the ports
PAD_DROP = 0.5            # Metal1 below a bottom head for its Via1
BUS_DROP = 1.5            # ring to the Metal3 VCM bus
PIN_DROP = 2.5            # bus to the bottom edge

MAX_SEGMENTS = 16
MAX_RHIGH_W = 4.0
MAX_RHIGH_L = 50.0
MIN_MIM_SIDE = 10.0
MAX_PIECES = 8


def _pitch(rhigh_w):
    return round(rhigh_w + STRIP_SPACE, 6)


def _divider_width(segments, rhigh_w):
    """Width of the divider and its ring, outer edge to outer edge."""
    strips = 2 * segments
    span = strips * rhigh_w + (strips - 1) * STRIP_SPACE
    return round(span + 2 * (RHIGH_IMPLANT + RING_CLEAR + RING_WIDTH), 6)


def _plates_end(pieces, mim_side):
    """Right edge of the last top plate, from the left edge of the bottom plate."""
    return round(PLATE_MARGIN + pieces * mim_side + (pieces - 1) * MIM_GAP - PLATE_INSET, 6)


def check_size(segments, rhigh_w, rhigh_l, pieces, mim_side):
    """Refuse sizes that break a rule or do not fit the floorplan."""
    for label, value, high in (("segments", segments, MAX_SEGMENTS), ("pieces", pieces, MAX_PIECES)):
        if isinstance(value, bool) or not isinstance(value, int) or not 1 <= value <= high:
            raise ValueError(f"{label} = {value!r} must be a whole number from 1 to {high}")
    if segments % 2:
        raise ValueError(f"segments = {segments} must be even, so that VCM and both supplies leave at the bottom "
                         "of the divider")
    for label, value, low, high in (("rhigh_w", rhigh_w, RHIGH_MIN_W, MAX_RHIGH_W),           # Rhi.a
                                    ("rhigh_l", rhigh_l, RHIGH_MIN_L, MAX_RHIGH_L),           # Rhi.f
                                    ("mim_side", mim_side, MIN_MIM_SIDE, None)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{label} = {value!r} must be a length in um")
        if value < low - 1e-9 or (high is not None and value > high + 1e-9):
            raise ValueError(f"{label} = {value!r} um must lie from {low:.2f} to {high:.2f} um")
        if not pdk.on_grid(value):
            raise ValueError(f"{label} = {value} um is off the 5 nm grid")
    if mim_side * mim_side > MIM_MAX_AREA + 1e-9:
        raise ValueError(f"mim_side = {mim_side} um gives {mim_side * mim_side:.2f} um2 of MIM, above the "
                         f"{MIM_MAX_AREA:.0f} um2 that MIM.g allows a device")
    reach = _divider_width(segments, rhigh_w) + STACK_GAP + STACK + 2 * VIA_TM1_ENC
    if reach > _plates_end(pieces, mim_side) + 1e-9:
        raise ValueError(f"the divider and its VCM stack need {reach:.2f} um, wider than the "
                         f"{_plates_end(pieces, mim_side):.2f} um of top plate above them")


def devices(segments=SEGMENTS, rhigh_w=RHIGH_W, rhigh_l=RHIGH_L, pieces=PIECES, mim_side=MIM_SIDE):
    """Every device as (name, model, nets, w, l); an rhigh's third net is its substrate."""
    rows = []
    for half, top, bottom in (("A", "VDD", "VCM"), ("B", "VCM", "VSS")):
        nets = [top] + [f"{half.lower()}{k}" for k in range(1, segments)] + [bottom]
        for k in range(segments):
            rows.append((f"R{half}{k}", "rhigh", (nets[k], nets[k + 1], "VSS"), rhigh_w, rhigh_l))
    for k in range(pieces):
        rows.append((f"C{k}", "cap_cmim", ("VCM", "VSS"), mim_side, mim_side))
    return rows


def spice(name="vcm_ref", segments=SEGMENTS, rhigh_w=RHIGH_W, rhigh_l=RHIGH_L, pieces=PIECES, mim_side=MIM_SIDE):
    """Flat SPICE subcircuit, device for device as drawn."""
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for device, model, nets, w, l in devices(segments, rhigh_w, rhigh_l, pieces, mim_side):
        lines.append(f"X{device} {' '.join(nets)} {model} w={w:g}u l={l:g}u")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def _drop(canvas, head, cx):
    """Metal1 below a bottom head with a Via1 pair; returns the Metal2 over the vias."""
    canvas.box("Metal1", round(cx - 0.35, 6), round(head.y1 - PAD_DROP, 6), round(cx + 0.35, 6), head.y2)
    cy = pdk.snap(head.y1 - PAD_DROP / 2)
    cuts = Box(round(cx - 0.3, 6), round(cy - 0.095, 6), round(cx + 0.3, 6), round(cy + 0.095, 6))
    canvas.via("Via1", cuts)
    return cuts.grown(0.05)


def vcm_ref(name="vcm_ref", layout=None, kit=pdk.DEFAULT_KIT, segments=SEGMENTS, rhigh_w=RHIGH_W, rhigh_l=RHIGH_L,
            pieces=PIECES, mim_side=MIM_SIDE):
    """Draw the divider in a substrate ring with the MIM row above it; returns the cell and its SPICE subcircuit."""
    pdk.check_kit(kit)
    check_size(segments, rhigh_w, rhigh_l, pieces, mim_side)
    netlist = spice(name, segments, rhigh_w, rhigh_l, pieces, mim_side)
    canvas = Canvas.new(name, layout, kit)

    # DIVIDER
    # Half A takes the left strips and half B the right, mirrored, so both see the same ends.
    pitch = _pitch(rhigh_w)
    strips = 2 * segments
    heads = [draw_poly_resistor(canvas, RHIGH_KIND, round(k * pitch, 6), 0.0, rhigh_w, rhigh_l) for k in range(strips)]
    for k in range(strips - 1):
        which = 1 if k % 2 == 0 else 0
        left, right = heads[k][which], heads[k + 1][which]
        canvas.box("Metal1", left.x1, left.y1, right.x2, left.y2)

    # SUBSTRATE RING
    beside = round(RHIGH_IMPLANT + RING_CLEAR, 6)
    beyond = round(RHIGH_SAL_CONT + CNT + RHIGH_POLY_CONT + beside, 6)
    inner = Box(-beside, -beyond, round((strips - 1) * pitch + rhigh_w + beside, 6), round(rhigh_l + beyond, 6))
    ring = draw_ring(canvas, "p", inner)
    top_side, bottom_side = ring.metal[0], ring.metal[1]

    # VSS END
    vss_head = heads[-1][0]
    canvas.box("Metal1", vss_head.x1, round(inner.y1 - 0.3, 6), vss_head.x2, vss_head.y2)
    y_bus = round(ring.outer.y1 - BUS_DROP, 6)
    y_pins = round(y_bus - PIN_DROP, 6)
    vss_x = pdk.snap(vss_head.cx)
    canvas.via("Via1", Box(round(vss_x - 0.3, 6), round(bottom_side.cy - 0.095, 6), round(vss_x + 0.3, 6),
                           round(bottom_side.cy + 0.095, 6)))
    vss = canvas.box("Metal2", round(vss_x - LINE / 2, 6), y_pins, round(vss_x + LINE / 2, 6),
                     round(bottom_side.cy + 0.3, 6))

    # VDD END
    vdd_x = pdk.snap(heads[0][0].cx)
    via = _drop(canvas, heads[0][0], vdd_x)
    vdd = canvas.box("Metal2", round(vdd_x - LINE / 2, 6), y_pins, round(vdd_x + LINE / 2, 6), via.y2)

    # VCM TAP AND BUS
    left, right = heads[segments - 1][0], heads[segments][0]
    vcm_x = pdk.snap((left.x1 + right.x2) / 2)
    via = _drop(canvas, left, vcm_x)
    canvas.box("Metal2", round(vcm_x - LINE / 2, 6), round(y_bus - 0.3, 6), round(vcm_x + LINE / 2, 6), via.y2)
    canvas.via("Via2", Box(round(vcm_x - 0.3, 6), round(y_bus - 0.095, 6), round(vcm_x + 0.3, 6),
                           round(y_bus + 0.095, 6)))
    vcm = canvas.box("Metal3", round(vcm_x - LINE / 2, 6), y_pins, round(vcm_x + LINE / 2, 6),
                     round(y_bus + LINE / 2, 6))

    # BOTTOM PLATE
    x_mim = round(ring.outer.x1 + PLATE_MARGIN, 6)
    y_mim = round(ring.outer.y2 + ROW_GAP + PLATE_MARGIN, 6)
    m5 = canvas.box("Metal5", ring.outer.x1, round(ring.outer.y2 + ROW_GAP, 6),
                    round(x_mim + pieces * mim_side + (pieces - 1) * MIM_GAP + PLATE_MARGIN, 6),
                    round(y_mim + mim_side + PLATE_MARGIN, 6))

    # VSS UP TO THE BOTTOM PLATE
    canvas.stack(Box(round(top_side.x1 + 0.5, 6), round(top_side.cy - 0.15, 6), round(top_side.x2 - 0.5, 6),
                     round(top_side.cy + 0.15, 6)), "Metal1", "Metal5")
    canvas.box("Metal5", ring.outer.x1, round(top_side.cy - 0.2, 6), ring.outer.x2, round(m5.y1 + 0.5, 6))

    # PIECES AND TOP PLATES
    size = dbu(mim_side)
    plates = []
    for k in range(pieces):
        x = dbu(round(x_mim + k * (mim_side + MIM_GAP), 6))
        box = canvas.shape("MIM", kdb.Box(x, dbu(y_mim), x + size, dbu(y_mim) + size))
        plates.append(Box.from_dbu(top_plate(canvas, Piece(f"C{k}", "VCM", size, size, box))))
    for left_plate, right_plate in zip(plates, plates[1:]):
        canvas.box("TopMetal1", left_plate.x2, left_plate.y1, right_plate.x1, left_plate.y2)

    # VCM UP TO THE TOP PLATES
    stack_x1 = round(ring.outer.x2 + STACK_GAP, 6)
    stack = Box(stack_x1, round(m5.y1 - STACK_CLEAR - STACK, 6), round(stack_x1 + STACK, 6),
                round(m5.y1 - STACK_CLEAR, 6))
    canvas.box("Metal3", vcm.x1, round(y_bus - LINE / 2, 6), stack.x2, round(y_bus + LINE / 2, 6))
    canvas.box("Metal3", stack.x1, round(y_bus - LINE / 2, 6), stack.x2, stack.y2)
    # Via3 and Via4 stay at two by two, below the wider spacing that V3.b1 and V4.b1 ask of larger arrays.
    for cut in ("Via3", "Via4"):
        canvas.via(cut, stack.grown(-0.5))
    canvas.via("TopVia1", stack)
    lead = stack.grown(VIA_TM1_ENC)
    canvas.box("TopMetal1", lead.x1, lead.y1, lead.x2, round(plates[0].y1 + 1.0, 6))

    # PORTS
    canvas.pin("Metal3", "VCM", Box(vcm.x1, y_pins, vcm.x2, round(y_pins + 1.0, 6)))
    canvas.pin("Metal2", "VDD", Box(vdd.x1, y_pins, vdd.x2, round(y_pins + 1.0, 6)))
    canvas.pin("Metal2", "VSS", Box(vss.x1, y_pins, vss.x2, round(y_pins + 1.0, 6)))

    canvas.normalise()
    return Drawn(canvas.layout, canvas.cell, netlist, PORTS, canvas.pins)
