"""Transmission gate with half-size charge-injection dummies on both terminals."""

import math

from .. import pdk
from ..cell import Drawn
from ..draw import Box, Canvas, GridError
from ..mos import (STRIP_M1, TIE_HEIGHT, NW_PACT_ENC, NW_TIE_ENC, check_size, draw_mos, draw_tie,
                   mos_length, spice_line)

PORTS = ("A", "B", "G", "GB", "VDD", "VSS")

# ROUTING
RAIL = 0.60               # Metal3 verticals
RAIL_SPACE = 0.40         # Mn.b with margin
TERMINAL_SPACE = 1.20     # terminal rail to gate rail, which sets most of the gate-to-terminal coupling
DEVICE_GAP = 0.60         # diffusion gap between devices of a row (Act.b 0.21)
BUS_SPACE = 0.40          # Mn.e 0.24 beside a wide Metal2 bus
BUS_MAX = 0.60            # bus height; the two buses keep to the diffusion edges to cut A-B coupling
LINE = 0.34               # Metal2 gate lines
LINE_SPACE = 0.36
ROW_GAP = 1.00            # nmos diffusion to pmos diffusion (NW.d 0.31 plus the well edge)
VIA_SIDE = 0.035          # cut region inside a Metal1 strip
CUT = 0.19
MIN_ROW_FINGER = 1.2      # room for both terminal buses over the widest finger of a row
STAGGER = 0.40            # share of a switch finger that each terminal's contacts cover
MIN_STAGGER_FINGER = 2.0  # below this the switch is contacted over the whole finger
LU_B = 20.00              # LU.b, N+ to a substrate tie
TIE_TO_NMOS = 1.50        # the only substrate tie runs this far below the nmos diffusion


def _fingers(width, finger):
    return max(1, math.ceil(width / finger - 1e-9))


def _check(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} = {value!r} must be a positive finite number of um")


def dummy_sides(dummies):
    """Terminals that carry dummies: True is both, False none, or 'A', 'B', 'AB'."""
    if dummies is True:
        return "AB"
    if dummies is False:
        return ""
    if dummies in ("A", "B", "AB"):
        return dummies
    raise ValueError(f"dummies = {dummies!r} must be True, False, 'A', 'B' or 'AB'")


def devices(wn, wp, l, finger, dummies):
    """Devices of each row as (name, kind, drain, gate, source, width, fingers)."""
    for name, value in (("wn", wn), ("wp", wp), ("l", l), ("finger", finger)):
        _check(name, value)
    sides = dummy_sides(dummies)
    nn, npf = _fingers(wn, finger), _fingers(wp, finger)
    dn, dp = _fingers(wn / 2, finger), _fingers(wp / 2, finger)
    rows = {"n": [], "p": []}
    if "A" in sides:
        rows["n"].append(("MNDA", "n", "A", "GB", "A", wn / 2, dn))
        rows["p"].append(("MPDA", "p", "A", "G", "A", wp / 2, dp))
    rows["n"].append(("MN", "n", "A", "G", "B", wn, nn))
    rows["p"].append(("MP", "p", "A", "GB", "B", wp, npf))
    if "B" in sides:
        rows["n"].append(("MNDB", "n", "B", "GB", "B", wn / 2, dn))
        rows["p"].append(("MPDB", "p", "B", "G", "B", wp / 2, dp))
    check_size("n", wn, l, nn, device="MN (wn)")
    check_size("p", wp, l, npf, device="MP (wp)")
    for row in rows.values():
        for name, kind, _, _, _, width, nf in row:
            check_size(kind, round(width, 6), l, nf, device=name)
        widest = max(width / nf for _, _, _, _, _, width, nf in row)
        if row is rows["n"] and widest + TIE_TO_NMOS > LU_B + 1e-9:
            raise GridError(f"finger width {widest:.3f} um puts N+ {widest + TIE_TO_NMOS:.3f} um from the substrate "
                            f"tie, beyond the {pdk.um(LU_B)} um of LU.b")
        if widest < MIN_ROW_FINGER - 1e-9:
            raise GridError(f"finger width {widest:.3f} um is below {pdk.um(MIN_ROW_FINGER)} um, "
                            "which the two terminal buses over the diffusion need")
    return rows


