import argparse
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))

import amux4_rails  # noqa: E402

SIM = ROOT / "build" / "signoff" / "amux4.sim.gap+inj"
BENCHES = ("gap", "inj")
CORNERS = ("ff_cold_vdd_1.32", "fs_hot_vdd_1.32")
LEVELS = ("0p1", "0p55", "1p0")
FIGURES = {
    "gap": ("gap_min_ns", "gate_min_ns", "phase_min_ns", "gap_runt_ns", "gap_runt_gate_ns", "runt_ph1_peak"),
    "inj": ("step_max_mv",) + tuple(f"step_{k}_{level}_mv" for k in range(4) for level in LEVELS),
}
GAP_MIN_NS = 0.3
UNMOVED_NS = 1000.0       # the gap bench's runt figures where nothing moved
STEP_MAX_MV = 2.0
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd", "rhigh", "rsil")
ANTENNAS = ("dantenna", "dpantenna")
PIECE = re.compile(r"\.[nt]\d+$")
MAGIC_NET = re.compile(r"a_n?\d+_n?\d+_?")   # a net that Magic names by its place
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
TIMEOUT_S = 4 * 3600
TROUBLE = re.compile(r"^\s*(?:error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such command", re.I | re.M)


class RcError(RuntimeError):
    pass


# NETLISTS
def cards(text):
    """Lines of a SPICE file with continuations joined and trailing $ comments dropped."""
    lines = []
    for line in text.splitlines():
        line = re.sub(r"\s\$.*$", "", line).rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def find_subcircuit(lines, name):
    """(index of .subckt, index of its .ends, ports) of one subcircuit."""
    for first, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            for last in range(first + 1, len(lines)):
                if lines[last].split()[:1] and lines[last].split()[0].lower() == ".ends":
                    return first, last, words[2:]
            raise RcError(f"subcircuit {name} has no .ends")
    raise RcError(f"no subcircuit {name}")


def swap(cells_text, block_text, name="amux4"):
    """cells_text with its subcircuit name replaced by the one in block_text; every other cell is kept."""
    cells, block = cards(cells_text), cards(block_text)
    first, last, ports = find_subcircuit(cells, name)
    start, end, new_ports = find_subcircuit(block, name)
    if [port.upper() for port in new_ports] != [port.upper() for port in ports]:
        raise RcError(f"the ports of {name} differ: {' '.join(ports)} in the cells, {' '.join(new_ports)} in the swap")
    return "\n".join(cells[:first] + block[start:end + 1] + cells[last + 1:]) + "\n"


