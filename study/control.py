"""Corner tables of the amux4 control: decode injection, skew sweep and window, decode skew, EN sequence, VCM."""

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ("decode_inj", "skew_sweep", "decode_skew", "decode_en", "vcm_ref")
VDDS = (1.08, 1.32)
STEP_MV = 2.0             # injection limit
GAP_NS = 0.3              # gap limit
LEVELS = ("0p1", "0p55", "1p0")
LINE = re.compile(r"^(\w+) (\w+) vdd=([\d.]+): (.*)$")
FIGURE = re.compile(r"^(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)$", re.I)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
RANGE = re.compile(rf"^\w+={NUMBER}\.\.{NUMBER}$", re.I)
MORE = re.compile(r"^(.*) and \d+ more$")
LOGGED = re.compile(rf"^(\w+)\s*=\s*({NUMBER})\s*$", re.I | re.M)
SWEEP = re.compile(r"^step_(0p1|0p55|1p0)_([mp])(\d+)_mv$")


REQUIRED = {
    "decode_inj": ["step_max_mv"] + [f"skew_open_{level}_ps" for level in LEVELS],
    "skew_sweep": [f"step_{level}_{sign}{size}_mv" for level in LEVELS for sign, size in
                   (("m", 30), ("m", 20), ("m", 10), ("p", 0), ("p", 10), ("p", 20), ("p", 30))],
    "decode_skew": ["skew_max_ps", "gap_min_ns"] + [f"skew_s_open_{k}_ps" for k in range(4)],
    "decode_en": ["moments_total", "s3_frac"],
    "vcm_ref": ["vcm_error_mv", "source_kohm", "droop_mv", "residual_mv", "settle_us"],
}


class StudyError(RuntimeError):
    pass


def check_figures(bench, figures):
    missing = [name for name in REQUIRED[bench] if name not in figures]
    if missing:
        raise StudyError(f"{bench} printed no {', '.join(missing)}")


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
            more = MORE.match(item.strip())
            if more:
                item = more.group(1)      # signoff cuts a long summary short; run_figures reads the rest
            figure = FIGURE.match(item.strip())
            if not figure and RANGE.match(item.strip()):
                continue      # a measure taken in several runs of one deck, which no table reads
            if not figure:
                raise StudyError(f"unreadable figure {item!r} in {line!r}")
            figures[figure.group(1)] = float(figure.group(2))
        found[float(match.group(3))] = figures
    return found


def run_figures(log):
    """Every figure that a run printed as name = number, the last one of each name."""
    return {name: float(value) for name, value in LOGGED.findall(log.read_text())}


def sim(bench, corner, out, reuse=False):
    """Figures of one bench at one corner; with reuse, those of an earlier run in the same folder."""
    folder = out / bench / corner
    if reuse and (folder / "sim.log").is_file():
        stdout, returncode = (folder / "sim.log").read_text(), 0
    else:
        command = ["signoff", "sim", "signoff/amux4.toml", bench, "--corner", corner,
                   "--at", "vdd=" + ",".join(f"{v:g}" for v in VDDS), "--out", str(folder)]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=6 * 3600)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "sim.log").write_text(result.stdout + result.stderr)
        stdout, returncode = result.stdout, result.returncode
    figures = parse(stdout, bench)
    if returncode != 0 or set(figures) != set(VDDS):
        raise StudyError(f"{bench} at {corner} gave no figures for every supply (see {folder / 'sim.log'})")
    for vdd in VDDS:
        figures[vdd].update(run_figures(folder / "spec" / bench / f"{corner}_vdd_{vdd:g}" / "run.log"))
        check_figures(bench, figures[vdd])
    return figures


# SKEW WINDOW
def sweep_curves(figures):
    """{level: [(skew_ps, step_mv), ...]} in rising skew from one skew_sweep run."""
    curves = {}
    for name, value in figures.items():
        match = SWEEP.match(name)
        if match:
            level, sign, size = match.groups()
            curves.setdefault(level, []).append(((-1 if sign == "m" else 1) * int(size), value))
    if set(curves) != set(LEVELS) or len({len(points) for points in curves.values()}) != 1:
        raise StudyError(f"the sweep has levels {sorted(curves)} with unequal or missing points")
    return {level: sorted(points) for level, points in curves.items()}