def spice(name, rows, l):
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for kind in ("n", "p"):
        bulk = "VSS" if kind == "n" else "VDD"
        for dev, _, d, g, s, width, nf in rows[kind]:
            lines.append(spice_line(dev, kind, d, g, s, bulk, round(width, 6), l, nf))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def tgate(wn=12.0, wp=24.0, l=0.35, finger=4.0, dummies=True, name="tgate", layout=None, kit=pdk.DEFAULT_KIT):
    """Draw the tgate; returns the cell and its SPICE subcircuit."""
    pdk.check_kit(kit)
    rows = devices(wn, wp, l, finger, dummies)
    canvas = Canvas.new(name, layout, kit)

    # COLUMNS
    x_a = 0.0
    x_g = x_a + RAIL + TERMINAL_SPACE
    x0 = round(x_g + RAIL + RAIL_SPACE + 0.2, 6)
    widths = {k: round(sum(mos_length(l, d[6]) for d in rows[k]) + DEVICE_GAP * (len(rows[k]) - 1), 6)
              for k in rows}
    span = max(widths.values())
    x_gb = round(x0 + span + 0.2 + RAIL_SPACE, 6)
    x_b = round(x_gb + RAIL + TERMINAL_SPACE, 6)
    x_end = round(x_b + RAIL, 6)

    # ROWS
    fn = round(max(d[5] / d[6] for d in rows["n"]), 6)
    fp = round(max(d[5] / d[6] for d in rows["p"]), 6)
    line_pitch = LINE + LINE_SPACE
    y_n = 0.0
    y_p = round(y_n + fn + ROW_GAP, 6)

    placed = {}
    # Devices of a row line up on their gate bar side, so one gate line serves every bar.
    for kind, y, side, top in (("n", y_n, "bottom", None), ("p", y_p, "top", round(y_p + fp, 6))):
        x = pdk.snap(x0 + (span - widths[kind]) / 2)
        for dev in rows[kind]:
            dev_name, _, d, g, s, width, nf = dev
            finger_w = pdk.snap(width / nf)
            y_dev = y if top is None else round(top - finger_w, 6)
            # The switch's A columns are contacted near the A bus and its B columns near the B bus.
            stagger = pdk.snap(finger_w * STAGGER) if dev_name in ("MN", "MP") and finger_w >= MIN_STAGGER_FINGER else None
            placed[dev_name] = (dev, draw_mos(canvas, kind, round(finger_w * nf, 6), l, nf, x, y_dev, side,
                                                     well=False, stagger=stagger))
            x = round(x + mos_length(l, nf) + DEVICE_GAP, 6)

    # TERMINAL BUSES
    buses = {}
    for kind, y, finger_w in (("n", y_n, fn), ("p", y_p, fp)):
        half = min(round(pdk.snap((finger_w - BUS_SPACE) / 2 - 0.1), 6), BUS_MAX)
        lower = Box(0, round(y + 0.1, 6), 0, round(y + 0.1 + half, 6))
        upper = Box(0, round(y + finger_w - 0.1 - half, 6), 0, round(y + finger_w - 0.1, 6))
        # Each bus ends over the last strip of its own net, so that it does not run over the other
        # terminal's dummies.
        strips = {"A": [], "B": []}
        for dev, mos in (placed[d[0]] for d in rows[kind]):
            for index, strip in enumerate(mos.strips):
                strips[dev[2] if index % 2 == 0 else dev[4]].append(strip)
        right = max(strip.x2 for strip in strips["A"])
        left = min(strip.x1 for strip in strips["B"])
        buses[kind, "A"] = canvas.box("Metal2", x_a, upper.y1, right, upper.y2)
        buses[kind, "B"] = canvas.box("Metal2", left, lower.y1, x_end, lower.y2)
        for dev, mos in (placed[d[0]] for d in rows[kind]):
            for index, strip in enumerate(mos.strips):
                net = dev[2] if index % 2 == 0 else dev[4]
                bus = buses[kind, net]
                cut = Box(round(strip.x1 + VIA_SIDE, 6), bus.y1 + 0.05, round(strip.x2 - VIA_SIDE, 6), bus.y2 - 0.05)
                canvas.via("Via1", cut)
                canvas.rect("Metal1", Box(strip.x1, min(strip.y1, bus.y1), strip.x2, max(strip.y2, bus.y2)))

    # GATE LINES
    # The switch bar meets its line directly over it. Dummy bars reach the outer line with a stub.
    lines = {}
    for kind in ("n", "p"):
        first = placed[rows[kind][0][0]][1]
        inner = Box(0, round(first.bar.cy - LINE / 2, 6), 0, round(first.bar.cy + LINE / 2, 6))
        outer = inner.moved(0, -line_pitch if kind == "n" else line_pitch)
        switch = placed["MN" if kind == "n" else "MP"][1]
        switch_net = "G" if kind == "n" else "GB"
        dummy_net = "GB" if kind == "n" else "G"
        dummy_bars = [placed[d[0]][1].bar for d in rows[kind] if d[0] not in ("MN", "MP")]
        x_switch_rail = x_g if switch_net == "G" else x_gb
        x_dummy_rail = x_g if dummy_net == "G" else x_gb
        lo = min([switch.bar.x1, x_switch_rail])
        hi = max([switch.bar.x2, x_switch_rail + RAIL])
        lines[kind, switch_net] = canvas.box("Metal2", lo, inner.y1, hi, inner.y2)
        canvas.via("Via1", Box(round(switch.bar.cx - CUT / 2, 6), round(inner.cy - CUT / 2, 6),
                               round(switch.bar.cx + CUT / 2, 6), round(inner.cy + CUT / 2, 6)))
        if dummy_bars:
            lo = min([b.x1 for b in dummy_bars] + [x_dummy_rail])
            hi = max([b.x2 for b in dummy_bars] + [x_dummy_rail + RAIL])
            lines[kind, dummy_net] = canvas.box("Metal2", lo, outer.y1, hi, outer.y2)
            for bar in dummy_bars:
                cx = pdk.snap(bar.cx)
                stub = Box(round(cx - STRIP_M1 / 2, 6), min(bar.y1, outer.y1 - 0.02), round(cx + STRIP_M1 / 2, 6),
                           max(bar.y2, outer.y2 + 0.02))
                canvas.rect("Metal1", stub)
                canvas.via("Via1", Box(round(cx - CUT / 2, 6), round(outer.cy - CUT / 2, 6),
                                       round(cx + CUT / 2, 6), round(outer.cy + CUT / 2, 6)))

    # WELL TIES AND N-WELL
    # The ties keep the outer gate line's place even without dummies, which clears the pmos implant.
    y_bottom_line = round(placed[rows["n"][0][0]][1].bar.cy - LINE / 2 - line_pitch, 6)
    y_tie_n = round(y_bottom_line - 0.30 - TIE_HEIGHT, 6)
    _, vss = draw_tie(canvas, "p", x_a, x_end, y_tie_n)
    y_top_line = round(placed[rows["p"][0][0]][1].bar.cy + LINE / 2 + line_pitch, 6)
    y_tie_p = round(y_top_line + 0.30, 6)
    tie_p, vdd = draw_tie(canvas, "n", x_a, x_end, y_tie_p)
    p_devs = [placed[d[0]][1] for d in rows["p"]]
    well = Box(min(x_a - NW_TIE_ENC, p_devs[0].active.x1 - NW_PACT_ENC), round(y_p - NW_PACT_ENC, 6),
               max(x_end + NW_TIE_ENC, p_devs[-1].active.x2 + NW_PACT_ENC), round(tie_p.y2 + NW_TIE_ENC, 6))
    canvas.rect("NWell", well)

    # METAL3 RAILS AND PORTS
    rails = {"A": x_a, "G": x_g, "GB": x_gb, "B": x_b}
    reach = {"A": [buses["n", "A"], buses["p", "A"]], "B": [buses["n", "B"], buses["p", "B"]],
             "G": [lines[k, "G"] for k in ("n", "p") if (k, "G") in lines],
             "GB": [lines[k, "GB"] for k in ("n", "p") if (k, "GB") in lines]}
    for net, x in rails.items():
        targets = reach[net]
        rail = Box(x, min(t.y1 for t in targets), round(x + RAIL, 6), max(t.y2 for t in targets))
        for target in targets:
            canvas.via("Via2", Box(round(x + 0.05, 6), round(target.y1 + 0.05, 6),
                                   round(x + RAIL - 0.05, 6), round(target.y2 - 0.05, 6)))
        canvas.rect("Metal3", rail)
        canvas.pin("Metal3", net, rail)
    canvas.pin("Metal1", "VSS", vss)
    canvas.pin("Metal1", "VDD", vdd)
    canvas.normalise()

    return Drawn(canvas.layout, canvas.cell, spice(name, rows, l), PORTS, canvas.pins)