def value(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?([a-z]*)", word.lower())
    if not match or match.group(3) and not match.group(2):   # a unit name (1.5fF) only after a scale
        raise RcError(f"cannot read the value {word!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def elements(lines):
    """(letter, name, nodes, model, options) of every R, C and X line; R and C carry their value as model."""
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        letter = words[0][0].upper()
        if letter not in "RCX":
            raise RcError(f"unexpected element in amux4: {line[:80]}")
        if letter in "RC":
            if len(words) < 4:
                raise RcError(f"short line: {line[:80]}")
            found.append((letter, words[0], words[1:3], words[3], words[4:]))
        else:
            positional = [word for word in words[1:] if "=" not in word]
            found.append(("X", words[0], positional[:-1], positional[-1], [word for word in words[1:] if "=" in word]))
    return found


def label_net(label, ports):
    """signoff names a net by the schematic, Magic by the layout's label. The channels, the clock and the select
    logic are instances xch<k>, xclk and xsel in the schematic, so GO0 is xch0_go and clk_a1 is xclk_a1."""
    if label in ports:
        return label
    gate = re.fullmatch(r"(GOB|GO|GIB|GI|GSB|GS)(\d)", label)
    if gate:
        return f"xch{gate.group(2)}_{gate.group(1).lower()}"
    if label.startswith(("clk_", "sel_")):
        return "x" + label
    return label.lower()


def rc_block(magic_text, plain_text):
    """Magic's amux4 with wire resistance, in the terms of signoff's capacitance-only amux4 (plain_text)."""
    magic = cards(magic_text)
    first, last, labels = find_subcircuit(magic, "amux4")
    plain = cards(plain_text)
    start, end, ports = find_subcircuit(plain, "amux4")
    missing = [port for port in ports if port not in labels]
    if missing:
        raise RcError(f"Magic's amux4 has no port {', '.join(missing)}")
    names = {label: label_net(label, ports) for label in labels}

    def node(word):
        base = PIECE.sub("", word)
        return re.sub(r"[^\w!\[\]]", "_", names.get(base, base)) + word[len(base):]

    found = [(letter, name, [node(word) for word in nodes], model, options)
             for letter, name, nodes, model, options in elements(magic[first + 1:last])]
    wired = {word for letter, _, nodes, _, _ in found if letter == "R" for word in nodes}

    # The resistance extraction is run without Recog.diode, so the pads' antenna diodes are taken from signoff's
    # netlist. They sit between ports only.
    antennas = [item for item in elements(plain[start + 1:end]) if item[0] == "X" and item[3] in ANTENNAS]
    for _, name, nodes, _, _ in antennas:
        if not set(nodes) <= set(ports):
            raise RcError(f"antenna {name} of signoff's amux4 is not between ports: {' '.join(nodes)}")

    lines, devices = [], set()
    for letter, name, nodes, model, options in found:
        if letter == "C" and value(model) < 0:
            raise RcError(f"negative capacitor {name} {' '.join(nodes)} {model}")
        if letter == "C" and (nodes[0] == nodes[1] or value(model) == 0):
            continue
        if letter == "X":
            devices.update(nodes)
            if model in MOS:
                options = options + ["pre_layout=0"]
            elif model in RESISTORS and set(nodes[:2]) <= wired:
                options = options + ["postsim=1"]   # contacts are in the wire network, so the model leaves them out
        lines.append(" ".join([name, *nodes, model, *options]))
    lines += [" ".join([f"Xantenna{n}", *nodes, model, *options]) for n, (_, _, nodes, model, options) in enumerate(antennas)]

    # Floating metal needs a DC path for ngspice, as signoff gives it. A network of wire resistors counts as
    # floating when none of its nodes reaches a device or a port.
    capacitors = {word for letter, _, nodes, _, _ in found if letter == "C" for word in nodes}
    loose = floating([nodes for letter, _, nodes, _, _ in found if letter == "R"], capacitors,
                     devices | set(ports) | {"0"})
    lines += [f"Rfloat{n} {word} 0 1e15" for n, word in enumerate(loose)]
    return "\n".join(["* amux4, Magic's resistance extraction", f".subckt amux4 {' '.join(ports)}", *lines,
                      ".ends amux4", ""])


def floating(wires, nodes, anchored):
    """The lowest-named node of every network of wires among nodes that holds no anchored node."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b in wires:
        parent[root(a)] = root(b)
    groups = {}
    for node in nodes | {word for wire in wires for word in wire}:
        groups.setdefault(root(node), set()).add(node)
    return sorted(min(group) for group in groups.values() if group & nodes and not group & anchored)


def shorted(block_text):
    """The RC amux4 with every wire resistor shorted: Magic's capacitors of the resistance extraction on whole nets."""
    lines = cards(block_text)
    first, last, _ = find_subcircuit(lines, "amux4")
    kept = []
    for letter, name, nodes, model, options in elements(lines[first + 1:last]):
        nets = [PIECE.sub("", word) for word in nodes]
        if letter == "R" and not name.startswith("Rfloat") or letter == "C" and nets[0] == nets[1]:
            continue
        kept.append(" ".join([name, *nets, model, *(option for option in options if option != "postsim=1")]))
    return "\n".join(["* amux4, Magic's resistance extraction with its wires shorted", lines[first], *kept,
                      lines[last], ""])


def devices(block_text, named):
    """Devices of amux4 as a multiset of (model, w, l, nodes), a net outside named given as '?'. Drain and source
    are sorted since either side may come first."""
    lines = cards(block_text)
    first, last, _ = find_subcircuit(lines, "amux4")
    found = Counter()
    for letter, _, nodes, model, options in elements(lines[first + 1:last]):
        if letter != "X":
            continue
        nets = [PIECE.sub("", word) for word in nodes]
        nets = [net if net in named else "?" for net in nets]
        if model in MOS:
            nets[0], nets[2] = sorted((nets[0], nets[2]))
        sizes = dict(option.split("=", 1) for option in options)
        found[(model, sizes.get("w"), sizes.get("l"), tuple(nets))] += 1
    return found


def same_devices(rc_text, plain_text):
    """Device count of both blocks, which must hold the same devices on the same named nets."""
    lines = cards(rc_text)
    first, last, _ = find_subcircuit(lines, "amux4")
    named = {PIECE.sub("", word) for item in elements(lines[first + 1:last]) for word in item[2]}
    named = {net for net in named if not MAGIC_NET.fullmatch(net)}
    rc, plain = devices(rc_text, named), devices(plain_text, named)
    if rc != plain:
        extra, lost = rc - plain, plain - rc
        raise RcError(f"the RC amux4 differs from signoff's: {sum(extra.values())} devices only in RC "
                      f"(first {next(iter(extra), None)}), {sum(lost.values())} only in signoff's "
                      f"(first {next(iter(lost), None)})")
    return sum(rc.values())


def census(block_text):
    """Devices, resistors, capacitors and total capacitance of amux4."""
    lines = cards(block_text)
    first, last, _ = find_subcircuit(lines, "amux4")
    count, farads = Counter(), 0.0
    for letter, _, _, model, _ in elements(lines[first + 1:last]):
        count[letter] += 1
        if letter == "C":
            farads += value(model)
    return count["X"], count["R"], count["C"], farads


def probes(deck_text):
    return sorted({name.lower() for name in re.findall(r"\bx1\.(\w+)", deck_text, re.I)})


def node_names(block_text):
    lines = cards(block_text)
    first, last, ports = find_subcircuit(lines, "amux4")
    return {word.lower() for item in elements(lines[first + 1:last]) for word in item[2]} | {port.lower() for port in ports}


# FIGURES
def read_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=(.*)$", line)
        if not match or match.group(1) not in names:
            continue
        word = match.group(2).strip()
        if not NUMBER.fullmatch(word) or not math.isfinite(float(word)):
            raise RcError(f"garbled figure line: {line.strip()!r}")
        if match.group(1) in found:
            raise RcError(f"figure {match.group(1)} is printed twice in the log")
        found[match.group(1)] = float(word)
    missing = [name for name in names if name not in found]
    if missing:
        raise RcError(f"no figure {', '.join(missing)} in the log")
    return found


# RUNS
def prepare(source, folder, block=None):
    """A copy of one of signoff's run folders, with signoff's log kept as signoff.log."""
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(source, folder)
    (folder / "run.log").rename(folder / "signoff.log")
    if block:
        cells = folder / "cells.spice"
        cells.write_text(swap(cells.read_text(), block))
    return folder


def check_log(text, status, log):
    trouble = TROUBLE.search(text)
    if status or trouble:
        raise RcError(f"ngspice failed ({trouble.group(0).strip() if trouble else f'status {status}'}); see {log}")


def simulate(folder):
    """Run the deck as signoff does, on one thread; returns the log and the CPU seconds of ngspice."""
    command = ["stdbuf", "-oL", "ngspice", "-b", str(folder / "run.sp")]
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(SIM / "spice"), PDK="ihp-sg13g2")
    deadline = time.monotonic() + TIMEOUT_S
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL, stdout=log,
                                   stderr=subprocess.STDOUT)

        # stdbuf execs ngspice, so wait4 on the child gives the CPU time of ngspice alone
        try:
            while True:
                pid, wait_status, usage = os.wait4(process.pid, os.WNOHANG)
                if pid:
                    break
                if time.monotonic() > deadline:
                    process.send_signal(signal.SIGKILL)
                    os.wait4(process.pid, 0)
                    raise RcError(f"ngspice ran past {TIMEOUT_S / 3600:g} h and was stopped; see {folder / 'run.log'}")
                time.sleep(1)
        except BaseException:
            if process.poll() is None:
                process.kill()
                process.wait()
            raise
        process.returncode = os.waitstatus_to_exitcode(wait_status)

    text = (folder / "run.log").read_text(errors="replace")
    check_log(text, process.returncode, folder / "run.log")
    return text, usage.ru_utime + usage.ru_stime


