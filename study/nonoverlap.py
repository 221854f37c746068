"""Corner tables of the extracted nonoverlap: phase gap, EN sequence, edges and supply current."""

import argparse
import csv
import importlib
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "study"))

import switch  # noqa: E402

nonoverlap = importlib.import_module("lonbar.blocks.nonoverlap")
BENCHES = ("phasegap", "runt", "en_stop", "nonoverlap_power")
VDDS = (1.08, 1.32)
GAP_NS = 0.3
PULSES = 6                # of each phase in the en_stop sequence
LINE = re.compile(r"^(\w+) (\w+) vdd=([\d.]+): (.*)$")
FIGURE = re.compile(r"^(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)$", re.I)


class StudyError(RuntimeError):
    pass


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "amux4.limits.toml").read_text())
    return [c["name"] for c in limits["corner"]]


def parse(text, bench):
    """Figures of each supply from `signoff sim` output, {vdd: {name: value}}."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) != bench:
            continue
        figures = {}
        for item in match.group(4).split(", "):
            figure = FIGURE.match(item.strip())
            if not figure:
                raise StudyError(f"unreadable figure {item!r} in {line!r}")
            figures[figure.group(1)] = float(figure.group(2))
        found[float(match.group(3))] = figures
    return found


def en_checks(figures, vdd):
    """Pass or fail of each step of the EN sequence."""
    return {
        "powerup": figures["ph1_powerup_max_v"] < 0.1 * vdd and figures["ph2_powerup_v"] > 0.9 * vdd,
        "start": abs(figures["start_ph1_ratio"] - 1) < 0.02,
        "en_low": figures["en_low_gap_ns"] >= GAP_NS,
        "hold": figures["hold_ph1_max_v"] < 0.1 * vdd,
        "restart": abs(figures["restart_ph1_ratio"] - 1) < 0.02,
        "phase2": figures["ph1_en_low_max_v"] < 0.1 * vdd,
        "en_early": figures["en_early_gap_ns"] >= GAP_NS,
        "pulses": figures["ph1_pulses"] == PULSES and figures["ph2_pulses"] == PULSES,
    }


def sim(bench, corner, out, schematic=False):
    folder = out / bench / corner
    command = ["signoff", "sim", "signoff/amux4.toml", bench, "--corner", corner,
               "--at", "vdd=" + ",".join(f"{v:g}" for v in VDDS), "--out", str(folder)]
    if schematic:
        command.append("--schematic")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(result.stdout + result.stderr)
    figures = parse(result.stdout, bench)
    if result.returncode != 0 or set(figures) != set(VDDS):
        raise StudyError(f"{bench} at {corner} gave no figures for every supply (see {folder / 'sim.log'})")
    return figures


# CHAIN SWEEP
def chain_run(stages, length, corner, vdd, out):
    """Phase gap of the generator's own netlist, before layout, with the phasegap testbench."""
    deck = (ROOT / "build" / "xschem" / "tb_phasegap.spice").read_text()
    deck = re.sub(r"^\.subckt nonoverlap\b.*?^\.ends\b.*?$", "", deck, flags=re.S | re.M | re.I)
    body = deck.split("\n", 1)[1].replace(".end\n", "")
    slow = replace(nonoverlap.DELAY_SLOW, l=length)
    cell = SimpleNamespace(netlist=lambda: nonoverlap.spice(delay_stages=stages, slow=slow))
    run = switch.Run("phasegap", corner, vdd, body)
    return switch.simulate(run, cell, out / f"s{stages}_l{length:g}_{corner}_{vdd:g}").values


def chain(out, jobs, corner_names):
    plan = [(stages, length, corner, vdd) for stages in (1, 4) for length in (0.4, 0.5, 0.6)
            for corner in corner_names for vdd in VDDS]
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda job: chain_run(*job, out / "chain"), plan))
    out.mkdir(parents=True, exist_ok=True)
    with (out / "chain.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["stages", "slow_nmos_l_um", "corner", "vdd", "gap_min_ns", "gap_12_ns", "gap_21_ns"])
        for (stages, length, corner, vdd), figures in zip(plan, results):
            writer.writerow([stages, length, corner, vdd, figures["gap_min_ns"], figures["gap_12_ns"],
                             figures["gap_21_ns"]])
    print(f"wrote {out / 'chain.csv'}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study/nonoverlap.py")
    parser.add_argument("benches", nargs="*", default=list(BENCHES), help="benches, or chain for the sweep")
    parser.add_argument("--corners", default=",".join(corners()))
    parser.add_argument("--out", default=str(ROOT / "build" / "study" / "nonoverlap"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--schematic", action="store_true")
    args = parser.parse_args(argv)
    out = Path(args.out)
    if args.benches == ["chain"]:
        chain(out, args.jobs, args.corners.split(","))
        return 0
    jobs = [(bench, corner) for bench in args.benches for corner in args.corners.split(",")]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: sim(*job, out, args.schematic), jobs))

    # TABLES
    failed = []
    for bench in args.benches:
        rows = [(corner, vdd, figures) for (b, corner), found in zip(jobs, results) if b == bench
                for vdd, figures in sorted(found.items())]
        names = sorted({name for _, _, figures in rows for name in figures})
        with (out / f"{bench}.csv").open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["corner", "vdd"] + names + (["fails"] if bench == "en_stop" else []))
            for corner, vdd, figures in rows:
                extra = []
                if bench == "en_stop":
                    bad = [step for step, passed in en_checks(figures, vdd).items() if not passed]
                    extra = [" ".join(bad)]
                    failed += [f"en_stop {corner} {vdd}: {step}" for step in bad]
                if bench == "phasegap" and figures["gap_min_ns"] < GAP_NS:
                    failed.append(f"phasegap {corner} {vdd}: {figures['gap_min_ns']} ns")
                if bench == "runt" and figures["gap_runt_ns"] < GAP_NS:
                    failed.append(f"runt {corner} {vdd}: {figures['gap_runt_ns']} ns")
                writer.writerow([corner, vdd] + [figures.get(name, "") for name in names] + extra)
        print(f"wrote {out / (bench + '.csv')}")
    for line in failed:
        print(f"fails: {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
