"""sg13_lv_nmos and sg13_lv_pmos devices and well ties, drawn flat into a canvas."""

import math
from dataclasses import dataclass

from . import pdk
from .draw import Box, GridError

# SG13G2 LAYOUT RULES
ACT_MIN_WIDTH = 0.15      # Act.a
ACT_SD_EXT = 0.23         # Act.c
GAT_MIN_L = 0.13          # Gat.a1, Gat.a2
GAT_SPACE = 0.18          # Gat.b
GAT_ENDCAP = 0.18         # Gat.c
CNT = 0.16                # Cnt.a
CNT_SPACE = 0.18          # Cnt.b
CNT_ACT_ENC = 0.07        # Cnt.c
CNT_GAT_ENC = 0.07        # Cnt.d
CNT_GAT_TO_ACT = 0.14     # Cnt.e
CNT_ACT_TO_GAT = 0.11     # Cnt.f
M1_ENDCAP = 0.05          # M1.c1
M1_MIN_AREA = 0.09        # M1.d
PSD_GATE_ENC = 0.30       # pSD.i
PSD_TIE_ENC = 0.10        # pSD.c1 is 0.03, widened for pSD.a (0.31)
NW_PACT_ENC = 0.31        # NW.c
NW_TIE_ENC = 0.24         # NW.e

# DERIVED PITCHES
SD_END = CNT_ACT_ENC + CNT + CNT_ACT_TO_GAT        # contacted end of the diffusion
SD_MID = 2 * CNT_ACT_TO_GAT + CNT                   # contacted strip between two gates
STRIP_M1 = CNT + 2 * M1_ENDCAP                      # metal over a contact column
BAR_POLY = CNT + 2 * CNT_GAT_ENC                    # contacted poly bar
BAR_GAP = GAT_ENDCAP                                # diffusion edge to the poly bar
TIE_HEIGHT = CNT + 2 * CNT_ACT_ENC
MIN_FINGER = CNT + 2 * CNT_ACT_ENC                  # a finger must hold a contact

# GENERATOR LIMITS
# A unit slip (1e6 for 1e-6, nm for um) must be refused before anything is drawn. The largest device of
# amux4 is the 120 um, 30-finger pmos of the channel's input side.
MAX_FINGERS = 100         # fingers of one device
MAX_WIDTH = 500.0         # total width of one device, um
MAX_L = 10.0              # gate length, um

MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}


@dataclass
class Mos:
    kind: str
    w: float
    l: float
    nf: int
    active: Box
    strips: list       # Metal1 over each source/drain column, left to right
    gates: list        # poly fingers
    bar: Box           # Metal1 over the contacted poly bar

    @property
    def finger(self):
        return round(self.w / self.nf, 6)


def mos_length(l, nf):
    """Drawn diffusion length of a device along x."""
    return round(2 * SD_END + nf * l + (nf - 1) * SD_MID, 6)


def check_size(kind, w, l, nf, device=None):
    """Finger width of a device, after refusing any size the generator cannot draw."""
    where = f"{device}: " if device else ""
    if kind not in MODELS:
        raise ValueError(f"{where}device kind {kind!r} is not 'n' or 'p'")
    for name, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{where}{name} = {value!r} is not a finite number of um")
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise ValueError(f"{where}finger count {nf!r} must be a whole number of at least 1")

    # largest sizes first, so that a unit slip is named as one
    if w > MAX_WIDTH + 1e-9:
        raise ValueError(f"{where}w = {w:g} um is above the largest device width, {MAX_WIDTH:g} um")
    if nf > MAX_FINGERS:
        raise ValueError(f"{where}{nf} fingers are above the largest finger count, {MAX_FINGERS} per device")
    if l > MAX_L + 1e-9:
        raise ValueError(f"{where}l = {l:g} um is above the largest gate length, {MAX_L:g} um")

    if l < GAT_MIN_L - 1e-9 or not pdk.on_grid(l):
        raise GridError(f"{where}l = {l:g} um must be at least {pdk.um(GAT_MIN_L)} um (Gat.a1) and on the 5 nm grid")
    finger = w / nf
    if finger < MIN_FINGER - 1e-9:
        raise GridError(f"{where}finger width {finger:.3f} um is below {pdk.um(MIN_FINGER)} um, which a contact needs")
    if not pdk.on_grid(finger):
        raise GridError(f"{where}finger width {w:g}/{nf} um is off the 5 nm grid")
    return round(finger, 6)


