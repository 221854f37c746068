"""Resistance of amux4's supply grid from the VDD and VSS ports to the end of every cell's rail.

signoff extracts amux4 with coupling capacitance only, because Magic's resistance extraction ends with
signal 11 on the pads' dantenna devices. This study takes Recog.diode out of the block's GDS, which leaves
the diode stripes as plain N+ diffusion, and runs the same Magic extraction with wire resistance."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

LIMIT_OHM = 1.0
SCALE = re.compile(r"^scale\s+\S+\s+\S+\s+([\d.]+)\s*$", re.M)
RNODE = re.compile(r'^rnode\s+"([^"]+)"\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)\s+\S+\s*$')
RESISTOR = re.compile(r"^R\S*\s+(\S+)\s+(\S+)\s+([-+\d.eE]+)\s*$")

MAGIC_SCRIPT = """crashbackups stop
drc off
gds read "{gds}"
load "{cell}"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extresist simplify off
port makeall
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o {cell}.spice
puts "SCRIPT FINISHED"
quit -noprompt
"""


class RailError(RuntimeError):
    pass


# INPUTS
def read_nodes(text, net):
    """Nodes of one net in Magic's .res.ext as {name: (x, y) in um}."""
    scale = SCALE.search(text)
    if not scale:
        raise RailError("no scale line in the .res.ext file")
    unit = float(scale.group(1)) * 0.01          # centimicrons to um
    nodes = {}
    for line in text.splitlines():
        if not line.startswith("rnode"):
            continue
        match = RNODE.match(line)
        if not match:
            raise RailError(f"unread rnode line: {line!r}")
        name, x, y = match.group(1), int(match.group(2)), int(match.group(3))
        if name == net or name.startswith(net + "."):
            nodes[name] = (x * unit, y * unit)
    if net not in nodes:
        raise RailError(f"no node {net} in the .res.ext file")
    return nodes


def read_resistors(text, net):
    """Resistors of the extracted netlist between two nodes of one net, as (a, b, ohm)."""
    found = []
    for line in text.splitlines():
        if not line.startswith("R"):
            continue
        match = RESISTOR.match(line)
        if not match:
            raise RailError(f"unread resistor line: {line!r}")
        a, b, value = match.group(1), match.group(2), float(match.group(3))
        inside = [node == net or node.startswith(net + ".") for node in (a, b)]
        if all(inside):
            if value <= 0:
                raise RailError(f"resistor of {value} Ohm: {line!r}")
            found.append((a, b, value))
        elif any(inside):
            raise RailError(f"resistor from {net} to another net: {line!r}")
    if not found:
        raise RailError(f"no resistor of {net} in the netlist")
    return found


# RESISTANCE
def resistances(resistors, port, targets):
    """Resistance from port to every target node, by one solve of the network's conductance matrix."""
    neighbours = {}
    for a, b, _ in resistors:
        neighbours.setdefault(a, set()).add(b)
        neighbours.setdefault(b, set()).add(a)
    if port not in neighbours:
        raise RailError(f"port {port} has no resistor")
    reached, todo = {port}, [port]
    while todo:
        for other in neighbours[todo.pop()]:
            if other not in reached:
                reached.add(other)
                todo.append(other)
    missing = [t for t in targets if t not in reached]
    if missing:
        raise RailError(f"no resistive path from {port} to {', '.join(missing)}")
    index = {node: i for i, node in enumerate(sorted(reached - {port}))}
    matrix = np.zeros((len(index), len(index)))
    for a, b, ohm in resistors:
        if a not in reached:
            continue
        g = 1.0 / ohm
        for one, other in ((a, b), (b, a)):
            if one != port:
                matrix[index[one], index[one]] += g
                if other != port:
                    matrix[index[one], index[other]] -= g
    rhs = np.zeros((len(index), len(targets)))
    for column, target in enumerate(targets):
        if target != port:
            rhs[index[target], column] = 1.0
    volts = np.linalg.solve(matrix, rhs) if len(index) else rhs
    return {t: (0.0 if t == port else float(volts[index[t], column])) for column, t in enumerate(targets)}


def nearest(nodes, point):
    """The node closest to point, and its distance in um; the first name wins a tie."""
    best = min(sorted(nodes), key=lambda name: (nodes[name][0] - point[0]) ** 2 + (nodes[name][1] - point[1]) ** 2)
    x, y = nodes[best]
    return best, ((x - point[0]) ** 2 + (y - point[1]) ** 2) ** 0.5


# RUN
def extract(folder):
    from lonbar import pdk
    from lonbar.blocks.amux import amux

    drawn = amux()
    index = drawn.layout.find_layer(*pdk.layer("Recog.diode"))
    if index is None:
        raise RailError("amux4 has no Recog.diode layer to take out")
    drawn.cell.shapes(index).clear()
    gds = folder / "amux4_rails.gds"
    drawn.write_gds(gds)
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds, cell=drawn.name))
    rcfile = Path(pdk.kit_root()) / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)], cwd=folder,
                         capture_output=True, text=True, timeout=1800)
    (folder / "extract.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "SCRIPT FINISHED" not in run.stdout:
        raise RailError(f"Magic ended with status {run.returncode}; see {folder / 'extract.log'}")
    return drawn.rail_ends, folder / f"{drawn.name}.spice", folder / f"{drawn.name}.res.ext"


def table(rail_ends, spice_text, res_text):
    rows = []
    for net in ("VDD", "VSS"):
        nodes = read_nodes(res_text, net)
        resistors = read_resistors(spice_text, net)
        ends = {key: point for key, point in rail_ends.items() if key.endswith("." + net)}
        picked = {key: nearest(nodes, point) for key, point in ends.items()}
        ohms = resistances(resistors, net, [node for node, _ in picked.values()])
        for key in ends:
            node, distance = picked[key]
            rows.append((key.split(".")[0], net, node, distance, ohms[node]))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study/amux4_rails.py")
    parser.add_argument("--out", default=str(ROOT / "build" / "study" / "rails"))
    args = parser.parse_args(argv)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        rail_ends, spice_path, res_path = extract(folder)
        rows = table(rail_ends, spice_path.read_text(), res_path.read_text())
    except (RailError, OSError) as error:
        print(f"amux4_rails: {error}", file=sys.stderr)
        return 2
    print(f"{'cell':8} {'net':4} {'node':12} {'off_um':>7} {'ohm':>7}")
    for cell, net, node, distance, ohm in rows:
        print(f"{cell:8} {net:4} {node:12} {distance:7.2f} {ohm:7.3f}")
    worst = max(rows, key=lambda row: row[4])
    print(f"worst {worst[4]:.3f} Ohm ({worst[0]} {worst[1]}), limit {LIMIT_OHM:.1f} Ohm, "
          f"{'pass' if worst[4] < LIMIT_OHM else 'FAIL'}")
    return 0 if worst[4] < LIMIT_OHM else 1


if __name__ == "__main__":
    sys.exit(main())
