"""amux4: four input pads and T channels on one OUT, the select latch and decode, the phase generator and VCM."""

from dataclasses import dataclass

import klayout.db as kdb

from .. import pdk
from ..cell import Drawn, Ringed
from ..draw import VIAS, Box, Canvas, to_dbu
from .place import Placed, pin_box
from .apad import PadSize, apad, check_size as check_pad, spice as apad_spice
from . import row
from .nonoverlap import DELAY_STAGES, DIVIDE, gates as clock_gates, nonoverlap, spice as nonoverlap_spice
from .select import LATCHED, gates as select_gates, select, spice as select_spice
from .tchannel import INSIDE, OUTSIDE, SHUNT, Switch, spice as tchannel_spice, tchannel
from .vcm_ref import spice as vcm_ref_spice, vcm_ref

CHANNELS = 4
CONTROL_PORTS = ("SEL1", "SEL0", "EN", "CLK", "PH1", "PH1B", "PH2", "PH2B")
PORTS = tuple(f"IN{k}" for k in range(CHANNELS)) + ("OUT",) + CONTROL_PORTS + ("VCM", "VDD", "VSS")


@dataclass(frozen=True)
class Clock:
    delay_stages: int = DELAY_STAGES
    divide: int = DIVIDE


# FLOOR PLAN
GAP = to_dbu(12.0)            # between pads; holds a VDD and a VSS strap
CHANNEL_X = to_dbu(4.0)       # channel inside its column
STRAP = to_dbu(4.0)           # TopMetal2 VDD and TopMetal1 VSS straps
VDD_STRAP_X = to_dbu(1.5)     # from the gap's left edge
VSS_STRAP_X = to_dbu(7.5)     # 2.0 um of TopMetal1 from the VDD stacks (TM1.b 1.64)
REF_BAND = to_dbu(12.0)       # above vcm_ref, for its supply and VCM stacks
TRACK = to_dbu(0.30)          # Metal4 tracks of the control channel
TRACK_PITCH = to_dbu(0.60)
CHANNEL_MARGIN = to_dbu(2.0)  # control channel edge to the first and last track
TOP_BAND = to_dbu(22.0)       # channels to pads: IN jogs, the VCM and OUT buses, the supply trunks
TRUNK_Y = to_dbu(9.0)         # channel top to the trunks
TRUNK = to_dbu(8.0)           # TopMetal1 VSS and TopMetal2 VDD trunks
BUS = to_dbu(1.0)             # Metal5 OUT and VCM buses
COLUMN = to_dbu(0.30)         # Metal3 risers and drops
LEFT_EDGE = to_dbu(24.0)      # block edge left of the pad row, where the control ports end
ROW_GAP = to_dbu(6.0)         # nonoverlap to select
VCM_X = -to_dbu(8.0)          # VCM line from vcm_ref up to its bus, left of the left VSS strap
CLOCK_X = to_dbu(8.0)         # nonoverlap's left end, clear of the left VSS strap for its VDD stack
SPOT = to_dbu(3.0)            # Metal2 landing of a supply stack
SPOT_GAP = to_dbu(0.6)        # cell edge to the landing
SMALL_ARRAY = to_dbu(1.0)     # three by three cuts of 0.19 um at 0.22 um
ROUTE = to_dbu(0.70)          # Metal3 and Metal4 of the IN routes
ROUTE_VIA = to_dbu(0.60)      # two by two cuts of 0.19 um at 0.22 um (V3.a, V3.b)
RAIL_END = to_dbu(0.2)        # rail end to the point where its resistance to the ports is taken
SPOT_INSET = to_dbu(0.5)      # TopVia2's enclosure, so every metal of the stack stays over the landing


