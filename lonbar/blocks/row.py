"""Logic blocks drawn as one row of our own gates over a routing channel of Metal4 tracks."""

from dataclasses import dataclass

import klayout.db as kdb

from .. import pdk
from ..draw import centre, to_dbu
from ..mos import spice_line
from ..prims import logic
from .place import IMPLANT_ENCLOSURE, NWELL_ENCLOSURE, REACH, Placed, column, pin_box, region, strip_labels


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


# LOGIC
FUNCTIONS = {"inv": lambda a: not a[0], "nand2": lambda a: not all(a), "nand3": lambda a: not all(a),
             "nor2": lambda a: not any(a)}


def settle(rows, inputs, state=None):
    """Logic value of every net of a gate list, iterated from state until nothing changes.

    A latch or flip-flop keeps what state gives it, so a sequence of input steps walks a cell through its
    states as the circuit would."""
    nets = dict(state or {})
    nets.update(inputs)
    for _ in range(4 * len(rows) + 4):
        changed = False
        for gate in rows:
            if gate.output in inputs:
                raise ValueError(f"gate {gate.name} drives the input {gate.output}")
            value = FUNCTIONS[gate.kind]([nets.get(net, False) for net in gate.inputs])
            if nets.get(gate.output) != value:
                nets[gate.output] = value
                changed = True
        if not changed:
            return nets
    raise ValueError("the gate list does not settle: it oscillates for these inputs")


