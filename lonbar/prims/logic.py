"""Static CMOS inverter, NAND and NOR cells drawn with the MOS generator, for drivers and logic rows."""

import math

from .. import pdk
from ..cell import Drawn
from ..draw import Box, Canvas
from ..mos import (BAR_GAP, BAR_POLY, CNT, CNT_ACT_ENC, CNT_ACT_TO_GAT, CNT_GAT_ENC, CNT_SPACE, GAT_ENDCAP,
                   GAT_MIN_L, GAT_SPACE, M1_ENDCAP, NW_PACT_ENC, NW_TIE_ENC, PSD_GATE_ENC, SD_END, SD_MID, TIE_HEIGHT,
                   check_size, draw_mos, draw_tie, mos_length, spice_line)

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


def inverter_lengths(l, lp=None):
    """Gate length of each device kind; lp gives the pmos its own length."""
    return {"n": l, "p": l if lp is None else lp}


def inverter_devices(wn, wp, l, lp=None):
    """(name, kind, drain, gate, source, width, fingers) of an inverter with equal finger counts."""
    for label, value in (("wn", wn), ("wp", wp), ("l", l)) + ((("lp", lp),) if lp is not None else ()):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{label} = {value!r} must be a positive finite number of um")
    fingers = max(1, math.ceil(wn / FINGER_N - 1e-9))
    if not math.isclose(wp, 2 * wn, rel_tol=1e-9):
        raise ValueError(f"wp = {wp} um must be twice wn = {wn} um, which the row's pmos fingers assume")
    lengths = inverter_lengths(l, lp)
    check_size("n", wn, lengths["n"], fingers, device="MN (wn)")
    check_size("p", wp, lengths["p"], fingers, device="MP (wp)")
    return [("MN", "n", "Y", "A", "VSS", wn, fingers), ("MP", "p", "Y", "A", "VDD", wp, fingers)]


def inverter_spice(name, wn, wp, l, lp=None):
    lengths = inverter_lengths(l, lp)
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for dev, kind, d, g, s, width, nf in inverter_devices(wn, wp, l, lp):
        lines.append(spice_line(dev, kind, d, g, s, s, round(width, 6), lengths[kind], nf))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def inverter(wn=2.0, wp=4.0, l=0.13, name=None, layout=None, kit=pdk.DEFAULT_KIT, lp=None):
    """Draw an inverter; returns the cell and its SPICE subcircuit.

    The nmos row is at the bottom, the pmos row above it, and both gate bars meet between them. With lp
    the pmos has its own gate length, and both devices are centred on one gate line."""
    pdk.check_kit(kit)
    devices = inverter_devices(wn, wp, l, lp)
    lengths = inverter_lengths(l, lp)
    name = name or f"inv_{pdk.snap(wn):g}_{pdk.snap(wp):g}".replace(".", "p")
    canvas = Canvas.new(name, layout, kit)
    nf = devices[0][6]
    fn, fp = round(wn / nf, 6), round(wp / nf, 6)
    spans = {kind: mos_length(length, nf) for kind, length in lengths.items()}
    width = max(MIN_WIDTH, round(max(spans.values()) + 2 * EDGE, 6))
    xs = {kind: pdk.snap((width - span) / 2) for kind, span in spans.items()}

    # DEVICES
    y_n = round(TIE_TO_NMOS + TIE_HEIGHT, 6)
    y_p = round(y_n + fn + NMOS_TO_PMOS, 6)
    nmos = draw_mos(canvas, "n", wn, lengths["n"], nf, xs["n"], y_n, "top")
    pmos = draw_mos(canvas, "p", wp, lengths["p"], nf, xs["p"], y_p, "bottom", well=False)

    # TIES
    _, vss = draw_tie(canvas, "p", 0.0, width, 0.0)
    y_tie = round(y_p + fp + PMOS_TO_TIE, 6)
    tie, vdd = draw_tie(canvas, "n", 0.0, width, y_tie)
    canvas.rect("NWell", Box(-NW_TIE_ENC, round(y_p - NW_PACT_ENC, 6), round(width + NW_TIE_ENC, 6),
                             round(tie.y2 + NW_TIE_ENC, 6)))

    # GATE
    # Both contacted bars and the gap between them form one poly and one Metal1 plate, the input.
    gate_x1 = min(nmos.gates[0].x1, pmos.gates[0].x1)
    gate_x2 = max(nmos.gates[-1].x2, pmos.gates[-1].x2)
    span = round(gate_x2 - gate_x1, 6)
    pad = pdk.snap_up((BAR_POLY - span) / 2) if span < BAR_POLY else 0.0
    canvas.box("GatPoly", round(gate_x1 - pad, 6), nmos.gates[0].y2, round(gate_x2 + pad, 6), pmos.gates[0].y1)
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
    y_x2 = round(width - 0.25, 6)
    y_x1 = round(y_x2 - BUS, 6)
    for mos, bus in zip((nmos, pmos), buses):
        lo = min(mos.strips[1].x1, y_x1)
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
    return Drawn(canvas.layout, canvas.cell, inverter_spice(name, wn, wp, l, lp), PORTS, canvas.pins)


