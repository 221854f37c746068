"""Switch and channel study of the amux4 T channel on the kit's models."""

import argparse
import csv
import importlib
import itertools
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lonbar.prims.logic import inverter_spice  # noqa: E402
from lonbar.prims.tgate import devices as tgate_devices, spice as tgate_spice  # noqa: E402

# lonbar.blocks exports a function of the same name as this module.
tchannel = importlib.import_module("lonbar.blocks.tchannel")

MODELS = "libs.tech/ngspice/models"
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
INPUTS = (0.1, 0.55, 1.0)
VDDS = (1.08, 1.32)
HOT = ("typ", "tt_hot", "ss_hot", "ff_hot", "sf_hot", "fs_hot")
VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|-?inf)\s*$", re.I)


class StudyError(RuntimeError):
    pass


# DESIGN POINT
Switch = tchannel.Switch
Driver = tchannel.Size


def tgate_subckt(switch, name):
    return tgate_spice(name, tgate_devices(switch.wn, switch.wp, switch.l, switch.finger, switch.dummies), switch.l)


@dataclass(frozen=True)
class Channel:
    """The channel as the cell draws it (split False), or with every gate pair driven from its own
    input through one inverter (split True), so that the order and spacing of the gates can be set
    from the bench."""
    inside: Switch = tchannel.INSIDE
    outside: Switch = tchannel.OUTSIDE
    shunt: Switch = tchannel.SHUNT
    driver: Driver = tchannel.DRIVER
    rppd_w: float = 2.0
    rppd_l: float = 1.1
    split: bool = False

    def netlist(self):
        """Subcircuits tch (one channel without its rppd) and pad (rppd)."""
        pad = (".subckt pad SRC PAD VSS\n"
               f"XR SRC PAD VSS rppd w={self.rppd_w:g}e-6 l={self.rppd_l:g}e-6\n"
               ".ends\n")
        switches = (tgate_subckt(self.inside, "tg_in") + tgate_subckt(self.outside, "tg_out")
                    + tgate_subckt(self.shunt, "tg_sh"))
        if not self.split:
            stages = tchannel.stages(driver=self.driver)
            return tchannel.spice("tch", self.inside, self.outside, self.shunt, stages) + switches + pad
        parts = [switches, inverter_spice("drv_series", self.driver.wn, self.driver.wp, self.driver.l),
                 inverter_spice("drv_shunt", 4.0, 8.0, 0.13)]
        parts.append(
            ".subckt tch IN OUT MID VCM SO SOB SI SIB SH SHB VDD VSS\n"
            "XDGO SOB GO VDD VSS drv_series\n"
            "XDGOB SO GOB VDD VSS drv_series\n"
            "XDGI SIB GI VDD VSS drv_series\n"
            "XDGIB SI GIB VDD VSS drv_series\n"
            "XDGS SHB GS VDD VSS drv_shunt\n"
            "XDGSB SH GSB VDD VSS drv_shunt\n"
            "XIN IN MID GI GIB VDD VSS tg_in\n"
            "XOUT MID OUT GO GOB VDD VSS tg_out\n"
            "XSH MID VCM GS GSB VDD VSS tg_sh\n"
            ".ends\n")
        return "\n".join(parts) + pad

    def controls(self):
        return ("so", "sob", "si", "sib", "sh", "shb") if self.split else ("s", "sb", "h", "hb")


# CORNERS
def corners():
    limits = tomllib.loads((ROOT / "signoff" / "amux4.limits.toml").read_text())
    return {c["name"]: c for c in limits["corner"]}


def header(corner, vdd):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / MODELS
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    return "\n".join([
        f"* {corner['name']} at {vdd} V",
        f".lib {kit}/cornerMOSlv.lib mos_{process}",
        f".lib {kit}/cornerRES.lib res_{res}",
        f".lib {kit}/cornerCAP.lib cap_{cap}",
        f".temp {corner['temp']}",
        f".param vdd={vdd}",
        ".option seed=1",
    ]) + "\n"


def spiceinit():
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


# BENCHES
def _levels(channel, series_on):
    """Static control levels of one channel, in the order of channel.controls()."""
    hi, lo = "{vdd}", "0"
    series = (hi, lo) if series_on else (lo, hi)
    shunt = (lo, hi) if series_on else (hi, lo)
    return series * 2 + shunt if channel.split else series + shunt


def _sources(channel, prefix, values):
    return "".join(f"V{prefix}{n} {prefix}{n} 0 {v}\n" for n, v in zip(channel.controls(), values))


