"""Two-phase non-overlapping clock generator: CLK divider, cross-coupled NOR latch, delay chains and phase drivers."""

from .. import pdk
from ..cell import Drawn
from ..draw import Canvas
from . import row
from .row import Gate, Size, gate_devices  # noqa: F401  (part of this module's interface)

PORTS = ("CLK", "EN", "PH1", "PH1B", "PH2", "PH2B", "VDD", "VSS")

DELAY_STAGES = 4         # non-inverting pairs in each feedback path
DIVIDE = 1               # CLK is divided by 2^DIVIDE
MAX_DELAY_STAGES = 16    # about 4 ns of gap at ss_hot, far beyond any amux4 clock
MAX_DIVIDE = 8
PHASE_LOAD_FF = 250      # each phase output is specified for this load
LOGIC = Size(2.0, 4.0)
DELAY_FAST = Size(2.0, 4.0)
# The pair's inverter rises fast, so that every stage is set while a phase has only just begun, and falls
# slowly: one stage below 0.3 ns at typ, four above it at ff_cold and 1.32 V.
DELAY_SLOW = Size(2.0, 4.0, 0.5, lp=0.13)
FRONT = Size(4.0, 8.0)
FINAL = Size(16.0, 32.0)


def check_options(delay_stages, divide):
    for label, value, least, most in (("delay_stages", delay_stages, 1, MAX_DELAY_STAGES),
                                      ("divide", divide, 0, MAX_DIVIDE)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise ValueError(f"{label} = {value!r} must be a whole number")
        if value < least:
            raise ValueError(f"{label} = {value} must be at least {least}")
        if value > most:
            raise ValueError(f"{label} = {value} is above the largest, {most}")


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


def devices(delay_stages=DELAY_STAGES, divide=DIVIDE, **sizes):
    """Every device of the generator as (name, kind, drain, gate, source, bulk, width, l, fingers)."""
    return row.devices(gates(delay_stages, divide, **sizes))


def spice(name="nonoverlap", delay_stages=DELAY_STAGES, divide=DIVIDE, **sizes):
    """Flat SPICE subcircuit, device for device as drawn."""
    return row.spice(name, PORTS, gates(delay_stages, divide, **sizes))


def nonoverlap(delay_stages=DELAY_STAGES, divide=DIVIDE, name="nonoverlap", layout=None, kit=pdk.DEFAULT_KIT, **sizes):
    """Draw the generator as one gate row (row.draw) in the order of the gate list; returns the cell
    and its SPICE subcircuit."""
    pdk.check_kit(kit)
    rows = gates(delay_stages, divide, **sizes)
    netlist = spice(name, delay_stages, divide, **sizes)
    canvas = Canvas.new(name, layout, kit)
    row.draw(canvas, rows, PORTS, name)

    canvas.cell.flatten(True)
    canvas.normalise()
    return Drawn(canvas.layout, canvas.cell, netlist, PORTS, canvas.pins, nets=canvas.nets)
