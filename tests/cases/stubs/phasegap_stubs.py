"""Type out the phasegap stand-ins of nonoverlap from their lists of transitions."""

from pathlib import Path

# Every edge is a 100 ps ramp. For a CLK or EN ramp that starts at T and a gap g (ns):
#   1 to 2   PH1 falls T + 0.50, PH1B rises T + 0.55, PH2B falls T + 0.63 + g, PH2 rises T + 0.68 + g
#   2 to 1   PH2B rises T + 0.45, PH2 falls T + 0.50, PH1 rises T + 0.58 + g, PH1B falls T + 0.63 + g
#   dip      PH2B rises T, PH2 falls T + 0.05, PH2 rises T + 1.00, PH2B falls T + 1.05 (phase 2 off and on again)
EDGES = {
    "12": (("PH1", 0.50, 0), ("PH1B", 0.55, 0), ("PH2B", 0.63, 1), ("PH2", 0.68, 1)),
    "21": (("PH2B", 0.45, 0), ("PH2", 0.50, 0), ("PH1", 0.58, 1), ("PH1B", 0.63, 1)),
    "dip": (("PH2B", 0.0, 0), ("PH2", 0.05, 0), ("PH2", 1.0, 0), ("PH2B", 1.05, 0)),
}
START = {"PH1": 0, "PH1B": 1, "PH2": 1, "PH2B": 0}
TESTS = 4

# The bench's runt search moves one EN fall in its first period. A stand-in samples EN at DECIDE: low there
# and phase 1 never starts (phase 2 dips and comes back), high there and phase 1 starts at the CLK edge at
# 5 ns. It samples EN again at CUT: low there and phase 1 ends as if EN had fallen at 6 ns, with the stand-in's
# runt gap. Every variant of a signal has the same level at both sampling times.
DECIDE = 5.8
CUT = 6.3


def en_falls(gap):
    """Ramp starts of the EN falls that tb_phasegap places after its first run.

    The first run sees the transition at 5 ns, so PH1 passes 10 % at 5.59 + g and phase 2 is off at 5.59 ns
    (PH2 at 10 %, after PH2B at 90 %). EN passes half VDD 50 ps into its ramp and k/3 of that gap after PH1
    passes 10 %."""
    delay = 0.59 + gap
    return [53 + 8 * k + delay + k * gap / 3 - 0.05 for k in range(TESTS)]


def sequence(window_12, window_21, forced, en_21=0.45, early=0.2, extra=()):
    """Transitions as (kind, ramp start, gap): two before the window, two of each kind in it, then for each
    EN test a CLK edge that starts phase 1 and an EN fall that ends it. The first transition has the gap of
    the EN tests, so that their EN falls land where the bench means them to."""
    steps = [("21", 5, en_21), ("12", 13, early)]
    for k in range(2):
        steps += [("21", 21 + 16 * k, window_21[k]), ("12", 29 + 16 * k, window_12[k])]
    for k, fall in enumerate(en_falls(en_21)):
        steps += [("21", 53 + 8 * k, en_21), ("12", fall, forced[k])]
    return sorted(steps + list(extra), key=lambda step: step[1])


def pwl(signal, variant, steps):
    times = sorted(round(start + offset + shifted * gap, 4) for kind, start, gap in steps
                   for name, offset, shifted in EDGES[kind] if name == signal)
    node = f"{signal}_{variant}"
    level = START[signal]
    if not times:
        return [f"V{node} {node} VSS {'{vdd}' if level else 0}"]
    rows = [f"V{node} {node} VSS pwl(0 {'{vdd}' if level else 0}"]
    for time in times:
        high, low = ("{vdd}", "0") if level else ("0", "{vdd}")
        rows.append(f"+ {time:g}n {high} {round(time + 0.1, 4):g}n {low}")
        level = 1 - level
    rows[-1] += ")"
    return rows


