"""Cost of one run of each planned amux4 bench shape on a stand-in of extracted cells, in core-seconds."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))

import switch  # noqa: E402

CELLS = ("tchannel", "select", "nonoverlap")
LEVELS = (0.1, 0.55, 1.0)
VALUE = re.compile(r"^(\w+)\s*=\s*([-+\d.eE]+)\s*$", re.M)


class CostError(RuntimeError):
    pass


# STAND-IN
def stand_in():
    """Four channels behind their pads' rppd on one OUT with 1 pF, the select cell and nonoverlap with
    0.25 pF on every phase output, all as extracted."""
    lines = [f".include {ROOT / 'build' / 'extracted' / f'{cell}.spice'}" for cell in CELLS]
    lines += ["Vdd vdd 0 {vdd}", "Vcm vcm 0 {vdd/2}", "Cout out 0 1p",
              "xclock clk en ph1 ph1b ph2 ph2b vdd 0 nonoverlap",
              "xselect sel1 sel0 en ph1 ph2 ph2b " + " ".join(f"s{k} sb{k} h{k} hb{k}" for k in range(4)) + " vdd 0 select"]
    lines += [f"C{phase} {phase} 0 250f" for phase in ("ph1", "ph1b", "ph2", "ph2b")]
    for k in range(4):
        lines += [f"XR{k} in{k} pad{k} 0 rppd w=2e-6 l=1.1e-6 b=0",
                  f"xchannel{k} pad{k} out mid{k} vcm s{k} sb{k} h{k} hb{k} vdd 0 tchannel"]
    return "\n".join(lines) + "\n"


# Phase 1 with channel 0 selected: .nodeset puts every latch of the divider, the NOR generator, both delay
# chains and the select latch in that state, because a DC sweep has no history to choose it with CLK stopped.
def hold():
    high = ["f0_qb", "f0_n1", "f0_n2", "f0_n3", "cb", "p1", "d1", "setb"] + [f"t1_{k}o" for k in range(3)]
    high += [f"t2_{k}" for k in range(4)]
    low = ["f0_q", "f0_n4", "c", "p2", "d2", "en_b"] + [f"t1_{k}" for k in range(4)] + [f"t2_{k}o" for k in range(3)]
    lines = [".nodeset " + " ".join([f"v(xclock.{n})={{vdd}}" for n in high] + [f"v(xclock.{n})=0" for n in low])]
    lines.append(".nodeset " + " ".join(f"v(xselect.{n})={v}" for n, v in (("le", "{vdd}"), ("leb", "0"), ("l1", "0"),
                                                                        ("l1b", "{vdd}"), ("l0", "0"), ("l0b", "{vdd}"))))
    return "\n".join(lines) + "\n"


HOLD = hold() + """Vclk clk 0 0
Ven en 0 {vdd}
Vsel1 sel1 0 0
Vsel0 sel0 0 0
"""


def ron_deck():
    """DC sweep of IN0 from 0.1 V to 1.0 V in 10 mV steps with 10 uA drawn from and then driven into OUT."""
    lines = [HOLD, "Vin in0 0 0.1"] + [f"Vin{k} in{k} 0 0.55" for k in (1, 2, 3)]
    lines += ["Iout out 0 10u", ".control", "dc Vin 0.1 1.0 0.01", "let drop_a = v(in0) - v(out)",
              "alter Iout dc = -10u", "dc Vin 0.1 1.0 0.01", "let drop_b = v(out) - v(in0)",
              "let ron_max_ohm = max(vecmax(dc1.drop_a), vecmax(dc2.drop_b)) / 10u", "print ron_max_ohm", ".endc"]
    return "\n".join(lines)


def iso_deck():
    """EN low with CLK stopped; 1 MHz AC into each input on a DC level of 0.1, 0.55 and 1.0 V."""
    lines = ["Vclk clk 0 0", "Ven en 0 0", "Vsel1 sel1 0 0", "Vsel0 sel0 0 0"]
    lines += [f"Vin{k} in{k} 0 dc 0.55 ac 0" for k in range(4)]
    lines += ["Rload out 0 1e15", ".control", "let iso_db = 1000"]
    for k in range(4):
        for level in LEVELS:
            lines += [f"alter Vin{k} dc = {level}", f"alter Vin{k} ac = 1", "ac lin 1 1meg 1meg",
                      "let iso_db = min(iso_db, -db(abs(v(out))))", f"alter Vin{k} ac = 0", f"alter Vin{k} dc = 0.55"]
    lines += ["print iso_db", ".endc"]
    return "\n".join(lines)


def gap_deck():
    """One settling period and one period for each channel at 5 ns phases, SEL stepping in phase 1, at the
    20 ps steps of the control benches."""
    edges = " ".join(f"{1 + 5 * e}n 0 {1.05 + 5 * e:g}n {{vdd}} {3.5 + 5 * e:g}n {{vdd}} {3.55 + 5 * e:g}n 0"
                      for e in range(10))
    lines = [f"Vclk clk 0 pwl(0 0 {edges})", "Ven en 0 pwl(0 0 0.3n 0 0.35n {vdd})",
             "Vsel0 sel0 0 pwl(0 0 13.5n 0 13.55n {vdd} 23.5n {vdd} 23.55n 0 33.5n 0 33.55n {vdd})",
             "Vsel1 sel1 0 pwl(0 0 23.5n 0 23.55n {vdd})"] + [f"Vin{k} in{k} 0 0.55" for k in range(4)]
    lines += [".control", "tran 20p 54n", "meas tran t_last find time when v(s3) = 0.5 fall=1", "print t_last", ".endc"]
    return "\n".join(lines)


def inj_deck():
    """Twelve closings in one run: each level in turn on channels 0 to 3, the other inputs at 0.55 V, 7 ns
    phases, OUT preset to the first level, 20 ps steps."""
    closings = [(level, k) for level in LEVELS for k in range(4)]
    phase = 7.0
    edges = []
    for e in range(2 * len(closings) + 1):
        t = 1 + phase * e
        edges.append(f"{t:g}n 0 {t + 0.05:g}n {{vdd}} {t + phase / 2:g}n {{vdd}} {t + phase / 2 + 0.05:g}n 0")
    lines = [f"Vclk clk 0 pwl(0 0 {' '.join(edges)})", "Ven en 0 pwl(0 0 0.3n 0 0.35n {vdd})"]
    # SEL changes in the middle of each phase 1 and is latched in the phase 2 after it; the inputs change
    # 1 ns before the next phase 1, after the read 5 ns past the opening
    sel = {0: ["0 0"], 1: ["0 0"]}
    inputs = {k: [f"0 {closings[0][0] if k == 0 else 0.55}"] for k in range(4)}
    for index, (level, k) in enumerate(closings[1:], start=1):
        t = 1 + phase * 2 * (index - 1) + phase / 2
        for bit in (0, 1):
            value = "{vdd}" if (k >> bit) & 1 else "0"
            sel[bit] += [f"{t:g}n {sel[bit][-1].split()[1]}", f"{t + 0.05:g}n {value}"]
        t_in = 1 + phase * 2 * index - 1
        for channel in range(4):
            value = level if channel == k else 0.55
            inputs[channel] += [f"{t_in:g}n {inputs[channel][-1].split()[1]}", f"{t_in + 0.5:g}n {value}"]
    lines += [f"Vsel{bit} sel{bit} 0 pwl({' '.join(points)})" for bit, points in sel.items()]
    lines += [f"Vin{k} in{k} 0 pwl({' '.join(points)})" for k, points in inputs.items()]
    stop = 1 + phase * 2 * len(closings) + 1
    lines += [".ic v(out)=0.1", ".control", f"tran 20p {stop:g}n", "meas tran v_end find v(out) at=" + f"{stop - 0.1:g}n",
              "print v_end", ".endc"]
    return "\n".join(lines)


SHAPES = {"ron": ron_deck, "iso": iso_deck, "gap": gap_deck, "inj": inj_deck}


def run(shape, corner, vdd, out, klu=False):
    folder = out / shape
    folder.mkdir(parents=True, exist_ok=True)
    header = switch.header(switch.corners()[corner], vdd)
    (folder / "deck.sp").write_text(f"* {shape} stand-in\n{header}{'.option klu' + chr(10) if klu else ''}{stand_in()}"
                                    f"{SHAPES[shape]()}\n.end\n")
    (folder / ".spiceinit").write_text(switch.spiceinit())
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=4 * 3600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    values = dict(VALUE.findall(result.stdout))
    if result.returncode != 0 or not values:
        raise CostError(f"{shape} printed no figure (see {folder / 'run.log'})")
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return seconds, values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study/bench_cost.py")
    parser.add_argument("shapes", nargs="*", default=list(SHAPES))
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--vdd", type=float, default=1.08)
    parser.add_argument("--out", default=str(ROOT / "build" / "study" / "cost"))
    parser.add_argument("--klu", action="store_true", help="the KLU solver instead of ngspice's default")
    args = parser.parse_args(argv)
    missing = [cell for cell in CELLS if not (ROOT / "build" / "extracted" / f"{cell}.spice").is_file()]
    if missing:
        raise CostError(f"no extracted netlist of {', '.join(missing)}: run signoff extract first")
    for shape in args.shapes:
        seconds, values = run(shape, args.corner, args.vdd, Path(args.out) / ("klu" if args.klu else "sparse"), args.klu)
        print(f"{shape} {args.corner} {args.vdd:g}{' klu' if args.klu else ''}: {seconds:.1f} core-s, " +
              ", ".join(f"{k}={v}" for k, v in values.items()), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
