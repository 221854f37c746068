"""Resistance of amux4's supply grid from the VDD and VSS ports to the end of every cell's rail.

signoff extracts amux4 with coupling capacitance only, because Magic's resistance extraction ends with
signal 11 on the pads' dantenna devices. This study takes Recog.diode out of the block's GDS, which leaves
the diode stripes as plain N+ diffusion, and runs the same Magic extraction with wire resistance. Each
rail end's figure stands beside the generator's hand sum of the same path."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

LIMIT_OHM = 1.0
BEHIND_UM = 2.0           # how far back along a rail from its end nodes are looked for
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


def inside(point, box):
    x1, y1, x2, y2 = box
    return x1 - 1e-6 <= point[0] <= x2 + 1e-6 and y1 - 1e-6 <= point[1] <= y2 + 1e-6


def on_rail(nodes, end, values):
    """Candidate nodes for a rail end as {name: (distance um, neck Ohm)}: nodes on its neck, from the rail end up to
    its landing, and nodes on the rail up to BEHIND_UM back from its end.

    Magic keeps a node only where a resistor network branches, so a rail with no via near its end has no node
    there. A node on the neck gets the Metal2 from the rail end to it added by hand (Ohm per square times its
    length over the rail's width). A node further back on the rail reads at least what the end does. Magic puts
    a Metal1 and a Metal2 node at every Via1 of a rail, and the caller takes the lowest candidate, which is the
    Metal2 one."""
    neck = end.path[0]
    ahead = (neck.box.x1, neck.box.y1, neck.box.x2, neck.box.y2)
    behind = (end.rail.x1, end.rail.y1, end.rail.x2, end.rail.y2)
    found = {}
    for name, point in nodes.items():
        distance = ((point[0] - end.point[0]) ** 2 + (point[1] - end.point[1]) ** 2) ** 0.5
        if inside(point, ahead):
            along = abs(point[0] - end.point[0]) if neck.along == "x" else abs(point[1] - end.point[1])
            found[name] = (distance, neck.ohms(values) * along / neck.length)
        elif inside(point, behind) and distance <= BEHIND_UM:
            found[name] = (distance, 0.0)
    return found


# RUN
def pin_probe(drawn, end):
    """A small nmos whose source reaches a pin's neck through one Via1, in the study's copy of the block only.

    Magic keeps a node only where its network branches or a device ends, and merges a pin fed from above into
    one resistor from the landing down to the first device inside the cell. The nmos carries no current and
    gives Magic a branch on the neck."""
    import klayout.db as kdb
    from lonbar import pdk
    from lonbar.draw import Box, Canvas
    from lonbar.mos import draw_mos

    neck = end.path[0].box
    x, y = (end.rail.x1 + end.rail.x2) / 2, pdk.snap((neck.y1 + neck.y2) / 2 + 0.1)
    canvas = Canvas(drawn.layout, drawn.cell)
    area = kdb.Region(Box(x - 0.5, y - 0.5, x + 2.5, y + 3.0).to_dbu())
    for key in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "NWell"):
        index = drawn.layout.find_layer(*pdk.layer(key))
        if index is not None and not (kdb.Region(drawn.cell.begin_shapes_rec(index)) & area).is_empty():
            raise RailError(f"no room for a probe beside the pin of {end.point}: {key} is there")
    canvas.via_at("Via1", x, y)
    mos = draw_mos(canvas, "n", 0.5, 0.13, 1, pdk.snap(x + 0.8), pdk.snap(y + 1.0), gate_side="top")
    source = mos.strips[0]
    canvas.rect("Metal1", Box(pdk.snap(x - 0.145), pdk.snap(y - 0.145), source.x2, pdk.snap(y + 0.145)))
    canvas.rect("Metal1", Box(source.x1, pdk.snap(y - 0.145), source.x2, source.y2))


def magic(folder, drawn):
    """Extract drawn with wire resistance in folder; returns the netlist and the .res.ext paths."""
    from lonbar import pdk

    gds = folder / f"{drawn.name}_rails.gds"
    drawn.write_gds(gds)
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds, cell=drawn.name))
    rcfile = Path(pdk.kit_root()) / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)], cwd=folder,
                         capture_output=True, text=True, timeout=1800)
    (folder / "extract.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "SCRIPT FINISHED" not in run.stdout:
        raise RailError(f"Magic ended with status {run.returncode}; see {folder / 'extract.log'}")
    return folder / f"{drawn.name}.spice", folder / f"{drawn.name}.res.ext"


def extract(folder, probes=True):
    """Extract amux4 without Recog.diode. Without probes the copy holds exactly the block's own devices."""
    from lonbar import pdk
    from lonbar.blocks.amux import amux

    drawn = amux()
    index = drawn.layout.find_layer(*pdk.layer("Recog.diode"))
    if index is None:
        raise RailError("amux4 has no Recog.diode layer to take out")
    drawn.cell.shapes(index).clear()
    if probes:
        for end in drawn.supply.values():
            if end.side == "top":
                pin_probe(drawn, end)
    return (drawn.supply,) + magic(folder, drawn)


def table(supply_ends, spice_text, res_text, values):
    """Rows of (cell, net, node, distance, neck Ohm, Magic's Ohm with the neck, hand Ohm) for every rail end."""
    from lonbar import supply

    rows = []
    for net in ("VDD", "VSS"):
        ends = {key: end for key, end in supply_ends.items() if key.endswith("." + net)}
        if not ends:
            continue
        nodes = read_nodes(res_text, net)
        resistors = read_resistors(spice_text, net)
        candidates = {}
        for key, end in ends.items():
            if not isinstance(end.path[0], supply.Run) or end.path[0].layer != "Metal2":
                raise RailError(f"the path of {key} does not begin with its Metal2 neck")
            candidates[key] = on_rail(nodes, end, values)
            if not candidates[key]:
                raise RailError(f"no {net} node on the neck of {key} or on its rail within {BEHIND_UM} um of its end")
        ohms = resistances(resistors, net, sorted({name for found in candidates.values() for name in found}))
        for key, end in ends.items():
            found = candidates[key]
            node = min(sorted(found), key=lambda name: ohms[name] + found[name][1])
            distance, neck = found[node]
            rows.append((key.split(".")[0], net, node, distance, neck, ohms[node] + neck,
                         supply.path_ohms(end.path, values)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study/amux4_rails.py")
    parser.add_argument("--out", default=str(ROOT / "build" / "study" / "rails"))
    args = parser.parse_args(argv)
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    from lonbar import supply

    try:
        values = supply.kit_values()
        ends, spice_path, res_path = extract(folder)
        rows = table(ends, spice_path.read_text(), res_path.read_text(), values)
    except (RailError, supply.SupplyError, OSError) as error:
        print(f"amux4_rails: {error}", file=sys.stderr)
        return 2
    print(f"{'cell':8} {'net':4} {'node':12} {'off_um':>7} {'neck':>7} {'magic':>7} {'hand':>7}")
    for cell, net, node, distance, neck, ohm, hand in rows:
        print(f"{cell:8} {net:4} {node:12} {distance:7.2f} {neck:7.3f} {ohm:7.3f} {hand:7.3f}")
    worst = max(rows, key=lambda row: row[5])
    hand = max(rows, key=lambda row: row[6])
    print(f"hand sum worst {hand[6]:.3f} Ohm ({hand[0]} {hand[1]})")
    print(f"worst {worst[5]:.3f} Ohm ({worst[0]} {worst[1]}), limit {LIMIT_OHM:.1f} Ohm, "
          f"{'pass' if worst[5] < LIMIT_OHM else 'FAIL'}")
    return 0 if worst[5] < LIMIT_OHM else 1


if __name__ == "__main__":
    sys.exit(main())