def _channel(channel, prefix, src, out):
    nets = " ".join(f"{prefix}{n}" for n in channel.controls())
    return (f"XP{prefix} {src} {prefix}pad 0 pad\n"
            f"XC{prefix} {prefix}pad {out} {prefix}mid vcm {nets} vdd 0 tch\n")


def _idle(channel, out, count):
    """Open channels on OUT, their gates held at the open levels without drivers."""
    text = ""
    for k in range(1, count + 1):
        text += (f"Vi{k}src i{k}src 0 0.55\nXPi{k} i{k}src i{k}pad 0 pad\n"
                 f"XIi{k}in i{k}pad i{k}mid 0 vdd vdd 0 tg_in\n"
                 f"XIi{k}out i{k}mid {out} 0 vdd vdd 0 tg_out\n"
                 f"XIi{k}sh i{k}mid vcm vdd 0 vdd 0 tg_sh\n")
    return text


def leak_deck(channel, vout, clamp):
    """Current from OUT into one open channel, IN at the other end of the range."""
    vin = round(1.1 - vout, 6)
    vcm = "{vdd/2}" if clamp == "vcm" else "0"
    return (f"Vdd vdd 0 {{vdd}}\nVcm vcm 0 {vcm}\nVsrc src 0 {vin}\nVout out 0 {vout}\n"
            + _channel(channel, "c", "src", "out") + _sources(channel, "c", _levels(channel, False))
            + ".control\nop\nlet leak_na = -i(vout) * 1e9\nprint leak_na\n.endc\n")


def ron_deck(channel):
    """Series pair closed, 10 uA out of and into OUT, input swept 0.1 V to 1.0 V."""
    return ("Vdd vdd 0 {vdd}\nVcm vcm 0 {vdd/2}\nVsrc src 0 0.1\nIload out 0 10u\n"
            + _channel(channel, "c", "src", "out") + _sources(channel, "c", _levels(channel, True))
            + ".control\n"
              "dc Vsrc 0.1 1.0 0.05\n"
              "set first = $curplot\n"
              "let r_out = (v(src) - v(out)) / 10u\n"
              "alter Iload dc = -10u\n"
              "dc Vsrc 0.1 1.0 0.05\n"
              "let r_in = (v(out) - v(src)) / 10u\n"
              "let r_out = {$first}.r_out\n"
              "let both = r_out * (r_out gt r_in) + r_in * (r_in ge r_out)\n"
              "let ron_max_ohm = vecmax(both)\n"
              "let i = 0\nlet vin_at_max_v = 0\n"
              "while i < length(both)\n"
              "  if both[i] >= ron_max_ohm\n    let vin_at_max_v = 0.1 + 0.05 * i\n  end\n"
              "  let i = i + 1\nend\n"
              "let rppd_ohm = (v(src) - v(cpad)) / -10u\n"
              "let rppd_max_ohm = vecmax(rppd_ohm)\n"
              "print ron_max_ohm\nprint vin_at_max_v\nprint rppd_max_ohm\n"
              ".endc\n")


def iso_deck(channel, vin, single, vcm_ohm=0):
    """Every switch open, 1 V AC on IN at 1 MHz, OUT floating on 1 pF."""
    text = f"Vdd vdd 0 {{vdd}}\nVsrc src 0 {vin} ac 1\nCout out 0 1p\n"
    if vcm_ohm:
        text += f"Vcmref vcmref 0 {{vdd/2}}\nRcm vcmref vcm {vcm_ohm}\n"
    else:
        text += "Vcm vcm 0 {vdd/2}\n"
    if single:
        text += (tgate_subckt(Switch(20.0, 40.0), "tg_single")
                 + "XP src pad 0 pad\nXS pad out g gb vdd 0 tg_single\nVg g 0 0\nVgb gb 0 {vdd}\n")
    else:
        text += _channel(channel, "c", "src", "out") + _sources(channel, "c", _levels(channel, False))
    return text + (".control\nac lin 1 1meg 1meg\n"
                   "let isolation_db = -20 * log10(abs(v(out)) / abs(v(src)))\nprint isolation_db\n.endc\n")


@dataclass(frozen=True)
class Timing:
    edge: float = 0.1          # edge of the control inputs, ns
    gap: float = 0.5           # shunt input rises this long after the series input falls, ns
    spacing: float = 1.0       # split form: input side opens this long after the output side, ns
    skew: float = 0.0          # SB and HB this long after S and H, ns
    start: float = 2.0


def _pwl(at, edge, falling):
    a, b = ("{vdd}", "0") if falling else ("0", "{vdd}")
    return f"pwl(0 {a} {at:.4f}n {a} {at + edge:.4f}n {b})"