KINDS = ("c", "short", "rc")


def compare(bench, corner, runs):
    """Figures and CPU seconds of every kind of run of one case; runs holds (log, CPU seconds) by kind."""
    names = FIGURES[bench]
    try:
        signoff = read_figures((SIM / "spec" / bench / corner / "run.log").read_text(errors="replace"), names)
    except RcError as error:
        raise RcError(f"signoff's log: {error}") from None
    figures = {}
    for kind in KINDS:
        try:
            figures[kind] = read_figures(runs[kind][0], names)
        except RcError as error:
            raise RcError(f"{kind} run: {error}") from None
    drift = [name for name in names
             if not math.isclose(figures["c"][name], signoff[name], rel_tol=1e-6, abs_tol=1e-9)]
    return {"bench": bench, "corner": corner, "figures": figures,
            "seconds": {kind: runs[kind][1] for kind in KINDS}, "drift": drift}


def run_all(folders, jobs):
    """(log, CPU seconds) of every run that finished, and the error of every one that did not."""
    order = sorted(folders, key=lambda key: key[2] != "rc")   # the RC runs are the long ones
    runs, failures = {}, {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, folders[key]): key for key in order}
        for future in as_completed(futures):
            key = futures[future]
            try:
                runs[key] = future.result()
                print(f"amux4_rc: {' '.join(key)} done, {runs[key][1]:.1f} CPU s", file=sys.stderr, flush=True)
            except (RcError, OSError, subprocess.SubprocessError) as error:
                failures[key] = str(error)
                print(f"amux4_rc: {' '.join(key)} failed: {error}", file=sys.stderr, flush=True)
    return runs, failures