# NAND AND NOR
INPUTS = ("A", "B", "C")
RAILS = {"n": "VSS", "p": "VDD"}
WIDTHS = {"n": FINGER_N, "p": 2 * FINGER_N}
JOG = 0.13                # poly jog from the stack to the parallel pitch (Gat.a)
PIN_PITCH = 0.51          # Metal3 column 0.30 plus Mn.b 0.21
PIN_SHIFT = 0.10          # input via left of its gate contact, to keep Y clear of the right edge
VIA_PAD = 0.29            # Metal1 under a Via1 (V1.c1)


def gate_ports(inputs):
    return INPUTS[:inputs] + ("Y", "VDD", "VSS")


def _check_inputs(inputs):
    if isinstance(inputs, bool) or not isinstance(inputs, int) or inputs not in (2, 3):
        raise ValueError(f"inputs = {inputs!r} must be the whole number 2 or 3")


def _gate_devices(stacked, inputs, l):
    _check_inputs(inputs)
    for kind, width in WIDTHS.items():
        check_size(kind, width, l, 1)
    nodes = ["Y"] + [f"{stacked}{i}" for i in range(1, inputs)] + [RAILS[stacked]]
    rows = []
    for kind in ("n", "p"):
        rail = RAILS[kind]
        for i, pin in enumerate(INPUTS[:inputs]):
            drain, source = (nodes[i], nodes[i + 1]) if kind == stacked else ("Y", rail)
            rows.append((f"M{kind.upper()}{i}", kind, drain, pin, source, rail, WIDTHS[kind], 1))
    return rows


def nand_devices(inputs=2, l=0.13):
    """(name, kind, drain, gate, source, bulk, width, fingers) of a NAND; MN0 at A is next to Y."""
    return _gate_devices("n", inputs, l)


def nor_devices(inputs=2, l=0.13):
    """(name, kind, drain, gate, source, bulk, width, fingers) of a NOR; MP0 at A is next to Y."""
    return _gate_devices("p", inputs, l)


def _gate_spice(name, rows, inputs, l):
    lines = [f".subckt {name} {' '.join(gate_ports(inputs))}"]
    for dev, kind, d, g, s, b, width, nf in rows:
        lines.append(spice_line(dev, kind, d, g, s, b, width, l, nf))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def nand_spice(name, inputs=2, l=0.13):
    return _gate_spice(name, nand_devices(inputs, l), inputs, l)


def nor_spice(name, inputs=2, l=0.13):
    return _gate_spice(name, nor_devices(inputs, l), inputs, l)


def nand(inputs=2, l=0.13, name=None, layout=None, kit=pdk.DEFAULT_KIT):
    """Draw a NAND gate, an nmos stack from Y to VSS under parallel pmos; returns the cell and its SPICE subcircuit."""
    return _gate("nand", "n", inputs, l, name, layout, kit)


