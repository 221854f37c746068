"""One amux4 channel: input-side and output-side tgates in series, a shunt tgate to VCM, and their drivers."""

from dataclasses import dataclass

import klayout.db as kdb

from .. import pdk
from ..cell import Drawn
from ..draw import Box, Canvas
from ..mos import NW_TIE_ENC, PSD_TIE_ENC, TIE_HEIGHT, spice_line
from ..prims.logic import inverter, inverter_devices
from ..prims.tgate import devices as tgate_devices, tgate
from .place import COLUMN, Placed, column, region, strip_labels, transform

PORTS = ("IN", "OUT", "MID", "VCM", "S", "SB", "H", "HB", "VDD", "VSS")
GATES = ("GO", "GOB", "GI", "GIB", "GS", "GSB")


@dataclass(frozen=True)
class Switch:
    wn: float
    wp: float
    l: float = 0.35
    finger: float = 5.0
    dummies: object = True


@dataclass(frozen=True)
class Size:
    wn: float
    wp: float
    l: float = 0.13


INSIDE = Switch(60.0, 120.0, finger=4.0, dummies="B")   # dummies on the middle node only
OUTSIDE = Switch(12.0, 24.0, finger=4.0)
SHUNT = Switch(4.0, 8.0, l=0.13, finger=4.0, dummies=False)
DRIVER = Size(32.0, 64.0)
PRE = Size(8.0, 16.0)
DELAY = Size(2.0, 4.0)
SHUNT_CHAIN = (Size(2.0, 4.0), Size(2.0, 4.0), Size(4.0, 8.0))


def stages(driver=DRIVER, pre=PRE, delay=DELAY, shunt_chain=SHUNT_CHAIN):
    """Inverters as (name, input, output, size).

    S and SB each reach the output-side gates through two inverters and the input-side gates
    through four, so that the output side is open before the input side starts to open. H and HB
    reach the shunt gates through three."""
    rows = []
    for side, inp, inv in (("", "S", "SB"), ("B", "SB", "S")):
        n1, n2, n3 = f"n1{side.lower()}", f"n2{side.lower()}", f"n3{side.lower()}"
        rows += [(f"IPRE{side}", inp, n1, pre), (f"IGO{side}", n1, f"GO{side}", driver),
                 (f"IDLY{side}", n1, n2, delay), (f"IPRI{side}", n2, n3, pre),
                 (f"IGI{side}", n3, f"GI{side}", driver)]
    for side, inp, out in (("", "HB", "GS"), ("B", "H", "GSB")):
        nets = [inp, f"h1{side.lower()}", f"h2{side.lower()}", out]
        for index, size in enumerate(shunt_chain):
            rows.append((f"ISH{index}{side}", nets[index], nets[index + 1], size))
    return rows


def devices(inside=INSIDE, outside=OUTSIDE, shunt=SHUNT, driver_stages=None):
    """Every device of the channel as (name, kind, drain, gate, source, bulk, width, l, fingers)."""
    driver_stages = stages() if driver_stages is None else driver_stages
    rows = []
    for prefix, switch, a, b, g, gb in (("IN", inside, "IN", "MID", "GI", "GIB"),
                                        ("OUT", outside, "MID", "OUT", "GO", "GOB"),
                                        ("SH", shunt, "MID", "VCM", "GS", "GSB")):
        nets = {"A": a, "B": b, "G": g, "GB": gb}
        switch_rows = tgate_devices(switch.wn, switch.wp, switch.l, switch.finger, switch.dummies)
        for kind in ("n", "p"):
            bulk = "VSS" if kind == "n" else "VDD"
            for dev, _, d, gate, src, width, nf in switch_rows[kind]:
                rows.append((f"{dev}{prefix}", kind, nets[d], nets[gate], nets[src], bulk, round(width, 6),
                             switch.l, nf))
    for dev, inp, out, size in driver_stages:
        for mos, kind, _, _, _, width, nf in inverter_devices(size.wn, size.wp, size.l):
            rail = "VSS" if kind == "n" else "VDD"
            rows.append((f"{mos}{dev}", kind, out, inp, rail, rail, round(width, 6), size.l, nf))
    return rows


