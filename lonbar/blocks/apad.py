"""Analog input pad: bond pad, dual-diode primary, rppd series resistor and grounded-gate nmos secondary."""

from dataclasses import dataclass

from .. import pdk
from ..cell import Drawn, Ringed
from ..draw import Box, Canvas
from ..mos import CNT, CNT_ACT_ENC, CNT_SPACE, draw_mos, spice_line
from ..prims.polyres import PolyRes, draw_poly_resistor
from ..prims.ring import RING_WIDTH, draw_ring

PORTS = ("PAD", "CORE", "VDD", "VSS")

# BOND PAD
PAD = 70.0                # TopMetal2 square
OPENING = 60.0            # passivation opening (Pad.aR 30, Pas.c 2.1)
PAD_VIA_INSET = 1.5       # TopVia2 row from the pad edge (Pad.gR 1.4), outside the opening (Pad.kR)
PAD_TO_ACTIV = 11.5       # opening to the nearest diffusion (Pad.d1R 11.2)
EXIT = 10.0               # width of the TopMetal1 strap from the pad to the diodes, which runs past Pad.fR (7.0)

# PRIMARY DIODES
STRIPE_LENGTH = 28.0
STRIPE_WIDTH = 0.78      # the kit's smallest antenna diode side (its xschem device check)
STRIPES = 2
STRIPE_GAP = 0.50         # stripe to ring diffusion (pSD.d 0.18 plus the ring's pSD)
DIODE_PSD = 0.18          # pSD.c
MIN_STRIPE = 0.78
BLOCK_GAP = 8.0           # between the two diode rings

# SECONDARY
RPPD_W = 2.0
RPPD_L = 1.1
SECONDARY_W = 8.0
SECONDARY_L = 0.5
SECONDARY_NF = 2
DEVICE_GAP = 0.50         # device to its ring (pSD.j 0.30 plus the ring's pSD)

# RPPD (Rppd.a to Rppd.e)
RPPD_SAL_CONT = 0.20      # Rppd.c, exactly
RPPD_POLY_CONT = 0.07     # Cnt.d
RPPD_PSD = 0.18           # Rppd.b
RPPD_EXTB = 0.18          # Rppd.d
RPPD_SAL_SIDE = 0.20      # Sal.c
RPPD_KIND = PolyRes(RPPD_SAL_CONT, RPPD_POLY_CONT, RPPD_SAL_SIDE, (("pSD", RPPD_PSD),), RPPD_EXTB)

# WIRING
RAIL = 3.0                # Metal2 supply rails along the core edge
STRAP = 3.0               # Metal2 from each diode ring to its rail
LINE = 0.60               # Metal2 and Metal3 of CORE
ROW_SPACE = 1.5           # between rows of devices


@dataclass(frozen=True)
class PadSize:
    stripe_length: float = STRIPE_LENGTH
    stripe_width: float = STRIPE_WIDTH
    stripes: int = STRIPES
    rppd_w: float = RPPD_W
    rppd_l: float = RPPD_L
    secondary_w: float = SECONDARY_W
    secondary_l: float = SECONDARY_L
    secondary_nf: int = SECONDARY_NF


def check_size(size):
    """Refuse a pad whose devices do not fit under the pad's width or break a rule of their own."""
    longest = round((PAD - BLOCK_GAP) / 2 - 2 * (STRIPE_GAP + RING_WIDTH), 6)
    if isinstance(size.stripes, bool) or not isinstance(size.stripes, int) or not 1 <= size.stripes <= 8:
        raise ValueError(f"stripes = {size.stripes!r} must be a whole number from 1 to 8")
    if isinstance(size.secondary_nf, bool) or not isinstance(size.secondary_nf, int) or size.secondary_nf not in (2, 4, 6, 8):
        raise ValueError(f"secondary_nf = {size.secondary_nf!r} must be 2, 4, 6 or 8, so that sources take both ends")
    for label, value, low, high in (("stripe_length", size.stripe_length, 2.0, longest),
                                    ("stripe_width", size.stripe_width, MIN_STRIPE, 2.0),
                                    ("rppd_w", size.rppd_w, 0.5, 4.0),          # Rppd.a
                                    ("rppd_l", size.rppd_l, 0.5, 20.0),         # Rppd.e
                                    ("secondary_w", size.secondary_w, 0.3, 40.0),
                                    ("secondary_l", size.secondary_l, 0.13, 2.0)):  # Gat.a1
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not low - 1e-9 <= value <= high + 1e-9:
            raise ValueError(f"{label} = {value!r} um must lie from {low:.2f} to {high:.2f} um")
        if not pdk.on_grid(value):
            raise ValueError(f"{label} = {value} um is off the 5 nm grid")