def findings(result):
    rc = result["figures"]["rc"]
    if result["bench"] == "gap" and rc["gap_min_ns"] < GAP_MIN_NS:
        yield f"gap_min_ns {rc['gap_min_ns']:.4f} ns under {GAP_MIN_NS} ns"
    if result["bench"] == "inj" and rc["step_max_mv"] > STEP_MAX_MV:
        yield f"step_max_mv {rc['step_max_mv']:.4f} mV over {STEP_MAX_MV} mV"


def notes(result):
    figures = result["figures"]
    if result["drift"]:
        yield f"rerun differs from signoff's log in {', '.join(result['drift'])}"
    if result["bench"] == "gap":
        for name in ("gap_runt_ns", "gap_runt_gate_ns"):
            unmoved = [kind for kind in KINDS if figures[kind][name] == UNMOVED_NS]
            if unmoved and len(unmoved) < len(KINDS):
                yield f"{name} reads {UNMOVED_NS:g} (nothing moved in the runt run) in {', '.join(unmoved)} alone"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study/amux4_rc.py")
    parser.add_argument("--out", default=str(ROOT / "build" / "study" / "amux4_rc"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    cases = [(bench, corner) for bench in BENCHES for corner in CORNERS]

    try:
        # SIGNOFF'S RUNS
        plain = {}
        for bench, corner in cases:
            for name in ("run.sp", "cells.spice", "run.log"):
                if not (SIM / "spec" / bench / corner / name).is_file():
                    raise RcError(f"{SIM / 'spec' / bench / corner / name} is missing; run `signoff sim "
                                  f"signoff/amux4.toml gap inj --corner "
                                  f"{','.join(c.split('_vdd_')[0] for c in CORNERS)} --at vdd=1.32`")
            lines = cards((SIM / "spec" / bench / corner / "cells.spice").read_text())
            first, last, _ = find_subcircuit(lines, "amux4")
            plain[bench, corner] = lines[first:last + 1]
        if len({tuple(lines) for lines in plain.values()}) > 1:
            raise RcError("signoff's amux4 differs between its run folders")
        plain_text = "\n".join(plain[cases[0]]) + "\n"

        # EXTRACTION
        clock, before = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
        _, spice_path, _ = amux4_rails.extract(out / "extract", probes=False)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        extract_wall = time.monotonic() - clock
        extract_cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

        # SWAP
        blocks = {"c": None, "rc": rc_block(spice_path.read_text(), plain_text)}
        blocks["short"] = shorted(blocks["rc"])
        counts = set()
        for kind in ("rc", "short"):
            (out / f"amux4_{kind}.spice").write_text(blocks[kind])
            counts.add(same_devices(blocks[kind], plain_text))
            nodes = node_names(blocks[kind])
            for bench, corner in cases:
                lost = [net for net in probes((SIM / "spec" / bench / corner / "run.sp").read_text()) if net not in nodes]
                if lost:
                    raise RcError(f"{bench} {corner} probes {', '.join(lost)}, which the {kind} amux4 lacks")
        count = counts.pop()

        # SIMULATION
        folders = {(bench, corner, kind): prepare(SIM / "spec" / bench / corner, out / bench / corner / kind, blocks[kind])
                   for bench, corner in cases for kind in KINDS}
        runs, failures = run_all(folders, args.jobs)
    except (RcError, amux4_rails.RailError, OSError, subprocess.SubprocessError) as error:
        print(f"amux4_rc: {error}", file=sys.stderr)
        return 2

    results = []
    for bench, corner in cases:
        if all((bench, corner, kind) in runs for kind in KINDS):
            try:
                results.append(compare(bench, corner, {kind: runs[bench, corner, kind] for kind in KINDS}))
            except RcError as error:
                failures[bench, corner, "figures"] = str(error)

    # TABLE
    print(f"extraction {extract_wall:.1f} s wall, Magic {extract_cpu:.1f} CPU s; {count} devices in every netlist")
    farads = {}
    for kind, text in (("c", plain_text), ("short", blocks["short"]), ("rc", blocks["rc"])):
        devices_found, resistors, capacitors, farads[kind] = census(text)
        print(f"{kind:5} {devices_found:5d} devices {resistors:6d} resistors {capacitors:6d} capacitors "
              f"{farads[kind] * 1e12:7.3f} pF")

    # Magic's extresist puts each net's coupling capacitance on VSS, spread over the net's pieces. A net that keeps
    # its name keeps its coupling capacitors as well, and a net that it replaces loses them and its capacitance to
    # substrate, so c and short differ in capacitance.
    if not math.isclose(farads["rc"], farads["c"], rel_tol=0.05):
        print(f"note: the RC amux4 holds {farads['rc'] * 1e12:.3f} pF of capacitance and signoff's "
              f"{farads['c'] * 1e12:.3f} pF, so c and short differ in capacitance, short and rc in wire resistance")
    print(f"{'bench':5} {'corner':17} {'figure':17} {'c':>10} {'short':>10} {'rc':>10} {'rc - c':>10} {'rc - short':>10}"
          f" {'c cpu s':>8} {'short cpu s':>11} {'rc cpu s':>8}")
    status = 0
    for result in results:
        seconds = result["seconds"]
        for name in FIGURES[result["bench"]]:
            c, short, rc = (result["figures"][kind][name] for kind in KINDS)
            print(f"{result['bench']:5} {result['corner']:17} {name:17} {c:10.4f} {short:10.4f} {rc:10.4f} "
                  f"{rc - c:10.4f} {rc - short:10.4f} {seconds['c']:8.1f} {seconds['short']:11.1f} {seconds['rc']:8.1f}")
        for line in notes(result):
            print(f"note: {result['bench']} {result['corner']}: {line}")
        for line in findings(result):
            print(f"finding: {result['bench']} {result['corner']} on the RC netlist: {line}")
            status = 1
    for key, error in sorted(failures.items()):
        print(f"failed: {' '.join(key)}: {error}")
        status = 2
    return status


if __name__ == "__main__":
    sys.exit(main())
