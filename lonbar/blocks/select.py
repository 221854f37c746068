"""amux4 control: latch of SEL1, SEL0 and EN, 2-to-4 decode, and the S, SB, H and HB pairs of each channel."""

from .. import pdk
from ..cell import Drawn
from ..draw import Canvas
from . import row
from .row import Gate, Size

CHANNELS = 4
LATCHED = (("SEL1", "l1"), ("SEL0", "l0"), ("EN", "le"))
PORTS = (("SEL1", "SEL0", "EN", "PH1", "PH2", "PH2B")
         + tuple(f"{pin}{k}" for k in range(CHANNELS) for pin in ("S", "SB", "H", "HB")) + ("VDD", "VSS"))

LOGIC = Size(2.0, 4.0)
# Each pair is one NAND2 node split into its two outputs, the true output one inverter from it and the
# complement two, and a cross-coupled inverter pair across the outputs that pulls their edges together.
# In a pre-layout trial on the extracted tchannel (amux4 notes, section Pair structure) this left the
# complement 3.5 to 18 ps late at the pins over seven corners and both supplies, inside the channel's window.
DRIVER = Size(8.0, 16.0)
SPLIT = Size(4.0, 8.0)
CROSS = Size(4.0, 8.0)


def latch(data, out):
    """D latch of four NAND2 and an inverter, transparent while PH2 is high; Q is out, QB out + 'b'."""
    d_b, s_n, r_n = f"{out}_db", f"{out}_sn", f"{out}_rn"
    tag = out.upper()
    return [Gate(f"IL{tag}", "inv", (data,), d_b, LOGIC),
            Gate(f"NS{tag}", "nand2", ("PH2", data), s_n),
            Gate(f"NR{tag}", "nand2", ("PH2", d_b), r_n),
            Gate(f"NQ{tag}", "nand2", (s_n, f"{out}b"), out),
            Gate(f"NQB{tag}", "nand2", (r_n, out), f"{out}b")]


def pair(tag, phase, select, true, complement):
    """true = select and phase, complement = its inverse, with matched edges (see DRIVER)."""
    node, split = f"x{tag.lower()}", f"y{tag.lower()}"
    return [Gate(f"N{tag}", "nand2", (phase, select), node),
            Gate(f"I{tag}T", "inv", (node,), true, DRIVER),
            Gate(f"I{tag}S", "inv", (node,), split, SPLIT),
            Gate(f"I{tag}C", "inv", (split,), complement, DRIVER),
            Gate(f"X{tag}T", "inv", (true,), complement, CROSS),
            Gate(f"X{tag}C", "inv", (complement,), true, CROSS)]


def gates(channels=CHANNELS):
    """The control as a gate list.

    A_k is the latched EN and the latched select equal to k; S_k = A_k and PH1, and the shunt
    control H_k = not (A_k and PH2B), which the pair takes as HB_k = A_k and PH2B."""
    if channels != CHANNELS:
        raise ValueError(f"channels = {channels!r}: only {CHANNELS} channels are drawn in this release")
    rows = []
    for data, out in LATCHED:
        rows += latch(data, out)
    for k in range(channels):
        bits = ("l1" if k & 2 else "l1b", "l0" if k & 1 else "l0b")
        rows += [Gate(f"ND{k}", "nand3", ("le",) + bits, f"a{k}b"),
                 Gate(f"ID{k}", "inv", (f"a{k}b",), f"a{k}", LOGIC)]
        rows += pair(f"S{k}", "PH1", f"a{k}", f"S{k}", f"SB{k}")
        rows += pair(f"H{k}", "PH2B", f"a{k}", f"HB{k}", f"H{k}")
    return rows


def devices(channels=CHANNELS):
    """Every device as (name, kind, drain, gate, source, bulk, width, l, fingers)."""
    return row.devices(gates(channels))


def spice(name="select", channels=CHANNELS):
    """Flat SPICE subcircuit, device for device as drawn."""
    return row.spice(name, PORTS, gates(channels))


def select(channels=CHANNELS, name="select", layout=None, kit=pdk.DEFAULT_KIT):
    """Draw the control as one gate row (row.draw) in the order of the gate list; returns the cell
    and its SPICE subcircuit."""
    pdk.check_kit(kit)
    rows = gates(channels)
    netlist = spice(name, channels)
    canvas = Canvas.new(name, layout, kit)
    row.draw(canvas, rows, PORTS, name)
    canvas.cell.flatten(True)
    canvas.normalise()
    return Drawn(canvas.layout, canvas.cell, netlist, PORTS, canvas.pins, nets=canvas.nets)
