"""Stand-ins for amux4 in tb_amux4_gap and tb_amux4_inj, typed out from planted gaps and coupling capacitors."""

import importlib
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
amux = importlib.import_module("lonbar.blocks.amux")


def typeout():
    spec = importlib.util.spec_from_file_location("amux4_timing_tb_sch", ROOT / "xschem" / "amux4_timing_tb_sch.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    return script


BENCH = typeout()
CHANNELS = amux.CHANNELS
HELD = sorted(amux.held_state(0))
HEADER = f".subckt amux4 {' '.join(amux.PORTS)}"

# GAP
# Every stand-in edge is a linear ramp of EDGE_NS. A net turning on (nmos gate or PH rising, pmos gate or PHB
# falling) passes 10 % of its swing 10 ps after its ramp starts, and one turning off passes 90 % of its swing
# after 90 ps, which are the bench's thresholds in both cases. A pair is on from the earlier of its nets
# passing its on threshold and off from the later passing its off threshold, so each moment below is set by
# one net and the other nets of the pair cross SPREAD_NS apart on the safe side of it.
# Every ramp corner is a time point of the run, so the runt run's linear interpolation between two points
# reads these ramps exactly, as meas does in the main run.
EDGE_NS = 0.1
DELAY_NS = 0.5            # CLK ramp start to phase off
LAG_NS = 0.05             # phase to series gates
RUNT_HIGH_NS = 0.3        # phase 1 on to off in the runt run
SPREAD_NS = 0.013         # between the nets of a pair, so that no ramp ends on another net's crossing
SERIES = ("go", "gob", "gi", "gib")
SHUNT = ("gs", "gsb")
ACTIVE_LOW = {"PH1B", "PH2B", "gob", "gib", "gsb"}
ON_AT_START = {"PH2", "PH2B", "gs", "gsb"}
PHASES = ("PH1", "PH1B", "PH2", "PH2B")


def t_ph1_first(gap_21):
    """PH1 passes 10 % in the first phase 1 of the main run, and of the runt run as well."""
    return BENCH.FIRST_NS + DELAY_NS + gap_21


class Edges:
    """Ramp starts of each net as (start, turning on)."""

    def __init__(self):
        self.ramps = {}

    def on(self, net, moment):
        self.ramps.setdefault(net, []).append((moment - 0.1 * EDGE_NS, True))

    def off(self, net, moment):
        self.ramps.setdefault(net, []).append((moment - 0.9 * EDGE_NS, False))

    def pair_on(self, nets, first, moment):
        for index, net in enumerate(sorted(nets, key=lambda name: name != first)):
            self.on(net, moment + SPREAD_NS * index)

    def pair_off(self, nets, last, moment):
        for index, net in enumerate(sorted(nets, key=lambda name: name != last)):
            self.off(net, moment - SPREAD_NS * index)

    def phase1_on(self, moment):
        self.pair_on(("PH1", "PH1B"), "PH1", moment)

    def phase1_off(self, moment):
        self.pair_off(("PH1", "PH1B"), "PH1B", moment)

    def phase2_on(self, moment):
        self.pair_on(("PH2", "PH2B"), "PH2B", moment)

    def phase2_off(self, moment):
        self.pair_off(("PH2", "PH2B"), "PH2", moment)


def channel_nets(k):
    series = tuple(f"xch{k}_{net}" for net in SERIES)
    shunt = tuple(f"xch{k}_{net}" for net in SHUNT)
    return series, shunt


def deciding(k):
    """The net of each pair that sets channel k's moments, a different one per channel."""
    series, shunt = channel_nets(k)
    return {"series_on": series[k % 4], "series_off": series[(k + 2) % 4],
            "shunt_off": shunt[k % 2], "shunt_on": shunt[(k + 1) % 2]}


def main_run(gap_21, gap_12, close, opening, stuck_shunt=None, phase_returns=True):
    edges = Edges()
    for edge in range(2 * CHANNELS):
        clk = BENCH.FIRST_NS + BENCH.PHASE_NS * edge
        k = edge // 2
        series, shunt = channel_nets(k)
        pick = deciding(k)
        if edge % 2 == 0:
            edges.phase2_off(clk + DELAY_NS)
            edges.phase1_on(clk + DELAY_NS + gap_21[k])
            series_on = clk + DELAY_NS + gap_21[k] + LAG_NS
            edges.pair_on(series, pick["series_on"], series_on)
            edges.pair_off(shunt, pick["shunt_off"], series_on - close[k])
        else:
            edges.phase1_off(clk + DELAY_NS)
            if phase_returns or k < CHANNELS - 1:
                edges.phase2_on(clk + DELAY_NS + gap_12[k])
            series_off = clk + DELAY_NS + LAG_NS
            edges.pair_off(series, pick["series_off"], series_off)
            if k != stuck_shunt:
                edges.pair_on(shunt, pick["shunt_on"], series_off + opening[k])
    return edges


def runt_run(gap_21, runt, runt_gate, started, returns=True):
    """Phase 1 and channel 0 after EN has fallen in the chain delay: a runt phase 1 and its gaps, or phase 2
    back on without a phase 1. Without returns phase 2 stays off."""
    edges = Edges()
    first = t_ph1_first(gap_21[0])
    series, shunt = channel_nets(0)
    pick = deciding(0)
    if started:
        edges.phase1_on(first)
        edges.phase1_off(first + RUNT_HIGH_NS)
        if returns:
            edges.phase2_on(first + RUNT_HIGH_NS + runt)
        edges.pair_on(series, pick["series_on"], first + LAG_NS)
        edges.pair_off(series, pick["series_off"], first + RUNT_HIGH_NS + LAG_NS)
        edges.pair_on(shunt, pick["shunt_on"], first + RUNT_HIGH_NS + LAG_NS + runt_gate)
    else:
        if returns:
            edges.phase2_on(first + RUNT_HIGH_NS)
        edges.pair_on(shunt, pick["shunt_on"], first + RUNT_HIGH_NS + LAG_NS)
    return edges


def pwl(node, net, ramps):
    """Normalised PWL source of one net from its ramps, 1 for VDD."""
    kind = net.split("_")[-1]
    active = 0 if kind in ACTIVE_LOW else 1
    now = kind in ON_AT_START
    level = active if now else 1 - active
    points = [f"0 {level}"]
    end = 0.0
    for start, turning_on in sorted(ramps):
        if start < end:
            raise ValueError(f"{net}: a ramp at {start:g} ns starts before the last one has ended")
        if turning_on == now:
            raise ValueError(f"{net}: a ramp at {start:g} ns goes to the level the net already has")
        now = turning_on
        new = active if now else 1 - active
        points.append(f"{start:.6f}n {level} {start + EDGE_NS:.6f}n {new}")
        level, end = new, start + EDGE_NS
    return f"V{node} {node} VSS pwl({' '.join(points)})"


def gap_stand_in(gap_21=(0.45, 0.47, 0.49, 0.43), gap_12=(0.44, 0.46, 0.48, 0.42),
                 close=(0.52, 0.54, 0.56, 0.58), opening=(0.51, 0.53, 0.55, 0.57),
                 runt=0.6, runt_gate=0.65, started=True, stuck_shunt=None, phase_returns=True, runt_returns=True):
    """amux4 whose phase outputs and switch gates are ramps with the planted gaps (ns).

    gap_21[n] and gap_12[n] are the gaps of the n-th transition into phase 1 and into phase 2; close[k] runs
    from channel k's shunt off to its series gates on and opening[k] from series off to shunt on. In the
    runt run phase 1 starts, is cut short and phase 2 follows after runt, with channel 0's shunt back on
    runt_gate after its series gates are off (a negative runt or runt_gate is an overlap); with started False
    phase 1 never starts. A stuck_shunt channel keeps its shunt off once it has closed. Without phase_returns
    phase 2 stays off after the last edge of the main run, and without runt_returns after phase 1 in the runt
    run."""
    main = main_run(gap_21, gap_12, close, opening, stuck_shunt, phase_returns).ramps
    runt_ramps = runt_run(gap_21, runt, runt_gate, started, runt_returns).ramps
    first = t_ph1_first(gap_21[0])
    # Sample EN between the end of its fall in the runt run and the start of PH1's rise; high there is the
    # main run. Both variants share every ramp that starts before the sample.
    en_low = first - BENCH.RUNT_NS + 0.05
    decide = (en_low + first - 0.1 * EDGE_NS) / 2
    lines = [HEADER, ".model sample sw vt=0.5 vh=0.1 ron=1 roff=1e12",
             f"Vdecide decide_at VSS pwl(0 1 {decide:.6f}n 1 {decide + 0.001:.6f}n 0)",
             "Sdecide EN decide decide_at VSS sample", "Cdecide decide VSS 1p"]
    lines += [f"Rport_{port} {port} VSS 1Meg" for port in ("SEL1", "SEL0", "CLK", "VCM")]
    lines += [f"Rin{k} IN{k} VSS 1Meg" for k in range(CHANNELS)] + ["Rout OUT VSS 1Meg"]

    # OUTPUTS
    varied = set(PHASES) | set(channel_nets(0)[0] + channel_nets(0)[1])
    for net in PHASES + tuple(n for k in range(CHANNELS) for pair in channel_nets(k) for n in pair):
        ramps = main.get(net, [])
        if net not in varied:
            lines.append(pwl(f"{net}_w", net, ramps))
            lines.append(f"B{net} {net} VSS V = v(VDD, VSS) * v({net}_w)")
            continue
        shared = [ramp for ramp in ramps if ramp[0] < decide]
        lines.append(pwl(f"{net}_main", net, ramps))
        lines.append(pwl(f"{net}_runt", net, shared + runt_ramps.get(net, [])))
        lines.append(f"B{net} {net} VSS V = v(VDD, VSS) * (v(decide) > 0.5 * v(VDD, VSS) ? v({net}_main) : "
                     f"v({net}_runt))")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# INJECTION
# The channel that the held select latch names conducts IN k to OUT through a switch while closed. After the
# CLK edge S falls and SB rises SKEW_PS later, the switch opens at OPEN_NS, and only then do the series gates
# swing rail to rail, so a coupling capacitor from one gate to OUT moves OUT by VDD * C / (1 pF + C) with
# no path to bleed it off. The held nets carry capacitors to keep their level once the keepers open.
S_NS = BENCH.CLK_NS + 0.2
SKEW_PS = 7.0
OPEN_NS = S_NS + 0.15
GATES_NS = OPEN_NS + 0.05
HOLD = "10f"
TURNING_OFF = {"go": "falls", "gob": "rises", "gi": "falls", "gib": "rises"}


def ramp(start_ns, rising, width_ns=EDGE_NS):
    first, last = (0, 1) if rising else (1, 0)
    return f"pwl(0 {first} {start_ns:.6f}n {first} {start_ns + width_ns:.6f}n {last})"


def select_bits(k):
    bit1 = "xsel_l1" if k & 2 else "xsel_l1b"
    bit0 = "xsel_l0" if k & 1 else "xsel_l0b"
    return f"v({bit1}, VSS) * v({bit0}, VSS) * v(xsel_le, VSS) / v(VDD, VSS) ** 3"


def inj_stand_in(coupling=None, offset_mv=None, frozen=(), skew_ps=SKEW_PS):
    """amux4 that opens the channel of the held latch state at the CLK edge and couples its gates onto OUT.

    coupling maps a channel to (gate, farads), a capacitor from that gate net (go, gob, gi or gib) to OUT.
    offset_mv maps a channel to a series source, so that OUT starts that far above IN k. The gates of a
    frozen channel stay on and its switch closed."""
    coupling = coupling or {}
    offset_mv = offset_mv or {}
    lines = [HEADER, ".model channel_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12"]
    lines += [f"Chold_{net} {net} VSS {HOLD}" for net in HELD]
    lines += [f"Rport_{port} {port} VSS 1Meg" for port in amux.CONTROL_PORTS + ("VCM",)]
    lines += [f"Vs_wave s_wave VSS {ramp(S_NS, False)}", f"Vsb_wave sb_wave VSS {ramp(S_NS + skew_ps / 1000, True)}",
              f"Vswitch_wave switch_wave VSS {ramp(OPEN_NS, False, 0.01)}", f"Vgate_wave gate_wave VSS {ramp(GATES_NS, False)}"]

    # CHANNELS
    for k in range(CHANNELS):
        lines.append(f"Bpick{k} pick{k} VSS V = {select_bits(k)}")
        lines += [f"Bs{k} S{k} VSS V = v(VDD, VSS) * v(pick{k}) * v(s_wave)",
                  f"Bsb{k} SB{k} VSS V = v(VDD, VSS) * (1 - v(pick{k}) * (1 - v(sb_wave)))"]
        closed = "1" if k in frozen else "v(gate_wave)"
        for gate, turning in TURNING_OFF.items():
            on = f"v(pick{k}) * {closed}"
            level = on if turning == "falls" else f"1 - {on}"
            lines.append(f"Bxch{k}_{gate} xch{k}_{gate} VSS V = v(VDD, VSS) * ({level})")
        lines.append(f"Voffset{k} source{k} IN{k} {offset_mv.get(k, 0) / 1000:g}")
        conducts = f"v(pick{k})" if k in frozen else f"v(pick{k}) * v(switch_wave)"
        lines += [f"Bconducts{k} conducts{k} VSS V = {conducts}",
                  f"Sch{k} source{k} OUT conducts{k} VSS channel_switch"]
    for k, (gate, farads) in coupling.items():
        lines.append(f"Cinj{k} xch{k}_{gate} OUT {farads:g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
