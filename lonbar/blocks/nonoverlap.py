"""Two-phase non-overlapping clock generator: CLK divider, cross-coupled NOR latch, delay chains and phase drivers."""

from dataclasses import dataclass

import klayout.db as kdb

from .. import pdk
from ..cell import Drawn
from ..draw import Box, Canvas
from ..mos import NW_TIE_ENC, PSD_TIE_ENC, spice_line
from ..prims import logic
from .place import Placed, column, region, strip_labels, transform

PORTS = ("CLK", "EN", "PH1", "PH1B", "PH2", "PH2B", "VDD", "VSS")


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


DELAY_STAGES = 4         # non-inverting pairs in each feedback path
DIVIDE = 1               # CLK is divided by 2^DIVIDE
PHASE_LOAD_FF = 250      # each phase output is specified for this load
LOGIC = Size(2.0, 4.0)
DELAY_FAST = Size(2.0, 4.0)
# The pair's inverter rises fast, so that every stage is set while a phase has only just begun, and falls
# slowly: one stage below 0.3 ns at typ, four above it at ff_cold and 1.32 V.
DELAY_SLOW = Size(2.0, 4.0, 0.5, lp=0.13)
FRONT = Size(4.0, 8.0)
FINAL = Size(16.0, 32.0)


def check_options(delay_stages, divide):
    for label, value, least in (("delay_stages", delay_stages, 1), ("divide", divide, 0)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise ValueError(f"{label} = {value!r} must be a whole number")
        if value < least:
            raise ValueError(f"{label} = {value} must be at least {least}")


def flip_flop(prefix, clock, data, setb):
    """Edge-triggered D flip-flop of six NAND gates with an active-low set; Q and QB are prefix_q, prefix_qb."""
    n1, n2, n3, n4, q, qb = (f"{prefix.lower()}_{net}" for net in ("n1", "n2", "n3", "n4", "q", "qb"))
    return [Gate(f"{prefix}N1", "nand3", (n2, n4, setb), n1),
            Gate(f"{prefix}N2", "nand2", (clock, n1), n2),
            Gate(f"{prefix}N3", "nand3", (n4, clock, n2), n3),
            Gate(f"{prefix}N4", "nand2", (data, n3), n4),
            Gate(f"{prefix}Q", "nand3", (qb, n2, setb), q),
            Gate(f"{prefix}QB", "nand2", (q, n3), qb)]


def gates(delay_stages=DELAY_STAGES, divide=DIVIDE, fast=DELAY_FAST, slow=DELAY_SLOW, front=FRONT, final=FINAL):
    """The generator as a gate list.

    divide toggle flip-flops in a ripple chain give c = CLK/2^divide; with divide 0 a flip-flop
    clocked on the falling CLK holds c high while EN is low and releases it at the next falling
    edge. EN low sets every flip-flop at once, which is the phase 2 state."""
    check_options(delay_stages, divide)
    rows = [Gate("IEN0", "inv", ("EN",), "en_b", LOGIC), Gate("IEN1", "inv", ("en_b",), "setb", LOGIC),
            Gate("ICK0", "inv", ("CLK",), "ck_b", LOGIC), Gate("ICK1", "inv", ("ck_b",), "ck", LOGIC)]

    # DIVIDER
    if divide == 0:
        rows += flip_flop("F0", "ck_b", "VSS", "setb")
        rows += [Gate("IC0", "nor2", ("ck", "f0_q"), "cb"), Gate("IC1", "inv", ("cb",), "c", LOGIC)]
    else:
        clock = "ck"
        for k in range(divide):
            rows += flip_flop(f"F{k}", clock, f"f{k}_qb", "setb")
            clock = f"f{k}_qb"
        rows += [Gate("IC0", "inv", (f"f{divide - 1}_q",), "cb", LOGIC), Gate("IC1", "inv", ("cb",), "c", LOGIC)]

    # LATCH
    rows += [Gate("IL1", "nor2", ("d2", "c"), "p1"), Gate("IL2", "nor2", ("d1", "cb"), "p2")]

    # DELAY CHAINS AND DRIVERS
    for phase in ("1", "2"):
        p, ph = f"p{phase}", f"PH{phase}"
        rows += [Gate(f"IA{phase}", "inv", (p,), f"a{phase}", front),
                 Gate(f"IPH{phase}", "inv", (f"a{phase}",), ph, final),
                 Gate(f"IB{phase}", "inv", (f"a{phase}",), f"b{phase}", front),
                 Gate(f"IPH{phase}B", "inv", (f"b{phase}",), f"{ph}B", final)]
        net = ph
        for k in range(delay_stages):
            mid = f"t{phase}_{k}"
            out = f"d{phase}" if k == delay_stages - 1 else f"t{phase}_{k}o"
            rows += [Gate(f"ID{phase}_{k}A", "nor2", (p, net), mid, fast),
                     Gate(f"ID{phase}_{k}B", "inv", (mid,), out, slow)]
            net = out
    return rows


def gate_devices(gate):
    """Device rows of one gate as (name, kind, drain, gate, source, width, fingers) on the gate's own pin names."""
    size = gate.size
    if gate.kind == "inv":
        return logic.inverter_devices(size.wn, size.wp, size.l, size.lp)
    if gate.kind in ("nand2", "nand3", "nor2"):
        maker = logic.nand_devices if gate.kind.startswith("nand") else logic.nor_devices
        return [(dev, kind, d, g, s, width, nf) for dev, kind, d, g, s, _, width, nf in maker(int(gate.kind[-1]), size.l)]
    raise ValueError(f"gate {gate.name} has an unknown kind {gate.kind!r}")


def devices(delay_stages=DELAY_STAGES, divide=DIVIDE, **sizes):
    """Every device of the generator as (name, kind, drain, gate, source, bulk, width, l, fingers)."""
    rows = []
    for gate in gates(delay_stages, divide, **sizes):
        nets = dict(zip("ABC", gate.inputs), Y=gate.output, VDD="VDD", VSS="VSS")
        lengths = logic.inverter_lengths(gate.size.l, gate.size.lp if gate.kind == "inv" else None)
        for dev, kind, d, g, s, width, nf in gate_devices(gate):
            local = [nets.get(net, f"{gate.name.lower()}_{net}") for net in (d, g, s)]
            bulk = "VSS" if kind == "n" else "VDD"
            rows.append((f"{dev}{gate.name}", kind, *local, bulk, round(width, 6), lengths[kind], nf))
    return rows


def spice(name="nonoverlap", delay_stages=DELAY_STAGES, divide=DIVIDE, **sizes):
    """Flat SPICE subcircuit, device for device as drawn."""
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for dev, kind, d, g, s, b, width, l, nf in devices(delay_stages, divide, **sizes):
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


def _tracks(spans):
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


def nonoverlap(delay_stages=DELAY_STAGES, divide=DIVIDE, name="nonoverlap", layout=None, kit=pdk.DEFAULT_KIT, **sizes):
    """Draw the generator; returns the cell and its SPICE subcircuit.

    Every gate sits in one row on a shared substrate tie, in the order of the gate list. Each pin
    drops on a Metal3 column into the channel below the row, where every net has a Metal4 track;
    the ports leave at the lower edge."""
    pdk.check_kit(kit)
    rows = gates(delay_stages, divide, **sizes)
    netlist = spice(name, delay_stages, divide, **sizes)
    canvas = Canvas.new(name, layout, kit)
    layout = canvas.layout
    d = pdk.DBU_UM

    # ROW
    cells = {}
    placed = {}
    x = 0.0
    for gate in rows:
        key, make = _gate_cell(gate, layout, kit, name)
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
        raise ValueError(f"pin columns at x {crowded[0][0]} and {crowded[0][1]} um are closer than {COLUMN_PITCH} um")

    # TIES TO THE RAILS
    for rail_net, rail in (("VSS", vss_rail), ("VDD", vdd_rail)):
        for pad in nets.pop(rail_net, []):
            if rail_net == "VDD":
                raise ValueError("a gate input tied to VDD has no route in this row")
            column(canvas, pad, rail.cy)
            canvas.via_at("Via2", pad.cx, rail.cy)

    # TRACKS
    spans = [(net, min(p.cx for p in pads), max(p.cx for p in pads)) for net, pads in nets.items() if len(pads) > 1]
    assigned = _tracks(spans)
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
    for port in PORTS[:6]:
        if port not in nets:
            raise ValueError(f"port {port} has no pin in the row")
        pad = min(nets[port], key=lambda p: p.cx)
        reach = column(canvas, pad, edge)
        canvas.pin("Metal3", port, Box(reach.x1, edge, reach.x2, round(edge + 1.0, 6)))
    canvas.pin("Metal2", "VDD", vdd_rail)
    canvas.pin("Metal2", "VSS", vss_rail)

    canvas.cell.flatten(True)
    canvas.normalise()
    return Drawn(canvas.layout, canvas.cell, netlist, PORTS, canvas.pins)