# LAYOUT
TRACK = to_dbu(0.30)              # Metal4 track width
TRACK_PITCH = to_dbu(0.60)        # Mn.b 0.21 with margin
TRACK_GAP = to_dbu(0.60)          # via centres of two nets on one track
CHANNEL_GAP = to_dbu(0.60)        # rail to the first track, last track to the port edge
COLUMN_PITCH = to_dbu(0.51)       # two Metal3 columns 0.21 apart (Mn.b)
RAIL_M2 = to_dbu(0.60)            # Metal2 power rail over a tie
STITCH = to_dbu(2.0)              # Via1 pitch along a rail
STITCH_END = to_dbu(0.4)          # first and last Via1 from the row ends
TIE_METAL = to_dbu(0.30)          # Metal1 over a tie, over the 0.29 um Via1 enclosure
PORT_LENGTH = to_dbu(1.0)         # Metal3 port at the lower edge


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
    """Left-edge channel assignment: each (net, x1, x2) in database units goes on the first track whose
    last net ends TRACK_GAP before it starts; returns {net: track index}."""
    ends = []
    placed = {}
    for net, x1, x2 in sorted(spans, key=lambda span: (span[1], span[2], span[0])):
        for index, end in enumerate(ends):
            if end + TRACK_GAP <= x1:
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

    # ROW
    cells = {}
    placed = {}
    x = 0
    for gate in rows:
        key, make = _gate_cell(gate, layout, kit, prefix)
        if key not in cells:
            cells[key] = strip_labels(make())
        drawn = cells[key]
        trans = kdb.Trans(kdb.Vector(x, 0))
        placed[gate.name] = Placed(drawn, trans)
        canvas.cell.insert(kdb.CellInstArray(drawn.cell.cell_index(), trans))
        x += pin_box(drawn, "VSS")[1].width()
    row_x2 = x
    sample = placed[rows[0].name]
    vss_tie = sample.pin("VSS")[1]
    vdd_tie = sample.pin("VDD")[1]
    if any(p.pin("VSS")[1].bottom != vss_tie.bottom or p.pin("VDD")[1].bottom != vdd_tie.bottom
           for p in placed.values()):
        raise ValueError("the gates of one row need the same tie heights")

    # ROW FILL
    # The wells and the pmos implant of neighbouring cells may leave notches; one box each closes them.
    nwell = region(sample.drawn, "NWell")
    well = nwell.bbox().transformed(sample.trans)
    canvas.shape("NWell", kdb.Box(-NWELL_ENCLOSURE, well.bottom, row_x2 + NWELL_ENCLOSURE, well.top))
    implant = region(sample.drawn, "pSD").interacting(nwell).bbox().transformed(sample.trans)
    canvas.shape("pSD", kdb.Box(0, implant.bottom, row_x2, implant.top))
    tie_implant = region(sample.drawn, "pSD").not_interacting(nwell).bbox().transformed(sample.trans)
    canvas.shape("pSD", kdb.Box(-IMPLANT_ENCLOSURE, tie_implant.bottom, row_x2 + IMPLANT_ENCLOSURE, tie_implant.top))

    # POWER RAILS
    rails = {}
    for net, tie in (("VSS", vss_tie), ("VDD", vdd_tie)):
        y = centre(tie).y
        rails[net] = canvas.shape("Metal2", kdb.Box(0, y - RAIL_M2 // 2, row_x2, y + RAIL_M2 // 2))
        # The via's Metal1 stands 15 nm past the cells' tie metal, so a wider strip covers it.
        canvas.shape("Metal1", kdb.Box(0, y - TIE_METAL // 2, row_x2, y + TIE_METAL // 2))
        for x in range(STITCH_END, row_x2 - STITCH_END, STITCH):
            canvas.via_point("Via1", kdb.Point(x, y))

    # PINS BY NET
    nets = {}
    for gate in rows:
        for pin, net in zip("ABC", gate.inputs):
            nets.setdefault(net, []).append(placed[gate.name].pin(pin)[1])
        nets.setdefault(gate.output, []).append(placed[gate.name].pin("Y")[1])
    xs = sorted(centre(pad).x for pads in nets.values() for pad in pads)
    crowded = [(a, b) for a, b in zip(xs, xs[1:]) if b - a < COLUMN_PITCH]
    if crowded:
        a, b = (value * pdk.DBU_UM for value in crowded[0])
        raise ValueError(f"pin columns at x {a:g} and {b:g} um are closer than "
                         f"{pdk.um(COLUMN_PITCH * pdk.DBU_UM)} um")

    # TIES TO THE RAILS
    for rail_net in ("VSS", "VDD"):
        for pad in nets.pop(rail_net, []):
            if rail_net == "VDD":
                raise ValueError("a gate input tied to VDD has no route in this row")
            y = centre(rails[rail_net]).y
            column(canvas, pad, y)
            canvas.via_point("Via2", kdb.Point(centre(pad).x, y))

    # TRACKS
    spans = [(net, min(centre(p).x for p in pads), max(centre(p).x for p in pads))
             for net, pads in nets.items() if len(pads) > 1]
    assigned = tracks(spans)
    y_first = rails["VSS"].bottom - CHANNEL_GAP - TRACK // 2
    bottom = y_first
    for net, track in assigned.items():
        y = y_first - track * TRACK_PITCH
        bottom = min(bottom, y)
        xs = []
        for pad in nets[net]:
            column(canvas, pad, y)
            x = centre(pad).x
            canvas.via_point("Via3", kdb.Point(x, y))
            xs.append(x)
        track = canvas.shape("Metal4", kdb.Box(min(xs) - REACH, y - TRACK // 2, max(xs) + REACH, y + TRACK // 2))
        canvas.note_net("Metal4", net, track)

    # PORTS
    edge = bottom - TRACK // 2 - CHANNEL_GAP
    for port in ports:
        if port in ("VDD", "VSS"):
            continue
        if port not in nets:
            raise ValueError(f"port {port} has no pin in the row")
        pad = min(nets[port], key=lambda p: p.left + p.right)
        reach = column(canvas, pad, edge)
        canvas.pin_shape("Metal3", port, kdb.Box(reach.left, edge, reach.right, edge + PORT_LENGTH))
    canvas.pin_shape("Metal2", "VDD", rails["VDD"])
    canvas.pin_shape("Metal2", "VSS", rails["VSS"])
    return placed