def inj_deck(channel, vin, timing, idle=3):
    """Channel closed on vin and opened at timing.start; prints the step on OUT 5 ns after the
    series gates are off, measured against the input."""
    t, e = timing, timing.edge
    if channel.split:
        t_in = t.start + t.spacing
        t_shunt = max(t.start, t_in) + t.gap
        edges = ((t.start, True), (t.start, False), (t_in, True), (t_in, False), (t_shunt, False), (t_shunt, True))
    else:
        t_shunt = t.start + t.gap
        edges = ((t.start, True), (t.start + t.skew, False), (t_shunt, False), (t_shunt + t.skew, True))
    controls = "".join(f"Vc{n} c{n} 0 {_pwl(at, e, falling)}\n"
                       for n, (at, falling) in zip(channel.controls(), edges))
    stop = t_shunt + 11.5
    return (f"Vdd vdd 0 {{vdd}}\nVcm vcm 0 {{vdd/2}}\nVsrc src 0 {vin}\nCout out 0 1p\n"
            + _channel(channel, "c", "src", "out") + controls + _idle(channel, "out", idle)
            + f".ic v(out)={vin} v(cmid)={vin} v(cpad)={vin}\n"
            + ".control\n"
              f"tran 5p {stop}n\n"
              "let lo = 0.1 * vdd\nlet hi = 0.9 * vdd\n"
              "meas tran t_go find time when v(xcc.go) = lo fall=last\n"
              "meas tran t_gob find time when v(xcc.gob) = hi rise=last\n"
              "meas tran t_gi find time when v(xcc.gi) = lo fall=last\n"
              "meas tran t_gib find time when v(xcc.gib) = hi rise=last\n"
              "meas tran t_go_hi find time when v(xcc.go) = hi fall=last\n"
              "meas tran t_gi_start find time when v(xcc.gi) = hi fall=last\n"
              "meas tran t_gs_on find time when v(xcc.gs) = lo rise=last\n"
              "let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))\n"
              "let t_read = t_off + 5n\n"
              "meas tran v_read find v(out) at=t_read\n"
              "meas tran q_vcm integ i(vcm) from=t_off to=t_read\n"
              f"let step_mv = (v_read - {vin}) * 1000\n"
              "let edge_ns = (t_go - t_go_hi) * 1e9\n"
              "let spacing_ns = (t_gi_start - max(t_go, t_gob)) * 1e9\n"
              "let shunt_gap_ns = (t_gs_on - max(t_gi, t_gib)) * 1e9\n"
              "let vcm_charge_fc = q_vcm * 1e15\n"
              "print step_mv\nprint edge_ns\nprint spacing_ns\nprint shunt_gap_ns\nprint vcm_charge_fc\n"
              ".endc\n")


# RUNNER
@dataclass
class Run:
    bench: str
    corner: str
    vdd: float
    deck: str
    keys: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)
    channel: object = None


def simulate(run, channel, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    deck = folder / "run.sp"
    deck.write_text(header(corners()[run.corner], run.vdd) + channel.netlist() + run.deck + ".end\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=folder, capture_output=True, text=True,
                            timeout=900, env=env)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    values = parse(result.stdout)
    if result.returncode != 0 or not values or re.search(r"^\s*(error|fatal)", result.stdout + result.stderr,
                                                         re.I | re.M):
        raise StudyError(f"ngspice failed in {folder} (see run.log)")
    run.values = values
    return run


def parse(text):
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            name, number = match.group(1).lower(), float(match.group(2))
            if not math.isfinite(number):
                raise StudyError(f"{name} is {number}")
            values[name] = number
    return values


def write_csv(path, runs):
    path.parent.mkdir(parents=True, exist_ok=True)
    keys = sorted({k for r in runs for k in r.keys})
    values = sorted({k for r in runs for k in r.values})
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "vdd"] + keys + values)
        for r in runs:
            writer.writerow([r.bench, r.corner, r.vdd] + [r.keys.get(k, "") for k in keys]
                            + [f"{r.values[k]:.6g}" if k in r.values else "" for k in values])
    print(f"wrote {path}")


# STUDIES
ALL = None
SOME = ("typ", "ss_cold", "ff_hot", "sf_cold", "fs_cold")


def _names(selection):
    return list(corners()) if selection is ALL else list(selection)


def halved(channel):
    """nmos widths of both series tgates halved, finger counts kept."""
    def half(switch):
        return replace(switch, wn=switch.wn / 2, finger=switch.finger / 2, dummies=switch.dummies)
    return replace(channel, inside=half(channel.inside), outside=half(channel.outside))


