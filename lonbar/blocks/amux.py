"""amux4: four input pads and T channels on one OUT, the select latch and decode, the phase generator and VCM."""

from dataclasses import dataclass

import klayout.db as kdb

from .. import pdk
from ..cell import Drawn, Ringed
from ..draw import VIA_SHAPES, Box, Canvas, to_dbu
from ..supply import RailEnd, Run, Stack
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
GAP = to_dbu(12.0)            # between pads; holds a pad's VDD landing and the next pad's VSS landing
CHANNEL_X = to_dbu(4.0)       # channel inside its column
REF_BAND = to_dbu(12.0)       # above vcm_ref, for its supply and VCM stacks
TRACK = to_dbu(0.30)          # Metal4 tracks of the control channel
TRACK_PITCH = to_dbu(0.60)
CHANNEL_MARGIN = to_dbu(2.0)  # control channel edge to the first and last track
TOP_BAND = to_dbu(22.0)       # channels to pads: IN jogs, the VCM and OUT buses, the supply trunks
BUS = to_dbu(1.0)             # Metal5 OUT and VCM buses
COLUMN = to_dbu(0.30)         # Metal3 risers and drops
LEFT_EDGE = to_dbu(24.0)      # block edge left of the pad row, where the control ports end
ROW_GAP = to_dbu(6.0)         # nonoverlap to select
VCM_X = -to_dbu(8.0)          # VCM line from vcm_ref up to its bus, left of pad 0
CLOCK_X = to_dbu(8.0)         # nonoverlap's left end, with room for its landings beside vcm_ref's VSS landing
ROUTE = to_dbu(0.70)          # Metal3 and Metal4 of the IN routes
ROUTE_VIA = to_dbu(0.60)      # two by two cuts of 0.19 um at 0.22 um (V3.a, V3.b)
RAIL_END = to_dbu(0.2)        # rail end to the point where its resistance to the ports is taken

# SUPPLY GRID
CUT = to_dbu(0.19)            # Vn.a
CUT_SPACE = to_dbu(0.22)      # Vn.b
ARRAY = 3 * CUT + 2 * CUT_SPACE
# The deck joins cuts up to Vn.b1 (0.29 um) apart into one array before it applies V2.b1 to V4.b1, so the
# three by three arrays stand one grid step further apart.
ARRAY_SPACE = to_dbu(0.30)
CUT_END = to_dbu(0.05)        # Metal2 to Metal5 past the arrays (Vn.c1)
TV1_IN_M5 = to_dbu(0.10)      # TV1.c
TV1_IN_TM1 = to_dbu(0.42)     # TV1.d
TV2_IN_TM1 = to_dbu(0.50)     # TV2.c; TopMetal2 covers the whole island, beyond TV2.d
TM1_SPACE = to_dbu(1.64)      # TM1.b, VSS TopMetal1 to a VDD island
LANDING_GAP = to_dbu(0.40)    # cell edge to a landing (M2.e asks 0.24 um)
KEEP_OFF = to_dbu(0.30)       # top metal to a cell's edge: the grid runs over no channel, pad or control cell
BAND_GAP = to_dbu(0.60)       # channel top to the top band
PORT = to_dbu(4.0)            # VDD and VSS pins in the middle of the top band
ISLAND = TV1_IN_TM1 - TV1_IN_M5      # TopMetal1 past the landing below it
SEPARATION = 2 * ISLAND + TM1_SPACE  # VDD landing to the VSS landing above it, so that their TopMetal1 keep TM1.b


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


# SUPPLY GRID

def span(count):
    """Side of a landing with count arrays in a row."""
    return count * ARRAY + (count - 1) * ARRAY_SPACE + 2 * CUT_END


@dataclass
class Landing:
    owner: str
    net: str
    rail: object          # the cell's rail or pin, kdb.Box
    side: str             # left, right or top: where the landing lies beyond the rail
    box: object           # Metal2 to Metal5
    top: object = None    # TopMetal1 over the TopVia1; for VDD the island that carries TopVia2
    cuts: tuple = ()
    end: object = None    # where the rail's resistance is taken, kdb.Point
    run: object = None    # Metal2 from there to the landing, for the hand sum