def nor(inputs=2, l=0.13, name=None, layout=None, kit=pdk.DEFAULT_KIT):
    """Draw a NOR gate, a pmos stack from VDD to Y over parallel nmos; returns the cell and its SPICE subcircuit."""
    return _gate("nor", "p", inputs, l, name, layout, kit)


def _row(canvas, x, y, finger, l, inputs, stacked):
    """One diffusion with a one-finger gate for each input, left to right; returns it, the gate x1s and the
    Metal1 strips of the contacted columns."""
    space = GAT_SPACE if stacked else SD_MID
    length = round(2 * SD_END + inputs * l + (inputs - 1) * space, 6)
    active = canvas.box("Activ", x, y, round(x + length, 6), round(y + finger, 6))
    gates = [round(x + SD_END + i * (l + space), 6) for i in range(inputs)]

    # CONTACTED COLUMNS
    # A stack is contacted only at its two ends; its inner nodes are bare diffusion at Gat.b.
    centres = [round(x + CNT_ACT_ENC + CNT / 2, 6)]
    centres += [round(g + l + CNT_ACT_TO_GAT + CNT / 2, 6) for g in (gates[-1:] if stacked else gates)]
    strips = []
    for cx in centres:
        column = Box(round(cx - CNT / 2, 6), round(y + CNT_ACT_ENC, 6), round(cx + CNT / 2, 6),
                     round(y + finger - CNT_ACT_ENC, 6))
        canvas.cuts("Cont", CNT, CNT_SPACE, column)
        strips.append(canvas.rect("Metal1", column.grown(M1_ENDCAP)))
    return active, gates, strips