def stub(title, steps, runt=0.45):
    first = steps[0]
    variants = {"run": steps, "runt": [first, ("12", 6.0, runt)], "none": [("dip", first[1] + 0.45, 0)]}
    lines = [f"* nonoverlap stand-in: {title}, runt gap {runt:g} ns (typed out by phasegap_stubs.py)",
             ".subckt nonoverlap CLK EN PH1 PH1B PH2 PH2B VDD VSS"]

    # EN SAMPLES
    for name, time in (("decide", DECIDE), ("cut", CUT)):
        lines += [f"V{name} {name}_at VSS pwl(0 1 {time:g}n 1 {time + 0.001:g}n 0)",
                  f"S{name} EN {name} {name}_at VSS sample",
                  f"C{name} {name} VSS 1p"]
    lines.append(".model sample sw vt=0.5 vh=0.1 ron=1 roff=1e12")

    # OUTPUTS
    for name in START:
        for variant, listed in variants.items():
            lines += pwl(name, variant, listed)
        lines.append(f"B{name} {name} VSS V = V(decide) > 0.5 * V(VDD) ? (V(cut) > 0.5 * V(VDD) ? "
                     f"V({name}_run) : V({name}_runt)) : V({name}_none)")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


STUBS = {
    "nonoverlap_gap12_305": ("1-to-2 gaps 0.4 and 0.305 ns, 2-to-1 gaps 0.5 and 0.42 ns in the window, forced 1-to-2 "
                             "gaps 0.45 ns",
                             sequence((0.4, 0.305), (0.5, 0.42), (0.45,) * TESTS)),
    "nonoverlap_gap12_295": ("1-to-2 gaps 0.4 and 0.295 ns, 2-to-1 gaps 0.5 and 0.42 ns in the window, forced 1-to-2 "
                             "gaps 0.45 ns",
                             sequence((0.4, 0.295), (0.5, 0.42), (0.45,) * TESTS)),
    "nonoverlap_gap21_305": ("1-to-2 gaps 0.42 and 0.5 ns, 2-to-1 gaps 0.4 and 0.305 ns in the window, forced 1-to-2 "
                             "gaps 0.45 ns",
                             sequence((0.42, 0.5), (0.4, 0.305), (0.45,) * TESTS)),
    "nonoverlap_gap21_295": ("1-to-2 gaps 0.42 and 0.5 ns, 2-to-1 gaps 0.4 and 0.295 ns in the window, forced 1-to-2 "
                             "gaps 0.45 ns",
                             sequence((0.42, 0.5), (0.4, 0.295), (0.45,) * TESTS)),
    "nonoverlap_forced_305": ("gaps of 0.42 ns and more, but 0.305 ns after the third EN fall",
                              sequence((0.42, 0.5), (0.42, 0.45), (0.45, 0.5, 0.305, 0.48))),
    "nonoverlap_forced_295": ("gaps of 0.42 ns and more, but 0.295 ns after the third EN fall",
                              sequence((0.42, 0.5), (0.42, 0.45), (0.45, 0.5, 0.295, 0.48))),
    "nonoverlap_forced_overlap": ("gaps of 0.42 ns and more, but phase 2 starts 0.14 ns before phase 1 is off "
                                  "after the second EN fall",
                                  sequence((0.42, 0.5), (0.42, 0.45), (0.45, -0.14, 0.45, 0.45))),
    "nonoverlap_overlap": ("phase 1 starts 0.1 ns before phase 2 is off after the CLK edge at 21 ns, and phase 2 "
                           "starts 0.08 ns before phase 1 is off after the edge at 29 ns",
                           sequence((-0.08, 0.4), (-0.1, 0.4), (0.45,) * TESTS, en_21=0.4, early=0.4)),
    "nonoverlap_double_phase2": ("gaps of 0.42 ns and more, but phase 2 turns off and on again 1 ns after the "
                                 "third EN fall",
                                 sequence((0.42, 0.5), (0.42, 0.45), (0.45,) * TESTS,
                                          extra=[("dip", en_falls(0.45)[2] + 1.0, 0)])),
}
RUNTS = {
    "nonoverlap_runt_305": 0.305,
    "nonoverlap_runt_295": 0.295,
    "nonoverlap_runt_overlap": -0.1,
}


def write(folder=Path(__file__).parent):
    for name, (title, steps) in STUBS.items():
        (folder / f"{name}.sp").write_text(stub(title, steps))
    for name, runt in RUNTS.items():
        title = "gaps of 0.42 ns and more"
        (folder / f"{name}.sp").write_text(stub(title, sequence((0.42, 0.5), (0.42, 0.45), (0.45,) * TESTS), runt))


if __name__ == "__main__":
    write()