def draw_mos(canvas, kind, w, l, nf, x, y, gate_side="bottom", well=True, stagger=None):
    """Draw a device with its lower left diffusion corner at (x, y); fingers run along y.

    A pmos gets its own N-well unless well is False, for a row that shares one. With stagger (a
    length in um), even columns are contacted only over the top stagger of the finger and odd
    columns only over the bottom, so that drain and source metal never face each other."""
    finger = check_size(kind, w, l, nf)
    length = mos_length(l, nf)
    active = canvas.box("Activ", x, y, x + length, y + finger)

    # GATES
    gates = []
    for i in range(nf):
        gx = round(x + SD_END + i * (l + SD_MID), 6)
        gates.append(Box(gx, round(y - GAT_ENDCAP, 6), round(gx + l, 6), round(y + finger + GAT_ENDCAP, 6)))

    bar_x1, bar_x2 = gates[0].x1, gates[-1].x2
    if bar_x2 - bar_x1 < BAR_POLY:
        pad = pdk.snap_up((BAR_POLY - (bar_x2 - bar_x1)) / 2)
        bar_x1, bar_x2 = round(bar_x1 - pad, 6), round(bar_x2 + pad, 6)
    if gate_side == "bottom":
        bar_poly = Box(bar_x1, round(y - BAR_GAP - BAR_POLY, 6), bar_x2, round(y - BAR_GAP, 6))
    elif gate_side == "top":
        bar_poly = Box(bar_x1, round(y + finger + BAR_GAP, 6), bar_x2, round(y + finger + BAR_GAP + BAR_POLY, 6))
    else:
        raise ValueError(f"gate side {gate_side!r} is not 'bottom' or 'top'")
    for gate in gates:
        canvas.rect("GatPoly", gate.union(Box(gate.x1, bar_poly.y1, gate.x2, bar_poly.y2)))
    canvas.rect("GatPoly", bar_poly)
    canvas.cuts("Cont", CNT, CNT_SPACE, bar_poly.grown(-CNT_GAT_ENC))
    metal_x1, metal_x2 = bar_x1, bar_x2
    if (metal_x2 - metal_x1) * STRIP_M1 < M1_MIN_AREA:
        pad = pdk.snap_up((M1_MIN_AREA / STRIP_M1 - (metal_x2 - metal_x1)) / 2)
        metal_x1, metal_x2 = round(metal_x1 - pad, 6), round(metal_x2 + pad, 6)
    bar = canvas.rect("Metal1", Box(metal_x1, round(bar_poly.cy - STRIP_M1 / 2, 6),
                                    metal_x2, round(bar_poly.cy + STRIP_M1 / 2, 6)))

    # SOURCE AND DRAIN COLUMNS
    centres = [round(x + CNT_ACT_ENC + CNT / 2, 6)]
    centres += [round(g.x2 + CNT_ACT_TO_GAT + CNT / 2, 6) for g in gates]
    strips = []
    for index, cx in enumerate(centres):
        column_y1, column_y2 = round(y + CNT_ACT_ENC, 6), round(y + finger - CNT_ACT_ENC, 6)
        if stagger is not None:
            if stagger < CNT - 1e-9 or stagger > column_y2 - column_y1 + 1e-9 or not pdk.on_grid(stagger):
                raise GridError(f"stagger {stagger:g} um must hold a contact ({pdk.um(CNT)} um), fit the finger "
                                "and lie on the grid")
            if index % 2 == 0:
                column_y1 = round(column_y2 - stagger, 6)
            else:
                column_y2 = round(column_y1 + stagger, 6)
        column = Box(round(cx - CNT / 2, 6), column_y1, round(cx + CNT / 2, 6), column_y2)
        canvas.cuts("Cont", CNT, CNT_SPACE, column)
        strips.append(canvas.rect("Metal1", Box(round(cx - STRIP_M1 / 2, 6), round(column_y1 - M1_ENDCAP, 6),
                                                round(cx + STRIP_M1 / 2, 6), round(column_y2 + M1_ENDCAP, 6))))

    # IMPLANT
    if kind == "p":
        canvas.rect("pSD", active.grown(PSD_GATE_ENC).union(bar_poly.grown(PSD_GATE_ENC)))
        if well:
            canvas.rect("NWell", active.grown(NW_PACT_ENC))
    return Mos(kind, round(w, 6), l, nf, active, strips, gates, bar)


def draw_tie(canvas, kind, x1, x2, y):
    """A contacted tie strip along x from x1 to x2 with its lower edge at y.

    kind 'p' is a substrate tie (P+ in the substrate), kind 'n' an N-well tie; the
    caller draws the N-well around an 'n' tie."""
    active = canvas.box("Activ", x1, y, x2, round(y + TIE_HEIGHT, 6))
    canvas.cuts("Cont", CNT, CNT_SPACE, active.grown(-CNT_ACT_ENC))
    metal = canvas.rect("Metal1", Box(x1, round(active.cy - STRIP_M1 / 2, 6), x2, round(active.cy + STRIP_M1 / 2, 6)))
    if kind == "p":
        canvas.rect("pSD", active.grown(PSD_TIE_ENC))
    elif kind != "n":
        raise ValueError(f"tie kind {kind!r} is not 'n' or 'p'")
    return active, metal


def spice_line(name, kind, d, g, s, b, w, l, nf):
    return f"X{name} {d} {g} {s} {b} {MODELS[kind]} w={w:g}u l={l:g}u ng={nf}"