def landing(canvas, net, box, tv1_top=None):
    """Metal2 to Metal5 over box, three by three arrays of Via2 to Via4 over it, TopVia1 above them to a TopMetal1
    box, and for VDD TopVia2 from that island to TopMetal2. tv1_top keeps the TopVia1 below a height.

    Returns the cut count of every via layer and the TopMetal1 box."""
    pitch = ARRAY + ARRAY_SPACE
    columns = (box.width() - 2 * CUT_END + ARRAY_SPACE) // pitch
    rows = (box.height() - 2 * CUT_END + ARRAY_SPACE) // pitch
    if columns < 1 or rows < 1:
        raise ValueError(f"no three by three array fits in the landing {as_um(box)}")
    x0 = box.left + CUT_END + snap((box.width() - 2 * CUT_END - columns * pitch + ARRAY_SPACE) // 2)
    y0 = box.bottom + CUT_END + snap((box.height() - 2 * CUT_END - rows * pitch + ARRAY_SPACE) // 2)
    thin = 0
    for i in range(columns):
        for j in range(rows):
            array = kdb.Box(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + ARRAY, y0 + j * pitch + ARRAY)
            counts = {canvas.cut_shapes(via, CUT, CUT_SPACE, array) for via in ("Via2", "Via3", "Via4")}
            thin += counts.pop()
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
        canvas.shape(metal, box)

    tv1 = box.enlarged(-TV1_IN_M5, -TV1_IN_M5)
    if tv1_top is not None:
        tv1 = kdb.Box(tv1.left, tv1.bottom, tv1.right, min(tv1.top, tv1_top))
    _, _, _, size, space, _, _ = VIA_SHAPES["TopVia1"]
    cuts = [("Via2", thin), ("Via3", thin), ("Via4", thin), ("TopVia1", canvas.cut_shapes("TopVia1", size, space, tv1))]
    top = tv1.enlarged(TV1_IN_TM1, TV1_IN_TM1)
    canvas.shape("TopMetal1", top)
    if net == "VDD":
        _, _, _, size, space, _, _ = VIA_SHAPES["TopVia2"]
        inner = top.enlarged(-TV2_IN_TM1, -TV2_IN_TM1)
        cuts.append(("TopVia2", canvas.cut_shapes("TopVia2", size, space, inner)))
        canvas.shape("TopMetal2", top)
    return tuple(cuts), top


def beside(rail, side, edge, width, height, bottom=None):
    """A landing box LANDING_GAP beyond a cell edge, on the rail's side, centred on the rail unless bottom is given."""
    if side == "right":
        left = edge + LANDING_GAP
    elif side == "left":
        left = edge - LANDING_GAP - width
    else:
        raise ValueError(f"side {side!r}")
    if bottom is None:
        bottom = snap(rail.center().y) - height // 2
    return kdb.Box(left, bottom, left + width, bottom + height)


def neck(item):
    """Metal2 from the rail end to its landing, as wide as the rail. Sets the item's end point and its Metal2 run
    from there to the landing, and returns the neck to draw."""
    rail, box = item.rail, item.box
    if item.side in ("left", "right"):
        if rail.bottom < box.bottom or rail.top > box.top:
            raise ValueError(f"the landing of {item.owner} {item.net} does not take its whole rail")
        y = snap(rail.center().y)
        if item.side == "right":
            item.end = kdb.Point(rail.right - RAIL_END, y)
            item.run = kdb.Box(item.end.x, rail.bottom, box.left, rail.top)
            return kdb.Box(rail.right, rail.bottom, box.left, rail.top)
        item.end = kdb.Point(rail.left + RAIL_END, y)
        item.run = kdb.Box(box.right, rail.bottom, item.end.x, rail.top)
        return kdb.Box(box.right, rail.bottom, rail.left, rail.top)
    if rail.left < box.left or rail.right > box.right:
        raise ValueError(f"the landing of {item.owner} {item.net} does not take its whole pin")
    item.end = kdb.Point(snap(rail.center().x), rail.top - RAIL_END)
    item.run = kdb.Box(rail.left, item.end.y, rail.right, box.bottom)
    return kdb.Box(rail.left, rail.top, rail.right, box.bottom)


def clear(lane, holes, cells):
    """Move a lane's left edge past every hole and cell box it meets; a cell that fills the lane stops it above."""
    moved = True
    while moved:
        moved = False
        for block in holes + cells:
            if lane.overlaps(block) and block.right < lane.right:
                if block.left <= lane.left:
                    lane = kdb.Box(block.right, lane.bottom, lane.right, lane.top)
                else:
                    raise ValueError(f"{as_um(block)} lies inside the lane {as_um(lane)}")
                moved = True
            elif lane.overlaps(block):
                lane = kdb.Box(lane.left, block.top, lane.right, lane.top)
                moved = True
    if lane.width() < to_dbu(1.64) or lane.height() <= 0:      # TM1.a
        raise ValueError(f"no room for a supply lane: {as_um(lane)}")
    return lane


def supply_grid(canvas, ref, clk, sel, chans, pads):
    """Landings at every rail end, the VSS grid on TopMetal1 and the VDD grid on TopMetal2, and the VDD and VSS
    pins. Returns every rail end's landing and its path to the pin as {owner.net: (Landing, path)} in dbu."""
    channel_top = max(c.bbox().top for c in chans)
    pad_bottom = min(p.bbox().bottom for p in pads)
    ref_box, clock_box, select_box = ref.bbox(), clk.bbox(), sel.bbox()
    pitch = chans[1].bbox().left - chans[0].bbox().left
    grid_left = ref_box.left + KEEP_OFF
    grid_right = chans[-1].bbox().left + pitch - KEEP_OFF
    full = span(5)

    # LANDINGS
    items = []
    for k, ch in enumerate(chans):
        edge = ch.bbox().right
        vdd = Landing(f"ch{k}", "VDD", ch.pin("VDD")[1], "right", None)
        vdd.box = beside(vdd.rail, "right", edge, full, full)
        vss = Landing(f"ch{k}", "VSS", ch.pin("VSS")[1], "right", None)
        vss.box = beside(vss.rail, "right", edge, full, full, vdd.box.top + SEPARATION)
        items += [vdd, vss]
    vss_band_top = pad_bottom - ISLAND - TM1_SPACE    # below the pads' VDD islands
    for k, pad in enumerate(pads):
        rail = pad.pin("VDD")[1]
        vdd = Landing(f"pad{k}", "VDD", rail, "right", beside(rail, "right", pad.bbox().right, span(4), span(7),
                                                               rail.bottom))
        rail = pad.pin("VSS")[1]
        vss = Landing(f"pad{k}", "VSS", rail, "left", beside(rail, "left", pad.bbox().left, span(4), span(7),
                                                              rail.top - span(7)))
        items += [vss, vdd]
    for owner, placed, side, edge in (("clock", clk, "left", clock_box.left), ("select", sel, "right",
                                                                                 select_box.right)):
        vdd = Landing(owner, "VDD", placed.pin("VDD")[1], side, None)
        vdd.box = beside(vdd.rail, side, edge, full, full)
        vss = Landing(owner, "VSS", placed.pin("VSS")[1], side, None)
        vss.box = beside(vss.rail, side, edge, full, full, vdd.box.top + SEPARATION)
        items += [vdd, vss]
    for net in ("VDD", "VSS"):
        pin = ref.pin(net)[1]
        left = max(snap(pin.center().x) - full // 2, ref_box.left + LANDING_GAP)
        items.append(Landing("ref", net, pin, "top", kdb.Box(left, ref_box.top + LANDING_GAP, left + full,
                                                              ref_box.top + LANDING_GAP + full)))
    for item in items:
        limit = vss_band_top - TV1_IN_TM1 if item.owner.startswith("pad") and item.net == "VSS" else None
        item.cuts, item.top = landing(canvas, item.net, item.box, limit)
        canvas.shape("Metal2", neck(item))
    found = {(item.owner, item.net): item for item in items}
    islands = [item.top for item in items if item.net == "VDD"]
    holes = [island.enlarged(TM1_SPACE, TM1_SPACE) for island in islands]
    cells = [box.enlarged(KEEP_OFF, KEEP_OFF) for box in (clock_box, select_box)]

    # VSS ON TOPMETAL1
    band = {"VSS": kdb.Box(grid_left, channel_top + BAND_GAP, grid_right, vss_band_top),
            "VDD": kdb.Box(grid_left, channel_top + BAND_GAP, grid_right, pad_bottom)}
    bottom = ref_box.top + LANDING_GAP
    clock_vdd, select_vdd = found[("clock", "VDD")].top, found[("select", "VDD")].top
    ref_vdd = found[("ref", "VDD")].top
    left_lane = clear(kdb.Box(ref_vdd.right + TM1_SPACE, bottom, clock_vdd.left - TM1_SPACE, band["VSS"].bottom),
                      holes, [])
    bottom_band = kdb.Box(left_lane.left, bottom, grid_right,
                          min(clock_vdd.bottom, select_vdd.bottom) - TM1_SPACE)
    lanes = {"VSS": [], "VDD": []}
    for k, ch in enumerate(chans):
        right = chans[k + 1].bbox().left - KEEP_OFF if k + 1 < len(chans) else grid_right
        lanes["VSS"].append(clear(kdb.Box(ch.bbox().right + KEEP_OFF, bottom, right, band["VSS"].bottom), holes,
                                  cells))
        lanes["VDD"].append(clear(kdb.Box(ch.bbox().right + KEEP_OFF, bottom, right, band["VDD"].bottom), [], cells))
    links = {}
    for k in range(len(chans)):
        top = found[(f"ch{k}", "VSS")].top
        links[(f"ch{k}", "VSS")] = kdb.Box(top.left, top.bottom, lanes["VSS"][k].right, top.top)
    top = found[("clock", "VSS")].top
    links[("clock", "VSS")] = kdb.Box(left_lane.left, top.bottom, top.right, top.top)
    select_lane = next(k for k, lane in enumerate(lanes["VSS"]) if lane.left > select_box.right)
    top = found[("select", "VSS")].top
    links[("select", "VSS")] = kdb.Box(top.left, top.bottom, lanes["VSS"][select_lane].right, top.top)
    vss_shapes = [band["VSS"], left_lane, bottom_band] + lanes["VSS"] + list(links.values())
    for box in vss_shapes:
        canvas.shape("TopMetal1", box)

    # VDD ON TOPMETAL2
    left_column = kdb.Box(grid_left, bottom, min(clock_box.left, chans[0].bbox().left) - KEEP_OFF,
                          band["VDD"].bottom)
    vdd_bottom = kdb.Box(grid_left, bottom, grid_right, min(clock_box.bottom, select_box.bottom) - KEEP_OFF)
    for box in [band["VDD"], left_column, vdd_bottom] + lanes["VDD"]:
        canvas.shape("TopMetal2", box)

    # VSS CLEAR OF THE VDD ISLANDS (TM1.b)
    vss_region = kdb.Region()
    for box in vss_shapes + [item.top for item in items if item.net == "VSS"]:
        vss_region.insert(box)
    vdd_region = kdb.Region()
    for island in islands:
        vdd_region.insert(island)
    if not vss_region.merged().separation_check(vdd_region.merged(), TM1_SPACE).is_empty() or \
            not (vss_region & vdd_region).is_empty():
        raise ValueError("VSS TopMetal1 comes closer than TM1.b to a VDD island")

    # PINS
    port_x = snap((grid_left + grid_right) // 2)
    ports = {}
    for net, metal in (("VDD", "TopMetal2"), ("VSS", "TopMetal1")):
        y = snap(band[net].center().y)
        ports[net] = kdb.Point(port_x, y)
        label(canvas, metal, net, square_box(port_x, y, PORT))

    # PATHS
    # From each rail end: the Metal2 run to the landing, the stack, then on the top metal across to a lane, along
    # it to the top band's middle line and along that to the pin. Each run counts over its whole box.
    lane_of, across = {}, dict(links)
    for k in range(len(chans)):
        for net in ("VDD", "VSS"):
            lane_of[(f"ch{k}", net)] = lanes[net][k]
            lane_of[(f"pad{k}", net)] = found[(f"pad{k}", net)].top
    lane_of.update({("clock", "VDD"): left_column, ("ref", "VDD"): left_column, ("clock", "VSS"): left_lane,
                    ("ref", "VSS"): left_lane, ("select", "VDD"): lanes["VDD"][select_lane],
                    ("select", "VSS"): lanes["VSS"][select_lane]})
    across[("ref", "VSS")] = bottom_band
    routes = {}
    for item in items:
        key = (item.owner, item.net)
        metal = "TopMetal2" if item.net == "VDD" else "TopMetal1"
        lane, link, target = lane_of[key], across.get(key, item.top), ports[item.net]
        path = [("run", "Metal2", item.run, "y" if item.side == "top" else "x"), ("stack", item.box, item.cuts)]
        start = item.top.center()
        x = start.x
        if not lane.left <= x <= lane.right:
            x = lane.center().x
            path.append(("run", metal, kdb.Box(min(start.x, x), link.bottom, max(start.x, x), link.top), "x"))
        if start.y != target.y:
            path.append(("run", metal, kdb.Box(lane.left, min(start.y, target.y), lane.right, max(start.y, target.y)),
                         "y"))
        if x != target.x:
            path.append(("run", metal, kdb.Box(min(x, target.x), band[item.net].bottom, max(x, target.x),
                                               band[item.net].top), "x"))
        routes[f"{item.owner}.{item.net}"] = (item, path)
    return routes


def square_box(x, y, side):
    return kdb.Box(x - side // 2, y - side // 2, x + side // 2, y + side // 2)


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
    if CHANNEL_X + size["tchannel"].width() > size["apad"].width():
        raise ValueError("the channel is wider than its pad's column")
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

    # SUPPLY GRID
    rail_ends = supply_grid(canvas, ref, clk, sel, chans, pads)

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

    def to_block(box):
        return as_um(box.transformed(origin))

    drawn.supply = {}
    for key, (item, path) in rail_ends.items():
        items = []
        for entry in path:
            if entry[0] == "run":
                items.append(Run(entry[1], to_block(entry[2]), entry[3]))
            else:
                items.append(Stack(to_block(entry[1]), entry[2]))
        end = origin * item.end
        drawn.supply[key] = RailEnd((end.x * pdk.DBU_UM, end.y * pdk.DBU_UM), to_block(item.rail), item.side,
                                    tuple(items))
    drawn.rail_ends = {key: end.point for key, end in drawn.supply.items()}
    return drawn
