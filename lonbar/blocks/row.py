"""Logic blocks drawn as one row of our own gates over a routing channel of Metal4 tracks."""

from dataclasses import dataclass

import klayout.db as kdb

from .. import pdk
from ..draw import Box
from ..mos import NW_TIE_ENC, PSD_TIE_ENC, spice_line
from ..prims import logic
from .place import Placed, column, region, strip_labels, transform


@dataclass(frozen=True)
class Size:
    wn: float
    wp: float
    l: float = 0.13
    lp: float = None       # pmos length of an inverter, where it differs from l


@dataclass(frozen=True)
class Gate:
    name: str
    kind: str          # inv, nand2, nand3 or nor2
    inputs: tuple      # A first, the stack device nearest the output
    output: str
    size: Size = Size(2.0, 4.0)


def gate_devices(gate):
    """Device rows of one gate as (name, kind, drain, gate, source, width, fingers) on the gate's own pin names."""
    size = gate.size
    if gate.kind == "inv":
        return logic.inverter_devices(size.wn, size.wp, size.l, size.lp)
    if gate.kind in ("nand2", "nand3", "nor2"):
        # NAND and NOR cells have one drawn size; any other would be dropped from the netlist unseen
        if (size.wn, size.wp, size.lp) != (logic.WIDTHS["n"], logic.WIDTHS["p"], None):
            raise ValueError(f"gate {gate.name}: {gate.kind} is drawn only at wn {logic.WIDTHS['n']:g} um and "
                             f"wp {logic.WIDTHS['p']:g} um, with one gate length")
        maker = logic.nand_devices if gate.kind.startswith("nand") else logic.nor_devices
        return [(dev, kind, d, g, s, width, nf) for dev, kind, d, g, s, _, width, nf in maker(int(gate.kind[-1]), size.l)]
    raise ValueError(f"gate {gate.name} has an unknown kind {gate.kind!r}")


def devices(rows):
    """Every device of a gate list as (name, kind, drain, gate, source, bulk, width, l, fingers)."""
    found = []
    for gate in rows:
        nets = dict(zip("ABC", gate.inputs), Y=gate.output, VDD="VDD", VSS="VSS")
        lengths = logic.inverter_lengths(gate.size.l, gate.size.lp if gate.kind == "inv" else None)
        for dev, kind, d, g, s, width, nf in gate_devices(gate):
            local = [nets.get(net, f"{gate.name.lower()}_{net}") for net in (d, g, s)]
            bulk = "VSS" if kind == "n" else "VDD"
            found.append((f"{dev}{gate.name}", kind, *local, bulk, round(width, 6), lengths[kind], nf))
    return found


def spice(name, ports, rows):
    """Flat SPICE subcircuit of a gate list, device for device as drawn."""
    lines = [f".subckt {name} {' '.join(ports)}"]
    for dev, kind, d, g, s, b, width, l, nf in devices(rows):
        lines.append(spice_line(dev, kind, d, g, s, b, width, l, nf))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# LAYOUT
TRACK = 0.30              # Metal4 track width
TRACK_PITCH = 0.60        # Mn.b 0.21 with margin
TRACK_GAP = 0.60          # via centres of two nets on one track
COLUMN_PITCH = 0.51       # two Metal3 columns 0.21 apart (Mn.b)
RAIL_M2 = 0.60            # Metal2 power rail over a tie
STITCH = 2.0              # Via1 pitch along a rail
TIE_METAL = 0.30          # Metal1 over a tie, over the 0.29 um Via1 enclosure


def _gate_cell(gate, layout, kit, prefix):
    size = gate.size
    suffix = f"_l{size.l:g}".replace(".", "p") if size.l != 0.13 else ""
    if gate.kind == "inv":
        if size.lp is not None:
            suffix += f"_lp{size.lp:g}".replace(".", "p")
        name = f"{prefix}_inv_{size.wn:g}_{size.wp:g}{suffix}".replace(".", "p")
        return name, lambda: logic.inverter(size.wn, size.wp, size.l, name=name, layout=layout, kit=kit, lp=size.lp)
    maker = logic.nand if gate.kind.startswith("nand") else logic.nor
    name = f"{prefix}_{gate.kind}{suffix}"
    return name, lambda: maker(int(gate.kind[-1]), l=size.l, name=name, layout=layout, kit=kit)


def tracks(spans):
    """Left-edge channel assignment: each (net, x1, x2) on the first track whose last net ends
    TRACK_GAP before it starts; returns {net: track index}."""
    ends = []
    placed = {}
    for net, x1, x2 in sorted(spans, key=lambda span: (span[1], span[2], span[0])):
        for index, end in enumerate(ends):
            if end + TRACK_GAP <= x1 + 1e-9:
                ends[index] = x2
                placed[net] = index
                break
        else:
            placed[net] = len(ends)
            ends.append(x2)
    return placed