def _gate(function, stacked, inputs, l, name, layout, kit):
    pdk.check_kit(kit)
    rows = _gate_devices(stacked, inputs, l)
    parallel = "p" if stacked == "n" else "n"
    if name is None:
        name = f"{function}{inputs}"
        if not math.isclose(l, GAT_MIN_L):
            name += f"_l{pdk.snap(l):g}".replace(".", "p")
    canvas = Canvas.new(name, layout, kit)
    width = round(2 * SD_END + inputs * l + (inputs - 1) * SD_MID + 2 * EDGE, 6)

    # DEVICES
    # The stack is shorter than the parallel row by a gate space per node and is centred under it.
    y_n = round(TIE_TO_NMOS + TIE_HEIGHT, 6)
    y_p = round(y_n + WIDTHS["n"] + NMOS_TO_PMOS, 6)
    origin = {"n": y_n, "p": y_p}
    inset = round((inputs - 1) * (SD_MID - GAT_SPACE) / 2, 6)
    stack, stack_gates, stack_strips = _row(canvas, round(EDGE + inset, 6), origin[stacked], WIDTHS[stacked], l,
                                            inputs, True)
    row, row_gates, row_strips = _row(canvas, EDGE, origin[parallel], WIDTHS[parallel], l, inputs, False)

    # TIES AND WELL
    _, vss = draw_tie(canvas, "p", 0.0, width, 0.0)
    tie, vdd = draw_tie(canvas, "n", 0.0, width, round(y_p + WIDTHS["p"] + PMOS_TO_TIE, 6))
    canvas.rect("NWell", Box(-NW_TIE_ENC, round(y_p - NW_PACT_ENC, 6), round(width + NW_TIE_ENC, 6),
                             round(tie.y2 + NW_TIE_ENC, 6)))
    # The implant keeps the inverter's lower edge, which covers that cell's gate bar, so that a row of
    # mixed cells has one straight pSD edge (pSD.b).
    canvas.box("pSD", 0.0, round(y_p - BAR_GAP - BAR_POLY - PSD_GATE_ENC, 6), width,
               round(y_p + WIDTHS["p"] + PSD_GATE_ENC, 6))

    # GATE LINES
    # Each stack finger runs past its endcap (Gat.c), jogs out to the parallel pitch and goes straight
    # on through the other row. The contacted heads lie a gate space (Gat.b) beyond every jog.
    toward = 1 if stacked == "n" else -1
    inner = stack.y2 if stacked == "n" else stack.y1
    outer = {"n": round(y_n - GAT_ENDCAP, 6), "p": round(y_p + WIDTHS["p"] + GAT_ENDCAP, 6)}
    jog_near = round(inner + toward * GAT_ENDCAP, 6)
    jog_far = round(jog_near + toward * JOG, 6)
    head_y = round(jog_far + toward * (GAT_SPACE + BAR_POLY / 2), 6)
    pad = pdk.snap_up((BAR_POLY - l) / 2) if l < BAR_POLY else 0.0
    pins = []
    for xs, xp in zip(stack_gates, row_gates):
        canvas.box("GatPoly", xs, outer[stacked], round(xs + l, 6), jog_far)
        canvas.box("GatPoly", xp, jog_near, round(xp + l, 6), outer[parallel])
        if xs != xp:
            canvas.box("GatPoly", min(xs, xp), jog_near, round(max(xs, xp) + l, 6), jog_far)
        head = canvas.box("GatPoly", round(xp - pad, 6), round(head_y - BAR_POLY / 2, 6), round(xp + l + pad, 6),
                          round(head_y + BAR_POLY / 2, 6))
        contacts = head.grown(-CNT_GAT_ENC)
        canvas.cuts("Cont", CNT, CNT_SPACE, contacts)
        x_pin = pdk.snap(head.cx - PIN_SHIFT)
        # One Metal1 plate covers the contact and the via, enclosing the contact by M1.c1 above and below.
        canvas.box("Metal1", min(round(x_pin - VIA_PAD / 2, 6), contacts.x1), round(head_y - VIA_PAD / 2, 6),
                   max(round(x_pin + VIA_PAD / 2, 6), contacts.x2), round(head_y + VIA_PAD / 2, 6))
        pins.append(x_pin)

    # SOURCES AND DRAINS
    # Rail columns run on Metal1 into their tie, and every Y column takes a Via1 onto the row's Metal2 bus.
    out_x1 = round(pins[-1] + PIN_PITCH - BUS / 2, 6)
    out_x2 = round(out_x1 + BUS, 6)
    ties = {"n": vss, "p": vdd}
    buses = {}
    for kind, active, strips in ((stacked, stack, stack_strips), (parallel, row, row_strips)):
        drains = strips[1::2]
        bus = canvas.box("Metal2", drains[0].x1, round(active.cy - BUS / 2, 6), out_x2, round(active.cy + BUS / 2, 6))
        for strip in strips[0::2]:
            rail = ties[kind]
            canvas.rect("Metal1", strip.union(Box(strip.x1, rail.cy, strip.x2, rail.cy)))
        for strip in drains:
            canvas.via_at("Via1", strip.cx, bus.cy)
        buses[kind] = bus

    # PINS
    # Inputs are C, B and A from left to right, and Y lies one pin pitch right of A.
    out = canvas.box("Metal2", out_x1, buses["n"].y1, out_x2, buses["p"].y2)
    for x_pin, pin in zip(pins, reversed(INPUTS[:inputs])):
        canvas.via_at("Via1", x_pin, head_y)
        box = canvas.box("Metal2", round(x_pin - BUS / 2, 6), round(head_y - CUT / 2 - 0.16, 6),
                         round(x_pin + BUS / 2, 6), round(head_y + CUT / 2 + 0.16, 6))   # M2.d area
        canvas.pin("Metal2", pin, box)
    canvas.pin("Metal2", "Y", out)
    canvas.pin("Metal1", "VSS", vss)
    canvas.pin("Metal1", "VDD", vdd)
    return Drawn(canvas.layout, canvas.cell, _gate_spice(name, rows, inputs, l), gate_ports(inputs), canvas.pins)