def spice(name="apad", size=PadSize()):
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for index in range(size.stripes):
        lines.append(f"XDN{index} VSS PAD dantenna w={size.stripe_length:g}u l={size.stripe_width:g}u")
    for index in range(size.stripes):
        lines.append(f"XDP{index} PAD VDD dpantenna w={size.stripe_length:g}u l={size.stripe_width:g}u")
    lines.append(f"XR1 PAD CORE VSS rppd w={size.rppd_w:g}u l={size.rppd_l:g}u")
    lines.append(spice_line("MG", "n", "CORE", "VSS", "VSS", "VSS", size.secondary_w, size.secondary_l,
                            size.secondary_nf))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def _stripe(canvas, kind, box):
    """One diode stripe along x, contacted along its length, with a via stack up to Metal5."""
    canvas.rect("Activ", box)
    canvas.rect("Recog.diode", box)
    if kind == "p":
        canvas.rect("pSD", box.grown(DIODE_PSD))
    canvas.cuts("Cont", CNT, CNT_SPACE, box.grown(-CNT_ACT_ENC))
    canvas.rect("Metal1", box)
    canvas.stack(Box(round(box.x1 + 0.3, 6), round(box.cy - 0.1, 6), round(box.x2 - 0.3, 6), round(box.cy + 0.1, 6)),
                 "Metal1", "Metal5")


def _diode(canvas, kind, x, y, size):
    """A primary diode of parallel stripes in its own ring, the ring's lower left corner at (x, y)."""
    gap, width = STRIPE_GAP, size.stripe_width
    cell = round(2 * gap + width, 6)
    inner_x1, inner_y1 = round(x + RING_WIDTH, 6), round(y + RING_WIDTH, 6)
    inner = Box(inner_x1, inner_y1, round(inner_x1 + size.stripe_length + 2 * gap, 6),
                round(inner_y1 + size.stripes * cell + (size.stripes - 1) * RING_WIDTH, 6))
    bars = []
    stripes = []
    for index in range(size.stripes):
        y1 = round(inner_y1 + index * (cell + RING_WIDTH), 6)
        stripes.append(Box(round(inner_x1 + gap, 6), round(y1 + gap, 6), round(inner_x1 + gap + size.stripe_length, 6),
                           round(y1 + gap + width, 6)))
        if index:
            bars.append((round(y1 - RING_WIDTH, 6), y1))
    ring = draw_ring(canvas, "p" if kind == "n" else "n", inner, bars=bars)
    for stripe in stripes:
        _stripe(canvas, kind, stripe)

    # PAD PLATE
    plate = Box(stripes[0].x1, stripes[0].y1, stripes[-1].x2, stripes[-1].y2)
    canvas.rect("Metal5", plate.grown(0.1))
    canvas.via("TopVia1", plate)
    area = stripes[0]
    for stripe in stripes[1:]:
        area = area.union(stripe)
    return ring, area


