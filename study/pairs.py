"""Pair skew and injection step of candidate S and SB generators before layout, on the extracted tchannel."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "study"))

import switch  # noqa: E402
from lonbar.mos import spice_line  # noqa: E402

FIGURES = ("skew_open_ps", "skew_close_ps", "skew_h_ps", "skew_gate_ps", "step_mv")
VALUE = re.compile(r"^(\w+)\s*=\s*([-+\d.eE]+)\s*$", re.M)


# CANDIDATES
def inv(name, a, y, wn):
    fingers = max(1, round(wn / 2))
    return [spice_line(f"MN{name}", "n", y, a, "VSS", "VSS", wn, 0.13, fingers),
            spice_line(f"MP{name}", "p", y, a, "VDD", "VDD", 2 * wn, 0.13, fingers)]


def nand2(name, a, b, y):
    return [spice_line(f"MN{name}0", "n", y, a, f"{name}x", "VSS", 2, 0.13, 1),
            spice_line(f"MN{name}1", "n", f"{name}x", b, "VSS", "VSS", 2, 0.13, 1),
            spice_line(f"MP{name}0", "p", y, a, "VDD", "VDD", 4, 0.13, 1),
            spice_line(f"MP{name}1", "p", y, b, "VDD", "VDD", 4, 0.13, 1)]


def nor2(name, a, b, y):
    return [spice_line(f"MP{name}0", "p", y, a, f"{name}x", "VDD", 4, 0.13, 1),
            spice_line(f"MP{name}1", "p", f"{name}x", b, "VDD", "VDD", 4, 0.13, 1),
            spice_line(f"MN{name}0", "n", y, a, "VSS", "VSS", 2, 0.13, 1),
            spice_line(f"MN{name}1", "n", y, b, "VSS", "VSS", 2, 0.13, 1)]


def pair(kind, cross):
    """Y = A and P, YB its complement, with 8/16 um final drivers. nand_nor: Y from NOR(AB, PB) and YB from
    NAND(A, P), each through two inverters; and_or: Y = INV(NAND(A, P)) and YB = INV(NOR(AB, PB)); split:
    one NAND(A, P) node, Y one inverter from it and YB two (the drawn select cell with cross = 4)."""
    lines = [".subckt pair A AB P PB Y YB VDD VSS"]
    if kind == "nand_nor":
        lines += nor2("G1", "PB", "AB", "y0") + nand2("G2", "P", "A", "yb0")
        lines += inv("Y1", "y0", "y1", 4) + inv("Y2", "y1", "Y", 8) + inv("B1", "yb0", "yb1", 4) + inv("B2", "yb1", "YB", 8)
    elif kind == "and_or":
        lines += nand2("G1", "P", "A", "y0") + nor2("G2", "PB", "AB", "yb0")
        lines += inv("Y2", "y0", "Y", 8) + inv("B2", "yb0", "YB", 8)
    elif kind == "split":
        lines += nand2("G1", "P", "A", "x") + inv("Y2", "x", "Y", 8) + inv("B1", "x", "xb", 4) + inv("B2", "xb", "YB", 8)
    else:
        raise ValueError(f"unknown candidate {kind!r}")
    if cross:
        lines += inv("X1", "Y", "YB", cross) + inv("X2", "YB", "Y", cross)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# DECK
# p1 and p2 are ideal latch outputs with 100 ps edges, buffered to PH1, PH1B, PH2 and PH2B by copies of
# nonoverlap's output stages with 0.25 pF on each; the channel opens at 8.5 ns.
def deck(kind, cross, corner, vdd, level):
    stages = []
    for k in (1, 2):
        stages += inv(f"A{k}", f"p{k}", f"a{k}", 4) + inv(f"P{k}", f"a{k}", f"ph{k}", 16)
        stages += inv(f"B{k}", f"a{k}", f"b{k}", 4) + inv(f"Q{k}", f"b{k}", f"ph{k}b", 16)
    return f"""* pair candidate {kind}, cross {cross}
{switch.header(switch.corners()[corner], vdd)}.include {ROOT / 'build' / 'extracted' / 'tchannel.spice'}
{pair(kind, cross)}Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vcm vcm 0 {{vdd/2}}
Vp1 p1 0 pwl(0 0 0.6n 0 0.7n {{vdd}} 8.5n {{vdd}} 8.6n 0)
Vp2 p2 0 pwl(0 {{vdd}} 0.2n {{vdd}} 0.3n 0 9.2n 0 9.3n {{vdd}})
{chr(10).join(stages)}
Cph1 ph1 0 250f
Cph1b ph1b 0 250f
Cph2 ph2 0 250f
Cph2b ph2b 0 250f
Va a 0 {{vdd}}
Vab ab 0 0
XS a ab ph1 ph1b s sb vdd 0 pair
XH a ab ph2b ph2 hb h vdd 0 pair
XC pad out mid vcm s sb h hb vdd 0 tchannel
XR src pad 0 rppd w=2e-6 l=1.1e-6 b=0
Vsrc src 0 {level}
Cout out 0 1p
.ic v(out)={level}
.control
tran 5p 15n
let half = 0.5 * {vdd}
meas tran ts find time when v(s) = half fall=last
meas tran tsb find time when v(sb) = half rise=last
meas tran tsr find time when v(s) = half rise=last
meas tran tsbf find time when v(sb) = half fall=last
meas tran th find time when v(h) = half rise=last
meas tran thb find time when v(hb) = half fall=last
meas tran t_go find time when v(xc.go) = {0.1 * vdd} fall=last
meas tran t_gob find time when v(xc.gob) = {0.9 * vdd} rise=last
meas tran t_gi find time when v(xc.gi) = {0.1 * vdd} fall=last
meas tran t_gib find time when v(xc.gib) = {0.9 * vdd} rise=last
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran v_read find v(out) at=t_off+5n
let skew_open_ps = (tsb - ts) * 1e12
let skew_close_ps = (tsbf - tsr) * 1e12
let skew_h_ps = (thb - th) * 1e12
let skew_gate_ps = (t_gob - t_go) * 1e12
let step_mv = (v_read - {level}) * 1000
print {' '.join(FIGURES)}
.endc
.end
"""


def run(job, out):
    kind, cross, corner, vdd, level = job
    folder = out / f"{kind}_x{cross}_{corner}_{vdd:g}_{level:g}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck(kind, cross, corner, vdd, level))
    (folder / ".spiceinit").write_text(switch.spiceinit())
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=3600,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "run.log").write_text(result.stdout + result.stderr)
    values = {name: float(value) for name, value in VALUE.findall(result.stdout)}
    if any(name not in values for name in FIGURES):
        raise RuntimeError(f"{folder} printed no {', '.join(n for n in FIGURES if n not in values)}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study/pairs.py")
    parser.add_argument("--kinds", default="nand_nor,and_or,split")
    parser.add_argument("--cross", default="0")
    parser.add_argument("--corners", default="typ")
    parser.add_argument("--vdds", default="1.08,1.32")
    parser.add_argument("--levels", default="0.1")
    parser.add_argument("--out", default=str(ROOT / "build" / "study" / "pairs"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    jobs = [(kind, int(cross), corner, float(vdd), float(level)) for kind in args.kinds.split(",")
            for cross in args.cross.split(",") for corner in args.corners.split(",")
            for vdd in args.vdds.split(",") for level in args.levels.split(",")]
    with ThreadPoolExecutor(args.jobs) as pool:
        for job, values in zip(jobs, pool.map(lambda job: run(job, Path(args.out)), jobs)):
            print(" ".join(map(str, job)), " ".join(f"{name}={values[name]:.2f}" for name in FIGURES), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