def plan(name, channel):
    """Runs of one study as a list of Run, each with the channel it simulates."""
    runs = []

    def add(bench, corner, vdd, deck, chan=channel, **keys):
        runs.append(Run(bench, corner, vdd, deck, keys, channel=chan))

    if name == "leak":
        for corner, clamp, vout in itertools.product(HOT, ("vss", "vcm"), INPUTS):
            add("leak", corner, 1.08, leak_deck(channel, vout, clamp), variant="cell", clamp=clamp, vout=vout)
        tries = {"l0.5": replace(channel.outside, l=0.5), "l0.13": replace(channel.outside, l=0.13),
                 "w6": replace(channel.outside, wn=6.0, wp=12.0, finger=2.0),
                 "finger2": replace(channel.outside, finger=2.0)}
        for label, outside in tries.items():
            chan = replace(channel, outside=outside)
            for clamp, vout in itertools.product(("vss", "vcm"), INPUTS):
                add("leak", "ff_hot", 1.08, leak_deck(chan, vout, clamp), chan, variant=label, clamp=clamp, vout=vout)
    elif name == "inj":
        for corner, vdd, vin in itertools.product(_names(ALL), VDDS, INPUTS):
            add("inj", corner, vdd, inj_deck(channel, vin, Timing()), variant="cell", vin=vin)
    elif name == "inj_vary":
        split = replace(channel, split=True)
        for spacing in (-0.3, 0.0, 0.05, 0.1, 0.3, 1.0):
            for corner, vdd, vin in itertools.product(SOME, VDDS, (0.1, 1.0)):
                add("inj", corner, vdd, inj_deck(split, vin, Timing(spacing=spacing)), split,
                    variant=f"spacing {spacing}", vin=vin)
        variants = {
            "driver 8/16": replace(channel, driver=Driver(8.0, 16.0)),
            "driver 16/32": replace(channel, driver=Driver(16.0, 32.0)),
            "driver 64/128": replace(channel, driver=Driver(64.0, 128.0)),
            "outside 10/20 f2.5": replace(channel, outside=Switch(10.0, 20.0, finger=2.5)),
            "outside 15/30 f5": replace(channel, outside=Switch(15.0, 30.0)),
            "outside 20/40 f5": replace(channel, outside=Switch(20.0, 40.0)),
            "inside no dummies": replace(channel, inside=replace(channel.inside, dummies=False)),
            "inside dummies AB": replace(channel, inside=replace(channel.inside, dummies="AB")),
            "rppd w1": replace(channel, rppd_w=1.0),
        }
        for label, chan in variants.items():
            for corner, vdd, vin in itertools.product(SOME, VDDS, (0.1, 1.0)):
                add("inj", corner, vdd, inj_deck(chan, vin, Timing()), chan, variant=label, vin=vin)
    elif name == "ron":
        for corner in _names(ALL):
            add("ron", corner, 1.08, ron_deck(channel), variant="cell")
            add("ron", corner, 1.08, ron_deck(halved(channel)), halved(channel), variant="halved nmos")
        for l, width, finger, rppd in itertools.product((0.25, 0.35, 0.5), (40.0, 60.0, 80.0), (2.5, 4.0, 5.0, 10.0),
                                                      (1.0, 1.5, 2.0)):
            chan = replace(channel, inside=replace(channel.inside, wn=width, wp=2 * width, l=l, finger=finger),
                           rppd_w=rppd)
            add("ron", "ss_cold", 1.08, ron_deck(chan), chan, variant="grid", l=l, width=width, finger=finger,
                rppd_w=rppd)
    elif name == "iso":
        for corner, vin, single in itertools.product(HOT, INPUTS, (True, False)):
            add("iso", corner, 1.08, iso_deck(channel, vin, single), variant="single" if single else "cell", vin=vin)
        for ohm, vin in itertools.product((10e3, 100e3), INPUTS):
            add("iso", "ff_hot", 1.08, iso_deck(channel, vin, False, ohm), variant=f"vcm {ohm:g} ohm", vin=vin)
    else:
        raise StudyError(f"no study {name}")
    return runs


def run_plan(runs, out, jobs):
    def one(indexed):
        index, run = indexed
        return simulate(run, run.channel, out / f"{run.bench}_{index:04d}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, enumerate(runs)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study/switch.py")
    parser.add_argument("studies", nargs="+", choices=("leak", "inj", "inj_vary", "ron", "iso"))
    parser.add_argument("--out", default=str(ROOT / "build" / "study" / "switch"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    channel = Channel()
    for name in args.studies:
        out = Path(args.out) / name
        done = run_plan(plan(name, channel), out, args.jobs)
        write_csv(Path(args.out) / f"{name}.csv", done)
    return 0


if __name__ == "__main__":
    sys.exit(main())