def check(channels, switch, clock, pad, inside, shunt):
    """Refuse every bad argument before anything is drawn."""
    if isinstance(channels, bool) or channels != CHANNELS:
        raise ValueError(f"channels = {channels!r}: only {CHANNELS} channels are drawn in this release")
    for label, value, kind in (("switch", switch, Switch), ("inside", inside, Switch), ("shunt", shunt, Switch),
                               ("clock", clock, Clock), ("pad", pad, PadSize)):
        if not isinstance(value, kind):
            raise ValueError(f"{label} = {value!r} must be a {kind.__name__}")
    tchannel_spice("tchannel", inside, switch, shunt)
    nonoverlap_spice("nonoverlap", clock.delay_stages, clock.divide)
    check_pad(pad)


def instances(channels=CHANNELS):
    """Subcircuit instances as (name, cell, nets in the cell's port order)."""
    rows = []
    for k in range(channels):
        rows.append((f"XPAD{k}", "apad", (f"IN{k}", f"CORE{k}", "VDD", "VSS")))
        rows.append((f"XCH{k}", "tchannel", (f"CORE{k}", "OUT", f"MID{k}", "VCM", f"S{k}", f"SB{k}", f"H{k}", f"HB{k}",
                                             "VDD", "VSS")))
    rows.append(("XSEL", "select", ("SEL1", "SEL0", "EN", "PH1", "PH2", "PH2B")
                 + tuple(f"{pin}{k}" for k in range(channels) for pin in ("S", "SB", "H", "HB")) + ("VDD", "VSS")))
    rows.append(("XCLK", "nonoverlap", ("CLK", "EN", "PH1", "PH1B", "PH2", "PH2B", "VDD", "VSS")))
    rows.append(("XREF", "vcm_ref", ("VCM", "VDD", "VSS")))
    return rows


def held_state(channel, clock=Clock()):
    """Logic values of the bistable nets with channel closed in phase 1, CLK stopped low and EN high.

    EN low sets the divider, EN rises, CLK rises and falls once, and the select latch has taken SEL and EN in
    the phase 2 before. The nets carry the extracted block's names (xclk_f0_q, xsel_l1)."""
    if isinstance(channel, bool) or not isinstance(channel, int) or channel not in range(CHANNELS):
        raise ValueError(f"channel = {channel!r} must be a whole number from 0 to {CHANNELS - 1}")
    rows = clock_gates(clock.delay_stages, clock.divide)
    nets = None
    for clk, en in ((False, False), (False, True), (True, True), (False, True)):
        nets = row.settle(rows, {"CLK": clk, "EN": en, "VSS": False}, nets)
    bits = {"SEL1": bool(channel & 2), "SEL0": bool(channel & 1), "EN": True}
    rows_sel = select_gates()
    latched = row.settle(rows_sel, dict(bits, PH1=False, PH2=True, PH2B=False))
    latched = row.settle(rows_sel, dict(bits, PH1=nets["PH1"], PH2=nets["PH2"], PH2B=nets["PH2B"]), latched)
    if not (nets["PH1"] and not nets["PH2"] and latched[f"S{channel}"]):
        raise ValueError(f"the gate lists do not reach phase 1 with channel {channel} closed")
    held = {f"xclk_{gate.output}": nets[gate.output] for gate in rows if gate.name.startswith("F")}
    held.update({f"xsel_{out}": latched[out] for _, out in LATCHED})
    held.update({f"xsel_{out}b": latched[f"{out}b"] for _, out in LATCHED})
    return dict(sorted(held.items()))


def spice(name="amux4", channels=CHANNELS, switch=OUTSIDE, clock=Clock(), pad=PadSize(), inside=INSIDE, shunt=SHUNT):
    """The block as instances of its cells, followed by the cells' own subcircuits."""
    check(channels, switch, clock, pad, inside, shunt)
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    lines += [f"{inst} {' '.join(nets)} {cell}" for inst, cell, nets in instances(channels)]
    lines.append(".ends")
    cells = [apad_spice("apad", pad), tchannel_spice("tchannel", inside, switch, shunt),
             select_spice("select"), nonoverlap_spice("nonoverlap", clock.delay_stages, clock.divide),
             vcm_ref_spice("vcm_ref")]
    return "\n".join(lines) + "\n" + "".join(cells)


