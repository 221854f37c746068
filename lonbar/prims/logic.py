"""Static CMOS inverter drawn with the MOS generator, for drivers and logic rows."""

import math

from .. import pdk
from ..cell import Drawn
from ..draw import Box, Canvas
from ..mos import (BAR_POLY, NW_PACT_ENC, NW_TIE_ENC, TIE_HEIGHT, check_size, draw_mos, draw_tie, mos_length,
                   spice_line)

PORTS = ("A", "Y", "VDD", "VSS")

# ROW GEOMETRY
FINGER_N = 2.0            # nmos finger of every logic cell; the pmos finger is twice that
TIE_TO_NMOS = 0.50        # pSD of the tie 0.30 from the nmos gate (pSD.j)
NMOS_TO_PMOS = 1.10       # pmos bar and its pSD 0.30 from the nmos gate (pSD.j)
PMOS_TO_TIE = 0.50        # N+ tie 0.18 beyond the pmos pSD (pSD.d)
EDGE = 0.30               # diffusion to the cell edge
MIN_WIDTH = 1.60          # room for two Metal3 pin columns (Mn.b)
BUS = 0.30                # Metal2 drain bus
CUT = 0.19


def inverter_devices(wn, wp, l):
    """(name, kind, drain, gate, source, width, fingers) of an inverter with equal finger counts."""
    for label, value in (("wn", wn), ("wp", wp), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{label} = {value!r} must be a positive finite number of um")
    fingers = max(1, math.ceil(wn / FINGER_N - 1e-9))
    if not math.isclose(wp, 2 * wn, rel_tol=1e-9):
        raise ValueError(f"wp = {wp} um must be twice wn = {wn} um, which the row's pmos fingers assume")
    check_size("n", wn, l, fingers)
    check_size("p", wp, l, fingers)
    return [("MN", "n", "Y", "A", "VSS", wn, fingers), ("MP", "p", "Y", "A", "VDD", wp, fingers)]


def inverter_spice(name, wn, wp, l):
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for dev, kind, d, g, s, width, nf in inverter_devices(wn, wp, l):
        lines.append(spice_line(dev, kind, d, g, s, s, round(width, 6), l, nf))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def inverter(wn=2.0, wp=4.0, l=0.13, name=None, layout=None, kit=pdk.DEFAULT_KIT):
    """Draw an inverter; returns the cell and its SPICE subcircuit.

    The nmos row is at the bottom, the pmos row above it, and both gate bars meet between them."""
    pdk.check_kit(kit)
    devices = inverter_devices(wn, wp, l)
    name = name or f"inv_{pdk.snap(wn):g}_{pdk.snap(wp):g}".replace(".", "p")
    canvas = Canvas.new(name, layout, kit)
    nf = devices[0][6]
    fn, fp = round(wn / nf, 6), round(wp / nf, 6)
    length = mos_length(l, nf)
    width = max(MIN_WIDTH, round(length + 2 * EDGE, 6))
    x = pdk.snap((width - length) / 2)

    # DEVICES
    y_n = round(TIE_TO_NMOS + TIE_HEIGHT, 6)
    y_p = round(y_n + fn + NMOS_TO_PMOS, 6)
    nmos = draw_mos(canvas, "n", wn, l, nf, x, y_n, "top")
    pmos = draw_mos(canvas, "p", wp, l, nf, x, y_p, "bottom", well=False)

    # TIES
    _, vss = draw_tie(canvas, "p", 0.0, width, 0.0)
    y_tie = round(y_p + fp + PMOS_TO_TIE, 6)
    tie, vdd = draw_tie(canvas, "n", 0.0, width, y_tie)
    canvas.rect("NWell", Box(-NW_TIE_ENC, round(y_p - NW_PACT_ENC, 6), round(width + NW_TIE_ENC, 6),
                             round(tie.y2 + NW_TIE_ENC, 6)))

    # GATE
    # Both contacted bars and the gap between them form one poly and one Metal1 plate, the input.
    span = round(nmos.gates[-1].x2 - nmos.gates[0].x1, 6)
    pad = pdk.snap_up((BAR_POLY - span) / 2) if span < BAR_POLY else 0.0
    canvas.box("GatPoly", round(nmos.gates[0].x1 - pad, 6), nmos.gates[0].y2, round(nmos.gates[-1].x2 + pad, 6),
               pmos.gates[0].y1)
    gate = canvas.rect("Metal1", Box(min(nmos.bar.x1, pmos.bar.x1), nmos.bar.y1,
                                     max(nmos.bar.x2, pmos.bar.x2), pmos.bar.y2))

    # SOURCES AND DRAINS
    buses = []
    for mos, rail in ((nmos, vss), (pmos, vdd)):
        bus = Box(mos.strips[0].x1, round(mos.active.cy - BUS / 2, 6), mos.strips[-1].x2,
                  round(mos.active.cy + BUS / 2, 6))
        for index, strip in enumerate(mos.strips):
            if index % 2 == 0:
                canvas.rect("Metal1", strip.union(Box(strip.x1, rail.cy, strip.x2, rail.cy)))
            else:
                canvas.via_at("Via1", strip.cx, bus.cy)
        buses.append(bus)

    # OUTPUT AND INPUT PINS
    # Y runs up the right side on Metal2 and A leaves the gate plate on the left, so that each can
    # take its own Metal3 column.
    drains = [s for m in (nmos, pmos) for i, s in enumerate(m.strips) if i % 2 == 1]
    y_x2 = round(width - 0.25, 6)
    y_x1 = round(y_x2 - BUS, 6)
    for bus in buses:
        lo = min(drains[0].x1, y_x1)
        canvas.rect("Metal2", Box(lo, bus.y1, y_x2, bus.y2))
    out = canvas.rect("Metal2", Box(y_x1, buses[0].y1, y_x2, buses[1].y2))
    a_x1 = 0.25
    a_cut = Box(round(a_x1 + 0.055, 6), round(pdk.snap(gate.cy) - CUT / 2, 6), round(a_x1 + 0.055 + CUT, 6),
                round(pdk.snap(gate.cy) + CUT / 2, 6))
    canvas.rect("Metal1", Box(a_x1, gate.y1, gate.x2, gate.y2))
    canvas.via("Via1", a_cut)
    a_pad = canvas.rect("Metal2", Box(a_x1, round(a_cut.y1 - 0.16, 6), round(a_x1 + BUS, 6),
                                      round(a_cut.y2 + 0.16, 6)))   # M2.d area
    canvas.pin("Metal2", "A", a_pad)
    canvas.pin("Metal2", "Y", out)
    canvas.pin("Metal1", "VSS", vss)
    canvas.pin("Metal1", "VDD", vdd)
    return Drawn(canvas.layout, canvas.cell, inverter_spice(name, wn, wp, l), PORTS, canvas.pins)