def spice(name="tchannel", inside=INSIDE, outside=OUTSIDE, shunt=SHUNT, driver_stages=None):
    """Flat SPICE subcircuit of the channel, device for device as drawn."""
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for dev, kind, d, g, s, b, width, l, nf in devices(inside, outside, shunt, driver_stages):
        lines.append(spice_line(dev, kind, d, g, s, b, width, l, nf))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# LAYOUT
TRACK = 0.30              # Metal4 track width
TRACK_PITCH = 0.60        # Mn.b 0.21 with margin
COLUMN_CLEAR = 0.35       # Metal3 column to a rail extension (Mn.b 0.21)
RAIL_M2 = 0.80            # Metal2 power rail over a tie of the driver row
STRAP = 0.60              # Metal2 VDD strap up the left side
TIE_OFFSET = 0.34         # contact rows of the shared substrate tie (Cnt.a plus Cnt.b)
TIE_METAL = 0.30          # Metal1 of a driver-row tie, over the 0.29 um Via1 enclosure


def tchannel(inside=INSIDE, outside=OUTSIDE, shunt=SHUNT, driver=DRIVER, pre=PRE, delay=DELAY,
             shunt_chain=SHUNT_CHAIN, name="tchannel", layout=None, kit=pdk.DEFAULT_KIT):
    """Draw the channel; returns the cell and its SPICE subcircuit.

    The three tgates form the upper row, input side, output side and shunt from left to right. The
    drivers form a mirrored logic row below them that shares their substrate tie, and the nets
    between the rows run on Metal4 tracks under the logic row."""
    pdk.check_kit(kit)
    driver_stages = stages(driver, pre, delay, shunt_chain)
    netlist = spice(name, inside, outside, shunt, driver_stages)
    canvas = Canvas.new(name, layout, kit)
    layout = canvas.layout
    d = pdk.DBU_UM

    # SWITCH ROW
    switches = {}
    x = 0.0
    for label, switch in (("IN", inside), ("OUT", outside), ("SH", shunt)):
        drawn = tgate(switch.wn, switch.wp, switch.l, switch.finger, switch.dummies,
                      name=f"{name}_{label.lower()}", layout=layout, kit=kit)
        box = Box.from_dbu(drawn.cell.bbox())
        trans = kdb.Trans(kdb.Vector(round((x - box.x1) / d), round(-box.y1 / d)))
        switches[label] = Placed(strip_labels(drawn), trans)
        canvas.cell.insert(kdb.CellInstArray(drawn.cell.cell_index(), trans))
        x = round(x + box.width, 6)
    ties = {label: (p.pin("VSS")[1], p.pin("VDD")[1]) for label, p in switches.items()}
    if len({(v.y1, v.y2, w.y1, w.y2) for v, w in ties.values()}) != 1:
        raise ValueError("the three tgates need one row height: give them the same finger width")
    vss_tie, vdd_tie = ties["IN"]

    # DRIVER ROW
    # Mirrored, so that its substrate tie lies just below the tgates' one, with the two contact
    # rows TIE_OFFSET apart (Cnt.b). Each cell is moved right until its pin columns clear the gate
    # rails that come down past it.
    rails = {net: switches[label].pin(pin)[1] for net, label, pin in
             (("GI", "IN", "G"), ("GIB", "IN", "GB"), ("GO", "OUT", "G"), ("GOB", "OUT", "GB"),
              ("GS", "SH", "G"), ("GSB", "SH", "GB"))}
    blocked = [(r.x1 - COLUMN_CLEAR - COLUMN / 2, r.x2 + COLUMN_CLEAR + COLUMN / 2) for r in rails.values()]
    cells = {}
    for dev, _, _, size in driver_stages:
        key = (size.wn, size.wp, size.l)
        if key not in cells:
            label = f"{name}_inv_{size.wn:g}_{size.wp:g}_{size.l:g}".replace(".", "p")
            cells[key] = strip_labels(inverter(size.wn, size.wp, size.l, name=label, layout=layout, kit=kit))
    order = ["IPRE", "IDLY", "IPRI", "IGI", "IGO", "IPREB", "IDLYB", "IPRIB", "IGIB", "IGOB",
             "ISH0", "ISH1", "ISH2", "ISH0B", "ISH1B", "ISH2B"]
    by_name = {dev: (inp, out, size) for dev, inp, out, size in driver_stages}
    placed = {}
    x = 0.0
    for dev in order:
        inp, out, size = by_name[dev]
        drawn = cells[(size.wn, size.wp, size.l)]
        width = drawn.pins["VSS"][0][1].width
        y_vss = drawn.pins["VSS"][0][1].cy
        columns = [drawn.pins["A"][0][1].cx, drawn.pins["Y"][0][1].cx]
        while any(lo < x + c < hi for c in columns for lo, hi in blocked):
            x = round(x + pdk.GRID_UM * 10, 6)
        trans = kdb.Trans(kdb.Trans.M0, kdb.Vector(round(x / d), round((vss_tie.cy - TIE_OFFSET + y_vss) / d)))
        placed[dev] = Placed(drawn, trans)
        canvas.cell.insert(kdb.CellInstArray(drawn.cell.cell_index(), trans))
        x = round(x + width, 6)
    row_x2 = x
    any_cell = placed[order[0]]
    vdd_row = any_cell.pin("VDD")[1]
    vss_row = any_cell.pin("VSS")[1]

    # ROW FILL
    # Cells moved apart leave gaps in the ties, the N-well and the pmos implant; strips close them.
    # The two substrate ties become one strip, and both strips take Metal1 that covers the
    # stitching vias below.
    for low, high, implant in ((vss_row, vss_tie, True), (vdd_row, vdd_row, False)):
        y1 = round(pdk.snap(low.cy) - TIE_HEIGHT / 2, 6)
        y2 = round(pdk.snap(high.cy) + TIE_HEIGHT / 2, 6)
        active = canvas.box("Activ", 0.0, y1, row_x2, y2)
        canvas.box("Metal1", 0.0, round(pdk.snap(low.cy) - TIE_METAL / 2, 6), row_x2,
                   round(pdk.snap(high.cy) + TIE_METAL / 2, 6))
        if implant:
            canvas.rect("pSD", active.grown(PSD_TIE_ENC))
    sample = cells[(pre.wn, pre.wp, pre.l)]
    nwell = region(sample, "NWell")
    well = transform(any_cell.trans, Box.from_dbu(nwell.bbox()))
    canvas.box("NWell", -NW_TIE_ENC, well.y1, round(row_x2 + NW_TIE_ENC, 6), well.y2)
    implant = transform(any_cell.trans, Box.from_dbu(region(sample, "pSD").interacting(nwell).bbox()))
    canvas.box("pSD", 0.0, implant.y1, row_x2, implant.y2)

    # POWER RAILS
    # Metal2 over both ties of the driver row, stitched to them every 2 um. The substrate rail stops at
    # the lower edge of the tgates' tie, clear of their lowest gate line.
    vss_rail = canvas.box("Metal2", 0.0, round(vss_tie.y1 - RAIL_M2, 6), row_x2, vss_tie.y1)
    vdd_rail = canvas.box("Metal2", -STRAP - 0.4, round(vdd_row.cy - RAIL_M2 / 2, 6), row_x2,
                          round(vdd_row.cy + RAIL_M2 / 2, 6))
    for rail, tie in ((vss_rail, vss_row), (vdd_rail, vdd_row)):
        xs = 0.4
        while xs + 0.4 < row_x2:
            canvas.via_at("Via1", xs + 0.095, tie.cy)
            xs = round(xs + 2.0, 6)

    # VDD STRAP
    # The tgates' N-well tie along the top joins the driver rail through a strap on the left.
    strap = Box(-STRAP - 0.4, vdd_rail.y1, -0.4, vdd_tie.y2)
    canvas.rect("Metal2", strap)
    canvas.rect("Metal1", Box(strap.x1, vdd_tie.y1, vdd_tie.x1 + 0.1, vdd_tie.y2))
    canvas.via_at("Via1", strap.cx, vdd_tie.cy)
    for left, right in ((ties["IN"][1], ties["OUT"][1]), (ties["OUT"][1], ties["SH"][1])):
        canvas.rect("Metal1", Box(left.x2 - 0.1, left.y1, right.x1 + 0.1, left.y2))

    # MIDDLE NODE
    mid_in = switches["IN"].pin("B")[1]
    mid_out = switches["OUT"].pin("A")[1]
    mid_sh = switches["SH"].pin("A")[1]
    canvas.rect("Metal3", Box(mid_in.x1, max(mid_in.y1, mid_out.y1), mid_out.x2, min(mid_in.y2, mid_out.y2)))
    # The track to the shunt runs above the tgate row, clear of the output side's OUT bus and rail,
    # because every volt that MID moves couples into OUT through what lies between them.
    y_mid = pdk.snap(vdd_tie.y2 + 0.8)
    mid = canvas.box("Metal4", mid_in.x1, round(y_mid - TRACK / 2, 6), mid_sh.x2, round(y_mid + TRACK / 2, 6))
    for rail in (mid_in, mid_out, mid_sh):
        canvas.rect("Metal3", Box(rail.x1, rail.y2, rail.x2, round(y_mid + 0.145, 6)))
        canvas.via_at("Via3", rail.cx, y_mid)
    canvas.pin("Metal4", "MID", mid)

    # TRACKS
    # One Metal4 track for each net between the rows; pins reach it on Metal3 columns.
    terminals = {"n1": [("IPRE", "Y"), ("IGO", "A")], "n1b": [("IPREB", "Y"), ("IGOB", "A")]}
    for net in rails:
        terminals[net] = [(next(dev for dev, (_, out, _) in by_name.items() if out == net), "Y")]
    y_track = round(vdd_rail.y1 - 0.6 - TRACK / 2, 6)
    bottom = y_track
    for net, pins in terminals.items():
        xs = []
        for dev, pin in pins:
            pad = placed[dev].pin(pin)[1]
            column(canvas, pad, y_track)
            canvas.via_at("Via3", pad.cx, y_track)
            xs.append(pad.cx)
        if net in rails:
            rail = rails[net]
            canvas.rect("Metal3", Box(rail.x1, round(y_track - 0.145, 6), rail.x2, rail.y1))
            canvas.via_at("Via3", rail.cx, y_track)
            xs.append(rail.cx)
        canvas.box("Metal4", round(min(xs) - 0.145, 6), round(y_track - TRACK / 2, 6), round(max(xs) + 0.145, 6),
                   round(y_track + TRACK / 2, 6))
        bottom = y_track
        y_track = round(y_track - TRACK_PITCH, 6)

    # NEIGHBOURS
    # A chain stage's output meets the next cell's input on a short Metal2 bridge.
    for net_from, net_to in (("IPRE", "IDLY"), ("IDLY", "IPRI"), ("IPRI", "IGI"), ("IPREB", "IDLYB"),
                             ("IDLYB", "IPRIB"), ("IPRIB", "IGIB"), ("ISH0", "ISH1"), ("ISH1", "ISH2"),
                             ("ISH0B", "ISH1B"), ("ISH1B", "ISH2B")):
        out = placed[net_from].pin("Y")[1]
        inp = placed[net_to].pin("A")[1]
        canvas.rect("Metal2", Box(out.x1, inp.y1, inp.x2, inp.y2))

    # PORTS
    edge = round(bottom - TRACK / 2 - 0.6, 6)
    for port, dev in (("S", "IPRE"), ("SB", "IPREB"), ("HB", "ISH0"), ("H", "ISH0B")):
        pad = placed[dev].pin("A")[1]
        reach = column(canvas, pad, edge)
        canvas.pin("Metal3", port, Box(reach.x1, edge, reach.x2, round(edge + 1.0, 6)))
    for port, label, pin in (("IN", "IN", "A"), ("OUT", "OUT", "B"), ("VCM", "SH", "B")):
        canvas.pin("Metal3", port, switches[label].pin(pin)[1])
    canvas.pin("Metal2", "VDD", vdd_rail)
    canvas.pin("Metal2", "VSS", vss_rail)

    canvas.cell.flatten(True)
    canvas.normalise()
    return Drawn(canvas.layout, canvas.cell, netlist, PORTS, canvas.pins)

