"""Read channel 0's gaps and the first phase gaps of the gap bench again from a written waveform."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "signoff" / "amux4.sim.gap+inj" / "spec" / "gap" / "typ_vdd_1.08"
SPICEINIT = ROOT / "build" / "signoff" / "amux4.sim.gap+inj" / "spice" / ".spiceinit"
WORK = ROOT / "build" / "study" / "gap_by_hand"
NETS = ("ph1", "ph1b", "ph2", "ph2b") + tuple(f"x1.xch0_{net}" for net in ("go", "gob", "gi", "gib", "gs", "gsb"))
PRINTED = ("gap_close_0_ns", "gap_open_0_ns", "gap_21_1_ns", "gap_12_1_ns")
LOGGED = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$", re.I | re.M)


class HandError(RuntimeError):
    pass


def written_deck(text):
    """The deck with the main run's waveforms written as an ASCII raw file after it."""
    lines = text.splitlines()
    main = next((index for index, line in enumerate(lines) if line.startswith("tran ")), None)
    if main is None:
        raise HandError("the deck has no tran line")
    probes = " ".join(f"v({net})" for net in ("vdd",) + NETS)
    lines[main + 1:main + 1] = ["set filetype=ascii", f"write gap.raw {probes}"]
    return "\n".join(lines) + "\n"


def read_raw(text):
    """Vectors of an ngspice ASCII raw file by name (time first)."""
    head, _, values = text.partition("Values:\n")
    count = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    if not count or not values.strip():
        raise HandError("not an ASCII raw file with values")
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+\s*$", head.split("Variables:")[-1], re.M)
    if len(names) != int(count.group(1)):
        raise HandError(f"raw header lists {len(names)} of {count.group(1)} variables")
    numbers = [float(field) for field in values.split() if not field.isdigit() or "." in field]
    columns = {name.lower(): numbers[index::len(names)] for index, name in enumerate(names)}
    if len({len(column) for column in columns.values()}) != 1:
        raise HandError("raw values do not fill whole rows")
    return columns


def crossing(time, wave, level, rising, count=1):
    """Time of the count-th crossing of level in the given sense, interpolated linearly."""
    seen = 0
    for index in range(1, len(time)):
        before, after = wave[index - 1], wave[index]
        if (before < level <= after) if rising else (before > level >= after):
            seen += 1
            if seen == count:
                return time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])
    raise HandError(f"no {'rising' if rising else 'falling'} crossing {count} of {level:.4g} V")


def gaps(columns):
    time = columns["time"]
    vdd = sum(columns["v(vdd)"]) / len(columns["v(vdd)"])
    low, high = 0.1 * vdd, 0.9 * vdd

    def at(net, level, rising, count=1):
        return crossing(time, columns[f"v({net})"], level, rising, count)

    gate = "x1.xch0_"
    series_on = min(at(gate + "go", low, True), at(gate + "gob", high, False),
                    at(gate + "gi", low, True), at(gate + "gib", high, False))
    shunt_off = max(at(gate + "gs", low, False), at(gate + "gsb", high, True))
    series_off = max(at(gate + "go", low, False), at(gate + "gob", high, True),
                     at(gate + "gi", low, False), at(gate + "gib", high, True))
    shunt_on = min(at(gate + "gs", low, True), at(gate + "gsb", high, False))
    phase2_off = max(at("ph2", low, False), at("ph2b", high, True))
    phase1_on = min(at("ph1", low, True), at("ph1b", high, False))
    phase1_off = max(at("ph1", low, False), at("ph1b", high, True))
    phase2_on = min(at("ph2", low, True), at("ph2b", high, False))
    return {"gap_close_0_ns": (series_on - shunt_off) * 1e9, "gap_open_0_ns": (shunt_on - series_off) * 1e9,
            "gap_21_1_ns": (phase1_on - phase2_off) * 1e9, "gap_12_1_ns": (phase2_on - phase1_off) * 1e9}


def printed(log):
    figures = {name.lower(): float(value) for name, value in LOGGED.findall(log)}
    missing = [name for name in PRINTED if name not in figures]
    if missing:
        raise HandError(f"the run printed no {', '.join(missing)}")
    return {name: figures[name] for name in PRINTED}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN, help="a gap run folder left by signoff")
    parser.add_argument("--spiceinit", type=Path, default=SPICEINIT)
    args = parser.parse_args(argv)
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    for name in ("run.sp", "cells.spice"):
        if not (args.run / name).is_file():
            raise HandError(f"{args.run / name} is missing; run signoff sim for the gap bench first")
    shutil.copy(args.run / "cells.spice", WORK)
    shutil.copy(args.spiceinit, WORK / ".spiceinit")
    (WORK / "run.sp").write_text(written_deck((args.run / "run.sp").read_text()))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=WORK, capture_output=True, text=True, timeout=900)
    (WORK / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise HandError(f"ngspice ended with {result.returncode}; see {WORK / 'run.log'}")
    by_hand = gaps(read_raw((WORK / "gap.raw").read_text()))
    deck = printed(result.stdout)
    print(f"{'figure':16} {'printed ns':>12} {'by hand ns':>12} {'difference ps':>14}")
    for name in PRINTED:
        print(f"{name:16} {deck[name]:12.5f} {by_hand[name]:12.5f} {(by_hand[name] - deck[name]) * 1e3:14.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