def apad(size=PadSize(), name="apad", layout=None, kit=pdk.DEFAULT_KIT):
    check_size(size)
    canvas = Canvas.new(name, layout, kit)
    ringed = []

    # SUPPLY RAILS
    width = PAD
    vss_rail = canvas.box("Metal2", -STRAP, 0.0, round(width / 2 - 3.0, 6), RAIL)
    vdd_rail = canvas.box("Metal2", round(width / 2 + 3.0, 6), 0.0, round(width + STRAP, 6), RAIL)

    # SECONDARY NMOS IN ITS RING
    # Sources take the even columns, so both outer columns are VSS and the ring sees no CORE metal.
    y_ring = round(vss_rail.cy - RING_WIDTH / 2, 6)
    trial = draw_mos(Canvas.new("trial", kit=kit), "n", size.secondary_w, size.secondary_l, size.secondary_nf, 0.0, 0.0)
    extent = trial.active.union(trial.bar).union(Box(trial.gates[0].x1, trial.gates[0].y1, trial.gates[-1].x2,
                                                     trial.gates[-1].y2))
    x_mos = pdk.snap(width / 2 - 8.0 - extent.width / 2)
    y_mos = round(y_ring + RING_WIDTH + DEVICE_GAP - extent.y1, 6)
    mos = draw_mos(canvas, "n", size.secondary_w, size.secondary_l, size.secondary_nf, x_mos, y_mos)
    body = extent.moved(x_mos, y_mos)
    inner = Box(round(body.x1 - DEVICE_GAP, 6), round(y_ring + RING_WIDTH, 6), round(body.x2 + DEVICE_GAP, 6),
                round(body.y2 + DEVICE_GAP + 0.6, 6))
    mos_ring = draw_ring(canvas, "p", inner)
    ringed.append(Ringed("MG", "p", mos.active))
    for strip in mos.strips[0::2]:
        canvas.box("Metal1", strip.x1, strip.y1, strip.x2, inner.y2)
    canvas.box("Metal1", round(mos.bar.cx - 0.15, 6), inner.y1, round(mos.bar.cx + 0.15, 6), mos.bar.y2)
    x = round(mos_ring.outer.x1 + 0.4, 6)
    while x < mos_ring.outer.x2 - 0.3:
        canvas.via_at("Via1", x, vss_rail.cy)
        x = round(x + 0.5, 6)

    # RPPD
    x_res = pdk.snap(width / 2 - size.rppd_w / 2)
    y_res = round(mos_ring.outer.y2 + ROW_SPACE + 1.0, 6)
    core_head, pad_head = draw_poly_resistor(canvas, RPPD_KIND, x_res, y_res, size.rppd_w, size.rppd_l)

    # CORE
    bus_y = round(mos_ring.outer.y2 + 0.8, 6)
    drains = mos.strips[1::2]
    for drain in drains:
        canvas.via_at("Via1", drain.cx, round(drain.y2 - 0.15, 6))
        canvas.box("Metal2", round(drain.cx - LINE / 2, 6), round(drain.y2 - 0.45, 6), round(drain.cx + LINE / 2, 6),
                   round(bus_y + LINE / 2, 6))
    canvas.box("Metal2", round(drains[0].cx - LINE / 2, 6), round(bus_y - LINE / 2, 6),
               round(core_head.cx + LINE / 2, 6), round(bus_y + LINE / 2, 6))
    canvas.via_at("Via1", core_head.cx, core_head.cy)
    canvas.box("Metal2", round(core_head.cx - LINE / 2, 6), round(bus_y - LINE / 2, 6), round(core_head.cx + LINE / 2, 6),
               round(core_head.cy + 0.3, 6))
    canvas.via_at("Via2", core_head.cx, bus_y)
    core = canvas.box("Metal3", round(core_head.cx - LINE / 2, 6), 0.0, round(core_head.cx + LINE / 2, 6),
                      round(bus_y + 0.3, 6))

    # PAD SIDE OF THE RPPD
    reach = max(size.rppd_w, 2.0)
    landing = canvas.box("Metal1", round(width / 2 - reach / 2, 6), pad_head.y1, round(width / 2 + reach / 2, 6),
                         round(pad_head.y2 + 1.6, 6))
    canvas.stack(Box(round(landing.x1 + 0.3, 6), round(landing.y2 - 1.3, 6), round(landing.x2 - 0.3, 6),
                     round(landing.y2 - 0.3, 6)))

    # PRIMARY DIODES
    y_diode = round(landing.y2 + ROW_SPACE + 0.5, 6)
    block = round(size.stripe_length + 2 * STRIPE_GAP + 2 * RING_WIDTH, 6)
    n_ring, n_area = _diode(canvas, "n", 0.0, y_diode, size)
    p_ring, p_area = _diode(canvas, "p", round(width - block, 6), y_diode, size)
    ringed += [Ringed("DN", "p", n_area), Ringed("DP", "n", p_area)]
    top = max(n_ring.outer.y2, p_ring.outer.y2)

    # RINGS TO THE RAILS
    for side, rail, x1, x2 in ((n_ring.metal[2], vss_rail, -STRAP, n_ring.metal[2].x2),
                               (p_ring.metal[3], vdd_rail, p_ring.metal[3].x1, round(width + STRAP, 6))):
        canvas.box("Metal2", x1, rail.y1, x2, side.y2)
        canvas.via("Via1", Box(round(side.x1 + 0.12, 6), round(side.y1 + 0.1, 6), round(side.x2 - 0.12, 6),
                               round(side.y2 - 0.1, 6)))

    # BOND PAD
    y_pad = round(top + PAD_TO_ACTIV - (PAD - OPENING) / 2, 6)
    pad = canvas.box("TopMetal2", 0.0, y_pad, width, round(y_pad + PAD, 6))
    # TopMetal1 lies only under the rim, where the vias are, because a full plate under the opening adds about 9 fF.
    opening = pad.grown(-(PAD - OPENING) / 2)
    for frame in (Box(pad.x1, pad.y1, pad.x2, opening.y1), Box(pad.x1, opening.y2, pad.x2, pad.y2),
                  Box(pad.x1, opening.y1, opening.x1, opening.y2), Box(opening.x2, opening.y1, pad.x2, opening.y2)):
        canvas.rect("TopMetal1", frame)
    canvas.rect("dfpad", pad)
    canvas.rect("Passiv", opening)
    for layer in ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        canvas.rect(f"{layer}.nofill", pad)
    band = round(PAD_VIA_INSET + 0.9, 6)
    for strip in (Box(pad.x1 + PAD_VIA_INSET, pad.y1 + PAD_VIA_INSET, pad.x2 - PAD_VIA_INSET, pad.y1 + band),
                  Box(pad.x1 + PAD_VIA_INSET, pad.y2 - band, pad.x2 - PAD_VIA_INSET, pad.y2 - PAD_VIA_INSET),
                  Box(pad.x1 + PAD_VIA_INSET, pad.y1 + band + 1.06, pad.x1 + band, pad.y2 - band - 1.06),
                  Box(pad.x2 - band, pad.y1 + band + 1.06, pad.x2 - PAD_VIA_INSET, pad.y2 - band - 1.06)):
        canvas.cuts("TopVia2", 0.9, 1.06, Box(*(round(v, 6) for v in (strip.x1, strip.y1, strip.x2, strip.y2))))

    # TOPMETAL1 FROM THE PAD TO THE DIODES AND THE RPPD
    canvas.box("TopMetal1", 0.0, round(y_diode - 0.5, 6), width, round(top + 0.5, 6))
    canvas.box("TopMetal1", round(width / 2 - EXIT / 2, 6), round(landing.y2 - 1.8, 6), round(width / 2 + EXIT / 2, 6),
               pad.y1)

    # PORTS
    canvas.pin("TopMetal2", "PAD", opening)
    canvas.pin("Metal3", "CORE", Box(core.x1, 0.0, core.x2, 1.0))
    canvas.pin("Metal2", "VSS", vss_rail)
    canvas.pin("Metal2", "VDD", vdd_rail)

    origin = canvas.bbox()
    canvas.normalise()
    ringed = [Ringed(entry.name, entry.ring, entry.box.moved(-origin.x1, -origin.y1)) for entry in ringed]
    return Drawn(canvas.layout, canvas.cell, spice(name, size), PORTS, canvas.pins, ringed=ringed)