# DRAWING IN DATABASE UNITS

def as_um(box):
    return Box.from_dbu(box)


def stack(canvas, box, upper):
    """Vias from Metal2 to upper over one box; each metal between covers the box.

    The thin-metal vias keep to an array of three by three, below which V2.b1 to V4.b1 ask for no wider space."""
    centre = box.center()
    small = kdb.Box(centre.x - SMALL_ARRAY // 2, centre.y - SMALL_ARRAY // 2, centre.x + SMALL_ARRAY // 2,
                    centre.y + SMALL_ARRAY // 2)
    for name in ("Via2", "Via3", "Via4"):
        canvas.via_shape(name, small)
    for name in ("TopVia1", "TopVia2"):
        canvas.via_shape(name, box)
        if VIAS[name][2] == upper:
            return


def square(x, y, side):
    return kdb.Box(x - side // 2, y - side // 2, x + side // 2, y + side // 2)


def riser_stack(canvas, x, y):
    """Metal3 to Metal5 at one point through two by two cuts of each via."""
    canvas.via_shape("Via3", square(x, y, ROUTE_VIA))
    canvas.via_shape("Via4", square(x, y, ROUTE_VIA))


def snap(value):
    grid = round(pdk.GRID_UM / pdk.DBU_UM)
    return (value // grid) * grid


def label(canvas, metal, name, box):
    """A port of the block."""
    canvas.pin_shape(metal, name, box)


def text(canvas, metal, name, box):
    """A net name for the benches, not a port: text on the metal's text purpose."""
    centre = box.center()
    canvas.cell.shapes(canvas.layer_index(f"{metal}.text")).insert(kdb.Text(name, kdb.Trans(centre.x, centre.y)))


def strip_pins(drawn):
    """Remove a cell's port labels and pin shapes; the block labels its own nets."""
    for key in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        number, datatype = pdk.layer(f"{key}.pin")
        index = drawn.layout.find_layer(number, datatype)
        if index is not None:
            drawn.cell.shapes(index).clear()
    return drawn


def tracks(nets):
    """Order of the control channel's tracks, lowest first.

    nets maps a net to its pins as (x, side), side 'up' for a channel pin above the control channel
    and 'down' for a pin of the control row below it. A riser from an upper pin and a drop to a lower pin
    that share an x would overlap unless the upper pin's net has the higher track."""
    names = sorted(nets, key=lambda net: min(x for x, _ in nets[net]))
    higher = {net: set() for net in names}
    for a in names:
        for b in names:
            if a == b:
                continue
            ups = [x for x, side in nets[a] if side == "up"]
            downs = [x for x, side in nets[b] if side == "down"]
            if any(abs(u - d) < COLUMN + to_dbu(0.25) for u in ups for d in downs):
                higher[a].add(b)    # a above b
    order = []
    placed = set()
    while len(order) < len(names):
        ready = [n for n in names if n not in placed and higher[n] <= placed]
        if not ready:
            raise ValueError("the control channel's risers cross in a cycle; move the control row")
        order.append(ready[0])
        placed.add(ready[0])
    return order


def amux(channels=CHANNELS, switch=OUTSIDE, clock=Clock(), pad=PadSize(), inside=INSIDE, shunt=SHUNT, name="amux4",
         layout=None, kit=pdk.DEFAULT_KIT):
    """Draw amux4 from its signed-off cells; returns the flat cell and its SPICE subcircuit.

    switch is the output-side tgate of every channel; inside and shunt follow the switch study."""
    pdk.check_kit(kit)
    netlist = spice(name, channels, switch, clock, pad, inside, shunt)
    canvas = Canvas.new(name, layout, kit)
    layout = canvas.layout
    cells = {
        "apad": apad(pad, layout=layout, kit=kit),
        "tchannel": tchannel(inside, switch, shunt, layout=layout, kit=kit),
        "select": select(layout=layout, kit=kit),
        "nonoverlap": nonoverlap(clock.delay_stages, clock.divide, layout=layout, kit=kit),
        "vcm_ref": vcm_ref(layout=layout, kit=kit),
    }
    ringed_cells = {cell: list(drawn.ringed) for cell, drawn in cells.items()}
    for drawn in cells.values():
        strip_pins(drawn)
    size = {cell: drawn.cell.bbox() for cell, drawn in cells.items()}
    pitch = size["apad"].width() + GAP
    if CHANNEL_X + size["tchannel"].width() > size["apad"].width() + VDD_STRAP_X - to_dbu(1.0):
        raise ValueError("the channel is wider than its column; the supply straps would run over it")
    placed = {}

    def insert(key, cell, trans):
        placed[key] = Placed(cells[cell], trans)
        canvas.cell.insert(kdb.CellInstArray(cells[cell].cell.cell_index(), trans))
        return placed[key]

    # VCM_REF, MIRRORED SO THAT ITS PINS FACE UP
    ref_x = VCM_X - snap(pin_box(cells["vcm_ref"], "VCM")[1].center().x)
    ref = insert("ref", "vcm_ref", kdb.Trans(kdb.Trans.M0, kdb.Vector(ref_x, size["vcm_ref"].height())))
    ref_top = ref.bbox().top

    # CONTROL ROW, MIRRORED
    row_bottom = ref_top + REF_BAND
    row_height = max(size["select"].height(), size["nonoverlap"].height())
    row_top = row_bottom + row_height
    clock_x = CLOCK_X
    clk = insert("clock", "nonoverlap", kdb.Trans(kdb.Trans.M0, kdb.Vector(clock_x, row_top)))
    select_x = clock_x + size["nonoverlap"].width() + ROW_GAP
    sel = insert("select", "select", kdb.Trans(kdb.Trans.M0, kdb.Vector(select_x, row_top)))

    # CONTROL CHANNEL NETS
    pair_nets = [f"{pin}{k}" for k in range(channels) for pin in ("S", "SB", "H", "HB")]
    nets = {}
    for net in pair_nets:
        nets.setdefault(net, []).append(("select", net))
    for net in ("PH1", "PH2", "PH2B"):
        nets.setdefault(net, []).append(("select", net))
    for net in ("PH1", "PH1B", "PH2", "PH2B", "CLK", "EN"):
        nets.setdefault(net, []).append(("clock", net))
    nets.setdefault("EN", []).append(("select", "EN"))
    for net in ("SEL1", "SEL0"):
        nets.setdefault(net, []).append(("select", net))

    # CHANNEL ROW
    track_count = len(nets)
    channel_bottom = row_top + CHANNEL_MARGIN * 2 + track_count * TRACK_PITCH
    channel_bottom = snap(channel_bottom)
    chans = [insert(f"ch{k}", "tchannel", kdb.Trans(kdb.Vector(k * pitch + CHANNEL_X, channel_bottom)))
             for k in range(channels)]
    channel_top = max(c.bbox().top for c in chans)

    # PAD ROW
    pad_bottom = snap(channel_top + TOP_BAND)
    pads = [insert(f"pad{k}", "apad", kdb.Trans(kdb.Vector(k * pitch, pad_bottom))) for k in range(channels)]

    # CONTROL CHANNEL ROUTING
    pin_boxes = {}
    for net, owners in nets.items():
        boxes = []
        for owner, pin in owners:
            boxes.append(("down", placed[owner].pin(pin)[1]))
        if net in pair_nets:
            k = int(net[-1])
            boxes.append(("up", chans[k].pin(net[:-1])[1]))
        pin_boxes[net] = boxes
    order = tracks({net: [(b.center().x, side) for side, b in boxes] for net, boxes in pin_boxes.items()})
    y_first = row_top + CHANNEL_MARGIN
    port_x = -LEFT_EDGE
    track_y = {net: y_first + index * TRACK_PITCH for index, net in enumerate(order)}

    def length(net):
        xs = [snap(b.center().x) for _, b in pin_boxes[net]]
        return max(xs) - min(xs) + sum(abs(track_y[net] - b.center().y) for _, b in pin_boxes[net])

    # Every channel's control nets are drawn to one length, the longest, by a stub at the end of the track.
    longest = max(length(net) for net in pair_nets)
    routes = {}
    for net in order:
        y = track_y[net]
        xs = []
        for side, pad_box in pin_boxes[net]:
            cx = snap(pad_box.center().x)
            if side == "down":
                riser = kdb.Box(cx - COLUMN // 2, pad_box.bottom, cx + COLUMN // 2, y + to_dbu(0.145))
            else:
                riser = kdb.Box(cx - COLUMN // 2, y - to_dbu(0.145), cx + COLUMN // 2, pad_box.top)
            canvas.shape("Metal3", riser)
            canvas.via_point("Via3", kdb.Point(cx, y))
            xs.append(cx)
        x1 = min(xs) - to_dbu(0.145)
        x2 = max(xs) + to_dbu(0.145)
        routes[net] = length(net)
        if net in pair_nets:
            stub = snap(longest - routes[net])
            x2 += stub
            routes[net] += stub
        if net in CONTROL_PORTS:
            x1 = port_x
        track = kdb.Box(x1, y - TRACK // 2, x2, y + TRACK // 2)
        canvas.shape("Metal4", track)
        if net in CONTROL_PORTS:
            label(canvas, "Metal4", net, kdb.Box(port_x, track.bottom, port_x + to_dbu(1.0), track.top))
        else:
            text(canvas, "Metal4", net, kdb.Box(xs[0] - to_dbu(0.145), track.bottom, xs[0] + to_dbu(0.145), track.top))

    # INNER NETS
    # Each channel's middle node and gate nets, and every routed net of select and nonoverlap, carry a
    # name that the testbenches can set or probe: MID0, GO0, sel_l1, clk_f0_q.
    for k in range(channels):
        text(canvas, "Metal4", f"MID{k}", chans[k].pin("MID")[1])
    for key, prefix in [(f"ch{k}", f"{{net}}{k}") for k in range(channels)] + [("select", "sel_{net}"),
                                                                                ("clock", "clk_{net}")]:
        item = placed[key]
        for net, shapes in item.drawn.nets.items():
            if net in item.drawn.ports:
                continue
            metal, box = shapes[0]
            text(canvas, metal, prefix.format(net=net), box.to_dbu().transformed(item.trans))

    # TOP BAND: IN JOGS, VCM AND OUT BUSES
    y_jog = channel_top + to_dbu(1.5)
    y_vcm = channel_top + to_dbu(4.0)
    y_out = channel_top + to_dbu(7.0)
    for k in range(channels):
        core = pads[k].pin("CORE")[1]
        cin = chans[k].pin("IN")[1]
        cx_core = snap(core.center().x)
        cx_in = snap(cin.center().x)
        reach = ROUTE // 2 + to_dbu(0.05)
        canvas.shape("Metal3", kdb.Box(cx_core - ROUTE // 2, y_jog - reach, cx_core + ROUTE // 2, core.top))
        canvas.via_shape("Via3", square(cx_core, y_jog, ROUTE_VIA))
        jog = canvas.shape("Metal4", kdb.Box(min(cx_in, cx_core) - reach, y_jog - ROUTE // 2,
                                             max(cx_in, cx_core) + reach, y_jog + ROUTE // 2))
        canvas.via_shape("Via3", square(cx_in, y_jog, ROUTE_VIA))
        canvas.shape("Metal3", kdb.Box(cin.left, cin.top - to_dbu(0.5), cin.right, y_jog + reach))
        text(canvas, "Metal4", f"CORE{k}", square(cx_core, y_jog, ROUTE_VIA))
    for net, y_bus in (("VCM", y_vcm), ("OUT", y_out)):
        xs = []
        for k in range(channels):
            rail = chans[k].pin(net)[1]
            cx = snap(rail.center().x)
            canvas.shape("Metal3", kdb.Box(rail.left, rail.top - to_dbu(0.5), rail.right, y_bus + to_dbu(0.3)))
            riser_stack(canvas, cx, y_bus)
            xs.append(cx)
        if net == "VCM":
            xs.append(snap(ref.pin("VCM")[1].center().x))
        bus = kdb.Box(min(xs) - to_dbu(0.5), y_bus - BUS // 2, max(xs) + to_dbu(0.5), y_bus + BUS // 2)
        if net == "OUT":
            bus = kdb.Box(bus.left, bus.bottom, channels * pitch + to_dbu(2.0), bus.top)
        canvas.shape("Metal5", bus)
        label(canvas, "Metal5", net, kdb.Box(bus.right - to_dbu(1.0), bus.bottom, bus.right, bus.top))

    # VCM DOWN TO VCM_REF
    vcm_pin = ref.pin("VCM")[1]
    cx = snap(vcm_pin.center().x)
    canvas.shape("Metal3", kdb.Box(vcm_pin.left, vcm_pin.bottom, vcm_pin.right, vcm_pin.top + to_dbu(2.0)))
    y_stack = vcm_pin.top + to_dbu(1.5)
    riser_stack(canvas, cx, y_stack)
    canvas.shape("Metal5", kdb.Box(cx - BUS // 2, y_stack - to_dbu(0.5), cx + BUS // 2, y_vcm + BUS // 2))

    # SUPPLY STRAPS
    # One TopMetal2 VDD strap and one TopMetal1 VSS strap in every gap between pads and at the right edge,
    # and a VSS strap at the left edge for the first pad. Every cell rail reaches a strap through a stack at
    # a spot beyond its end, with a top-metal link where the strap is not over the spot.
    strap_bottom = ref_top
    strap_top = pad_bottom + to_dbu(3.0)
    straps = {"VDD": [], "VSS": []}
    for g in range(channels):
        gx = g * pitch + size["apad"].width()
        straps["VDD"].append(kdb.Box(gx + VDD_STRAP_X, strap_bottom, gx + VDD_STRAP_X + STRAP, strap_top))
        straps["VSS"].append(kdb.Box(gx + VSS_STRAP_X, strap_bottom, gx + VSS_STRAP_X + STRAP, strap_top))
    straps["VSS"].insert(0, kdb.Box(-GAP + VSS_STRAP_X, strap_bottom, -GAP + VSS_STRAP_X + STRAP, strap_top))
    top_metal = {"VDD": "TopMetal2", "VSS": "TopMetal1"}
    for net, boxes in straps.items():
        for strap in boxes:
            canvas.shape(top_metal[net], strap)

    # TRUNKS
    # Both trunks lie over one another between the OUT bus and the pads, clear of every stack.
    trunk_y = channel_top + TRUNK_Y
    trunks = {}
    for net, boxes in straps.items():
        trunks[net] = kdb.Box(boxes[0].left, trunk_y, boxes[-1].right, trunk_y + TRUNK)
        canvas.shape(top_metal[net], trunks[net])

    def spot_stack(net, spot):
        """Metal2 spot up to the net's top metal, the cuts kept inside the spot less its top-metal enclosure."""
        inner = spot.enlarged(-SPOT_INSET, -SPOT_INSET)
        canvas.shape("Metal2", spot)
        stack(canvas, inner, top_metal[net])

    rail_ends = {}

    def to_strap(owner, net, rail, side, strap=None):
        """Rail end on side ('left' or 'right') to a spot, then straight to a strap of the net."""
        cy = snap(rail.center().y)
        end_x = rail.left + RAIL_END if (side == "left" or (strap is not None and strap.right <= rail.left)) \
            else rail.right - RAIL_END
        rail_ends[f"{owner}.{net}"] = kdb.Point(end_x, cy)
        if strap is not None and (strap.left >= rail.right or strap.right <= rail.left):
            spot = kdb.Box(strap.left, cy - SPOT // 2, strap.right, cy + SPOT // 2)
            reach = kdb.Box(min(rail.right, spot.left), rail.bottom, max(rail.left, spot.right), rail.top)
            canvas.shape("Metal2", reach)
            spot_stack(net, spot)
            return
        if side == "right":
            spot = kdb.Box(rail.right + SPOT_GAP, cy - SPOT // 2, rail.right + SPOT_GAP + SPOT, cy + SPOT // 2)
        else:
            spot = kdb.Box(rail.left - SPOT_GAP - SPOT, cy - SPOT // 2, rail.left - SPOT_GAP, cy + SPOT // 2)
        canvas.shape("Metal2", kdb.Box(min(rail.right, spot.left), rail.bottom, max(rail.left, spot.right), rail.top))
        spot_stack(net, spot)
        if strap is None:
            strap = min(straps[net], key=lambda s: abs(s.center().x - spot.center().x))
        link = kdb.Box(min(spot.left, strap.left), spot.bottom, max(spot.right, strap.right), spot.top)
        canvas.shape(top_metal[net], link)

    # pads and channels, each to the straps of the gaps on either side
    for k in range(channels):
        to_strap(f"pad{k}", "VSS", pads[k].pin("VSS")[1], "left", straps["VSS"][k])
        to_strap(f"pad{k}", "VDD", pads[k].pin("VDD")[1], "right", straps["VDD"][k])
        to_strap(f"ch{k}", "VDD", chans[k].pin("VDD")[1], "right", straps["VDD"][k])
        to_strap(f"ch{k}", "VSS", chans[k].pin("VSS")[1], "right", straps["VSS"][k + 1])
    # control row: nonoverlap from its left end, select from its right end
    for net in ("VDD", "VSS"):
        to_strap("clock", net, clk.pin(net)[1], "left", straps["VSS"][0] if net == "VSS" else None)
        to_strap("select", net, sel.pin(net)[1], "right")
    # vcm_ref: its pins rise into the band above it
    for net, rise in (("VDD", to_dbu(4.0)), ("VSS", to_dbu(8.0))):
        pin = ref.pin(net)[1]
        riser = kdb.Box(pin.left, pin.bottom, pin.right, ref_top + rise)
        canvas.shape("Metal2", riser)
        end = kdb.Box(riser.left, riser.top - to_dbu(0.6), riser.right, riser.top)
        to_strap("ref", net, end, "right")
    for net in ("VDD", "VSS"):
        middle = snap(trunks[net].center().x)
        label(canvas, top_metal[net], net, kdb.Box(middle - to_dbu(2.0), trunks[net].bottom, middle + to_dbu(2.0),
                                                   trunks[net].top))

    # PAD PINS
    for k in range(channels):
        opening = pads[k].pin("PAD")
        label(canvas, "TopMetal2", f"IN{k}", opening[1])

    # RINGS
    ringed = []
    for key, item in placed.items():
        cell = item.drawn.cell.name
        for entry in ringed_cells.get(cell, []):
            moved = as_um(entry.box.to_dbu().transformed(item.trans))
            ringed.append(Ringed(f"{entry.name}_{key.upper()}", entry.ring, moved))

    canvas.cell.flatten(True)
    shift = canvas.cell.bbox()
    canvas.normalise()
    origin = kdb.Trans(-shift.left, -shift.bottom)
    ringed = [Ringed(r.name, r.ring, as_um(r.box.to_dbu().transformed(origin))) for r in ringed]
    drawn = Drawn(canvas.layout, canvas.cell, netlist, PORTS, canvas.pins, ringed)
    drawn.routes = {net: value * pdk.DBU_UM for net, value in routes.items()}
    drawn.rail_ends = {key: ((point.x - shift.left) * pdk.DBU_UM, (point.y - shift.bottom) * pdk.DBU_UM)
                       for key, point in rail_ends.items()}
    return drawn