def window(points, limit=STEP_MV):
    """The skew range around zero skew in which |step| stays within limit, with linear interpolation
    at each end; an end that never crosses is the end of the sweep."""
    skews = [skew for skew, _ in points]
    if 0 not in skews:
        raise StudyError("the sweep has no point at zero skew")
    centre = skews.index(0)
    if abs(points[centre][1]) > limit:
        raise StudyError(f"the step at zero skew is {points[centre][1]} mV, already past {limit} mV")

    def edge(indices):
        last = centre
        for index in indices:
            skew, step = points[index]
            if abs(step) > limit:
                inner_skew, inner_step = points[last]
                bound = limit if step > 0 else -limit
                return inner_skew + (bound - inner_step) * (skew - inner_skew) / (step - inner_step)
            last = index
        return points[last][0]

    return edge(range(centre - 1, -1, -1)), edge(range(centre + 1, len(points)))


def common_window(runs):
    """Intersection of the windows of every run and level; runs is [(corner, vdd, figures)]."""
    low, high, worst = -1e9, 1e9, {}
    for corner, vdd, figures in runs:
        for level, points in sweep_curves(figures).items():
            lead, lag = window(points)
            if lead > low:
                low, worst["lead"] = lead, (corner, vdd, level)
            if lag < high:
                high, worst["lag"] = lag, (corner, vdd, level)
    if not runs:
        raise StudyError("no skew sweep to take a window from")
    return low, high, worst


def skews_outside(figures, low, high):
    """Names of the S pairs whose opening skew lies outside [low, high] ps."""
    names = [f"skew_s_open_{k}_ps" for k in range(4)]
    check_figures("decode_skew", figures)
    return [name for name in names if not low <= figures[name] <= high]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study/control.py")
    parser.add_argument("benches", nargs="*", default=list(BENCHES))
    parser.add_argument("--corners", default=",".join(corners()))
    parser.add_argument("--out", default=str(ROOT / "build" / "study" / "control"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="read the runs already in --out instead of running")
    args = parser.parse_args(argv)
    out = Path(args.out)
    jobs = [(bench, corner) for bench in args.benches for corner in args.corners.split(",")]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: sim(*job, out, args.reuse), jobs))

    # TABLES
    failed = []
    for bench in args.benches:
        rows = [(corner, vdd, figures) for (b, corner), found in zip(jobs, results) if b == bench
                for vdd, figures in sorted(found.items())]
        names = sorted({name for _, _, figures in rows for name in figures})
        with (out / f"{bench}.csv").open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["corner", "vdd"] + names)
            for corner, vdd, figures in rows:
                writer.writerow([corner, vdd] + [figures.get(name, "") for name in names])
                if bench == "decode_inj" and abs(figures["step_max_mv"]) > STEP_MV:
                    failed.append(f"decode_inj {corner} {vdd}: {figures['step_max_mv']} mV")
                if bench == "decode_en" and figures["moments_total"] != 0:
                    failed.append(f"decode_en {corner} {vdd}: {figures['moments_total']:g} moments")
                if bench == "vcm_ref" and figures["source_kohm"] > 100:
                    failed.append(f"vcm_ref {corner} {vdd}: {figures['source_kohm']} kOhm")
                if bench == "decode_skew" and figures["gap_min_ns"] < GAP_NS:
                    failed.append(f"decode_skew {corner} {vdd}: gap {figures['gap_min_ns']} ns")
        print(f"wrote {out / (bench + '.csv')}")
        if bench == "skew_sweep":
            low, high, worst = common_window(rows)
            print(f"skew window: SB {-low:.1f} ps early ({' '.join(map(str, worst['lead']))}) to "
                  f"{high:.1f} ps late ({' '.join(map(str, worst['lag']))})")
            windows = {(corner, vdd): common_window([(corner, vdd, figures)])[:2] for corner, vdd, figures in rows}
    # Each pair is held to the window of its own corner and supply, where the channel sees that skew.
    if "skew_sweep" in args.benches and "decode_skew" in args.benches:
        for (bench, corner), found in zip(jobs, results):
            if bench == "decode_skew":
                failed += [f"decode_skew {corner} {vdd}: {name} = {figures[name]} ps outside the window"
                           for vdd, figures in found.items() for name in skews_outside(figures, *windows[corner, vdd])]
    for line in failed:
        print(f"fails: {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
