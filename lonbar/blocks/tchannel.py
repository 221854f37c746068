"""One amux4 channel: input-side and output-side tgates in series, a shunt tgate to VCM, and their drivers."""

from dataclasses import dataclass

import klayout.db as kdb

from .. import pdk
from ..cell import Drawn
from ..draw import GRID, Canvas, centre, to_dbu
from ..mos import spice_line
from ..prims.logic import inverter, inverter_devices
from ..prims.tgate import devices as tgate_devices, tgate
from .place import (COLUMN, IMPLANT_ENCLOSURE, NWELL_ENCLOSURE, REACH, TIE_HEIGHT, Placed, column, pin_box, region,
                    strip_labels)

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
TRACK = to_dbu(0.30)              # Metal4 track width
TRACK_PITCH = to_dbu(0.60)        # Mn.b 0.21 with margin
CHANNEL_GAP = to_dbu(0.60)        # rail to the first track, last track to the port edge
COLUMN_CLEAR = to_dbu(0.35)       # Metal3 column to a rail extension (Mn.b 0.21)
RAIL_M2 = to_dbu(0.80)            # Metal2 power rail over a tie of the driver row
STRAP = to_dbu(0.60)              # Metal2 VDD strap up the left side
STRAP_GAP = to_dbu(0.40)          # strap to the left end of the rows
TIE_OFFSET = to_dbu(0.34)         # contact rows of the shared substrate tie (Cnt.a plus Cnt.b)
TIE_METAL = to_dbu(0.30)          # Metal1 of a driver-row tie, over the 0.29 um Via1 enclosure
TIE_OVERLAP = to_dbu(0.10)        # Metal1 joint into a tgate tie
STITCH = to_dbu(2.0)              # Via1 pitch along a rail
STITCH_END = to_dbu(0.4)          # first and last Via1 from the row ends
STITCH_SHIFT = to_dbu(0.095)      # half a Via1 cut
MID_RISE = to_dbu(0.80)           # MID track above the tgates' N-well tie
PORT_LENGTH = to_dbu(1.0)         # Metal3 port at the lower edge
NUDGE = 10 * GRID                 # step of a driver cell moved clear of the gate rails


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

    # SWITCH ROW
    switches = {}
    x = 0
    for label, switch in (("IN", inside), ("OUT", outside), ("SH", shunt)):
        drawn = tgate(switch.wn, switch.wp, switch.l, switch.finger, switch.dummies,
                      name=f"{name}_{label.lower()}", layout=layout, kit=kit)
        box = drawn.cell.bbox()
        trans = kdb.Trans(kdb.Vector(x - box.left, -box.bottom))
        switches[label] = Placed(strip_labels(drawn), trans)
        canvas.cell.insert(kdb.CellInstArray(drawn.cell.cell_index(), trans))
        x += box.width()
    ties = {label: (p.pin("VSS")[1], p.pin("VDD")[1]) for label, p in switches.items()}
    if len({(v.bottom, v.top, w.bottom, w.top) for v, w in ties.values()}) != 1:
        raise ValueError("the three tgates need one row height: give them the same finger width")
    vss_tie, vdd_tie = ties["IN"]

    # DRIVER ROW
    # Mirrored, so that its substrate tie lies just below the tgates' one, with the two contact
    # rows TIE_OFFSET apart (Cnt.b). Each cell is moved right until its pin columns clear the gate
    # rails that come down past it.
    rails = {net: switches[label].pin(pin)[1] for net, label, pin in
             (("GI", "IN", "G"), ("GIB", "IN", "GB"), ("GO", "OUT", "G"), ("GOB", "OUT", "GB"),
              ("GS", "SH", "G"), ("GSB", "SH", "GB"))}
    for net, rail in rails.items():
        canvas.note_net("Metal3", net, rail)
    clear = COLUMN_CLEAR + COLUMN // 2
    blocked = [(r.left - clear, r.right + clear) for r in rails.values()]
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
    x = 0
    for dev in order:
        inp, out, size = by_name[dev]
        drawn = cells[(size.wn, size.wp, size.l)]
        vss_pin = pin_box(drawn, "VSS")[1]
        columns = [centre(pin_box(drawn, pin)[1]).x for pin in ("A", "Y")]
        while any(lo < x + c < hi for c in columns for lo, hi in blocked):
            x += NUDGE
        trans = kdb.Trans(kdb.Trans.M0, kdb.Vector(x, centre(vss_tie).y - TIE_OFFSET + centre(vss_pin).y))
        placed[dev] = Placed(drawn, trans)
        canvas.cell.insert(kdb.CellInstArray(drawn.cell.cell_index(), trans))
        x += vss_pin.width()
    row_x2 = x
    any_cell = placed[order[0]]
    vdd_row = any_cell.pin("VDD")[1]
    vss_row = any_cell.pin("VSS")[1]

    # ROW FILL
    # Cells moved apart leave gaps in the ties, the N-well and the pmos implant; strips close them.
    # The two substrate ties become one strip, and both strips take Metal1 that covers the
    # stitching vias below.
    for low, high, implant in ((vss_row, vss_tie, True), (vdd_row, vdd_row, False)):
        y1, y2 = centre(low).y, centre(high).y
        active = canvas.shape("Activ", kdb.Box(0, y1 - TIE_HEIGHT // 2, row_x2, y2 + TIE_HEIGHT // 2))
        canvas.shape("Metal1", kdb.Box(0, y1 - TIE_METAL // 2, row_x2, y2 + TIE_METAL // 2))
        if implant:
            canvas.shape("pSD", active.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))
    sample = cells[(pre.wn, pre.wp, pre.l)]
    nwell = region(sample, "NWell")
    well = nwell.bbox().transformed(any_cell.trans)
    canvas.shape("NWell", kdb.Box(-NWELL_ENCLOSURE, well.bottom, row_x2 + NWELL_ENCLOSURE, well.top))
    implant = region(sample, "pSD").interacting(nwell).bbox().transformed(any_cell.trans)
    canvas.shape("pSD", kdb.Box(0, implant.bottom, row_x2, implant.top))

    # POWER RAILS
    # Metal2 over both ties of the driver row, stitched to them every 2 um. The substrate rail stops at
    # the lower edge of the tgates' tie, clear of their lowest gate line.
    vss_rail = canvas.shape("Metal2", kdb.Box(0, vss_tie.bottom - RAIL_M2, row_x2, vss_tie.bottom))
    y = centre(vdd_row).y
    vdd_rail = canvas.shape("Metal2", kdb.Box(-STRAP - STRAP_GAP, y - RAIL_M2 // 2, row_x2, y + RAIL_M2 // 2))
    for tie in (vss_row, vdd_row):
        for x in range(STITCH_END, row_x2 - STITCH_END, STITCH):
            canvas.via_point("Via1", kdb.Point(x + STITCH_SHIFT, centre(tie).y))

    # VDD STRAP
    # The tgates' N-well tie along the top joins the driver rail through a strap on the left.
    strap = canvas.shape("Metal2", kdb.Box(-STRAP - STRAP_GAP, vdd_rail.bottom, -STRAP_GAP, vdd_tie.top))
    canvas.shape("Metal1", kdb.Box(strap.left, vdd_tie.bottom, vdd_tie.left + TIE_OVERLAP, vdd_tie.top))
    canvas.via_point("Via1", kdb.Point(centre(strap).x, centre(vdd_tie).y))
    for left, right in ((ties["IN"][1], ties["OUT"][1]), (ties["OUT"][1], ties["SH"][1])):
        canvas.shape("Metal1", kdb.Box(left.right - TIE_OVERLAP, left.bottom, right.left + TIE_OVERLAP, left.top))

    # MIDDLE NODE
    mid_in = switches["IN"].pin("B")[1]
    mid_out = switches["OUT"].pin("A")[1]
    mid_sh = switches["SH"].pin("A")[1]
    canvas.shape("Metal3", kdb.Box(mid_in.left, max(mid_in.bottom, mid_out.bottom), mid_out.right,
                                   min(mid_in.top, mid_out.top)))
    # The track to the shunt runs above the tgate row, clear of the output side's OUT bus and rail,
    # because every volt that MID moves couples into OUT through what lies between them.
    y_mid = vdd_tie.top + MID_RISE
    mid = canvas.shape("Metal4", kdb.Box(mid_in.left, y_mid - TRACK // 2, mid_sh.right, y_mid + TRACK // 2))
    for rail in (mid_in, mid_out, mid_sh):
        canvas.shape("Metal3", kdb.Box(rail.left, rail.top, rail.right, y_mid + REACH))
        canvas.via_point("Via3", kdb.Point(centre(rail).x, y_mid))
    canvas.pin_shape("Metal4", "MID", mid)

    # TRACKS
    # One Metal4 track for each net between the rows; pins reach it on Metal3 columns.
    terminals = {"n1": [("IPRE", "Y"), ("IGO", "A")], "n1b": [("IPREB", "Y"), ("IGOB", "A")]}
    for net in rails:
        terminals[net] = [(next(dev for dev, (_, out, _) in by_name.items() if out == net), "Y")]
    y_track = vdd_rail.bottom - CHANNEL_GAP - TRACK // 2
    bottom = y_track
    for net, pins in terminals.items():
        xs = []
        for dev, pin in pins:
            pad = placed[dev].pin(pin)[1]
            column(canvas, pad, y_track)
            x = centre(pad).x
            canvas.via_point("Via3", kdb.Point(x, y_track))
            xs.append(x)
        if net in rails:
            rail = rails[net]
            canvas.shape("Metal3", kdb.Box(rail.left, y_track - REACH, rail.right, rail.bottom))
            x = centre(rail).x
            canvas.via_point("Via3", kdb.Point(x, y_track))
            xs.append(x)
        canvas.shape("Metal4", kdb.Box(min(xs) - REACH, y_track - TRACK // 2, max(xs) + REACH, y_track + TRACK // 2))
        bottom = y_track
        y_track -= TRACK_PITCH

    # NEIGHBOURS
    # A chain stage's output meets the next cell's input on a short Metal2 bridge.
    for net_from, net_to in (("IPRE", "IDLY"), ("IDLY", "IPRI"), ("IPRI", "IGI"), ("IPREB", "IDLYB"),
                             ("IDLYB", "IPRIB"), ("IPRIB", "IGIB"), ("ISH0", "ISH1"), ("ISH1", "ISH2"),
                             ("ISH0B", "ISH1B"), ("ISH1B", "ISH2B")):
        out = placed[net_from].pin("Y")[1]
        inp = placed[net_to].pin("A")[1]
        canvas.shape("Metal2", kdb.Box(out.left, inp.bottom, inp.right, inp.top))

    # PORTS
    edge = bottom - TRACK // 2 - CHANNEL_GAP
    for port, dev in (("S", "IPRE"), ("SB", "IPREB"), ("HB", "ISH0"), ("H", "ISH0B")):
        pad = placed[dev].pin("A")[1]
        reach = column(canvas, pad, edge)
        canvas.pin_shape("Metal3", port, kdb.Box(reach.left, edge, reach.right, edge + PORT_LENGTH))
    for port, label, pin in (("IN", "IN", "A"), ("OUT", "OUT", "B"), ("VCM", "SH", "B")):
        canvas.pin_shape("Metal3", port, switches[label].pin(pin)[1])
    canvas.pin_shape("Metal2", "VDD", vdd_rail)
    canvas.pin_shape("Metal2", "VSS", vss_rail)

    canvas.cell.flatten(True)
    canvas.normalise()
    return Drawn(canvas.layout, canvas.cell, netlist, PORTS, canvas.pins, nets=canvas.nets)