def draw(canvas, rows, ports, prefix):
    """Draw a gate list into canvas as one row over its routing channel, and label the ports.

    Every gate sits in one row on a shared substrate tie, in the order of the list. Each pin drops
    on a Metal3 column into the channel below the row, where every net has a Metal4 track; the
    signal ports leave at the lower edge, and VDD and VSS are the Metal2 rails."""
    layout = canvas.layout
    kit = canvas.kit
    d = pdk.DBU_UM

    # ROW
    cells = {}
    placed = {}
    x = 0.0
    for gate in rows:
        key, make = _gate_cell(gate, layout, kit, prefix)
        if key not in cells:
            cells[key] = strip_labels(make())
        drawn = cells[key]
        trans = kdb.Trans(kdb.Vector(round(x / d), 0))
        placed[gate.name] = Placed(drawn, trans)
        canvas.cell.insert(kdb.CellInstArray(drawn.cell.cell_index(), trans))
        x = round(x + drawn.pins["VSS"][0][1].width, 6)
    row_x2 = x
    sample = placed[rows[0].name]
    vss_tie = sample.pin("VSS")[1]
    vdd_tie = sample.pin("VDD")[1]
    if any(p.pin("VSS")[1].y1 != vss_tie.y1 or p.pin("VDD")[1].y1 != vdd_tie.y1 for p in placed.values()):
        raise ValueError("the gates of one row need the same tie heights")

    # ROW FILL
    # The wells and the pmos implant of neighbouring cells may leave notches; one box each closes them.
    nwell = region(sample.drawn, "NWell")
    well = transform(sample.trans, Box.from_dbu(nwell.bbox()))
    canvas.box("NWell", -NW_TIE_ENC, well.y1, round(row_x2 + NW_TIE_ENC, 6), well.y2)
    implant = transform(sample.trans, Box.from_dbu(region(sample.drawn, "pSD").interacting(nwell).bbox()))
    canvas.box("pSD", 0.0, implant.y1, row_x2, implant.y2)
    tie_implant = transform(sample.trans, Box.from_dbu(region(sample.drawn, "pSD").not_interacting(nwell).bbox()))
    canvas.box("pSD", round(-PSD_TIE_ENC, 6), tie_implant.y1, round(row_x2 + PSD_TIE_ENC, 6), tie_implant.y2)

    # POWER RAILS
    vss_rail = canvas.box("Metal2", 0.0, round(vss_tie.cy - RAIL_M2 / 2, 6), row_x2, round(vss_tie.cy + RAIL_M2 / 2, 6))
    vdd_rail = canvas.box("Metal2", 0.0, round(vdd_tie.cy - RAIL_M2 / 2, 6), row_x2, round(vdd_tie.cy + RAIL_M2 / 2, 6))
    for rail in (vss_rail, vdd_rail):
        # The via's Metal1 stands 15 nm past the cells' tie metal, so a wider strip covers it.
        canvas.box("Metal1", 0.0, round(rail.cy - TIE_METAL / 2, 6), row_x2, round(rail.cy + TIE_METAL / 2, 6))
        xs = 0.4
        while xs + 0.4 < row_x2:
            canvas.via_at("Via1", xs, rail.cy)
            xs = round(xs + STITCH, 6)

    # PINS BY NET
    nets = {}
    for gate in rows:
        for pin, net in zip("ABC", gate.inputs):
            nets.setdefault(net, []).append(placed[gate.name].pin(pin)[1])
        nets.setdefault(gate.output, []).append(placed[gate.name].pin("Y")[1])
    xs = sorted(pdk.snap(pad.cx) for pads in nets.values() for pad in pads)
    crowded = [(a, b) for a, b in zip(xs, xs[1:]) if b - a < COLUMN_PITCH - 1e-9]
    if crowded:
        raise ValueError(f"pin columns at x {crowded[0][0]:g} and {crowded[0][1]:g} um are closer than "
                         f"{pdk.um(COLUMN_PITCH)} um")

    # TIES TO THE RAILS
    for rail_net, rail in (("VSS", vss_rail), ("VDD", vdd_rail)):
        for pad in nets.pop(rail_net, []):
            if rail_net == "VDD":
                raise ValueError("a gate input tied to VDD has no route in this row")
            column(canvas, pad, rail.cy)
            canvas.via_at("Via2", pad.cx, rail.cy)

    # TRACKS
    spans = [(net, min(p.cx for p in pads), max(p.cx for p in pads)) for net, pads in nets.items() if len(pads) > 1]
    assigned = tracks(spans)
    y_first = round(vss_rail.y1 - 0.6 - TRACK / 2, 6)
    bottom = y_first
    for net, track in assigned.items():
        y = round(y_first - track * TRACK_PITCH, 6)
        bottom = min(bottom, y)
        xs = []
        for pad in nets[net]:
            column(canvas, pad, y)
            canvas.via_at("Via3", pad.cx, y)
            xs.append(pdk.snap(pad.cx))
        canvas.box("Metal4", round(min(xs) - 0.145, 6), round(y - TRACK / 2, 6), round(max(xs) + 0.145, 6),
                   round(y + TRACK / 2, 6))

    # PORTS
    edge = round(bottom - TRACK / 2 - 0.6, 6)
    for port in ports:
        if port in ("VDD", "VSS"):
            continue
        if port not in nets:
            raise ValueError(f"port {port} has no pin in the row")
        pad = min(nets[port], key=lambda p: p.cx)
        reach = column(canvas, pad, edge)
        canvas.pin("Metal3", port, Box(reach.x1, edge, reach.x2, round(edge + 1.0, 6)))
    canvas.pin("Metal2", "VDD", vdd_rail)
    canvas.pin("Metal2", "VSS", vss_rail)
    return placed
