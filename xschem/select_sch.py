"""Type out select.sch from the generator's device list, one gate per grid row, and select.sym with the ports in order."""

import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import typeout  # noqa: E402

select = importlib.import_module("lonbar.blocks.select")

INPUTS = ("SEL1", "SEL0", "EN", "PH1", "PH2", "PH2B")
PITCH_X = 260
PITCH_Y = 200


def directions():
    return {port: "ipin" if port in INPUTS else "opin" for port in select.PORTS if port not in ("VDD", "VSS")}


def schematic():
    lines = typeout.header("select_sch.py", "lonbar.blocks.select")
    rows = select.gates()
    owners = [(index, gate.name) for index, gate in enumerate(rows) for _ in select.row.gate_devices(gate)]
    column = {}
    for (index, gate), device in zip(owners, select.devices(), strict=True):
        x = column.get(gate, 0) * PITCH_X
        column[gate] = column.get(gate, 0) + 1
        lines += typeout.device(device, x, index * PITCH_Y, lambda pin: f"l{pin}{device[0]}")
    lines += typeout.ports(select.PORTS, directions())
    return "\n".join(lines) + "\n"


def symbol():
    """A box with the inputs on the left, the channel outputs on the right, VDD on top and VSS below."""
    outputs = [port for port in select.PORTS if port not in INPUTS + ("VDD", "VSS")]
    half = 20 * len(outputs) + 20
    lines = ["v {xschem version=3.4.7 file_version=1.2", "}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             f"L 4 -100 {-half} 100 {-half} {{}}", f"L 4 100 {-half} 100 {half} {{}}",
             f"L 4 100 {half} -100 {half} {{}}", f"L 4 -100 {half} -100 {-half} {{}}"]
    places = {}
    for index, port in enumerate(INPUTS):
        places[port] = (-120, -half + 40 + 40 * index, "in")
    for index, port in enumerate(outputs):
        places[port] = (120, -half + 40 + 40 * index, "out")
    places["VDD"] = (0, -half - 20, "inout")
    places["VSS"] = (0, half + 20, "inout")
    for port in select.PORTS:
        x, y, direction = places[port]
        if direction == "in":
            lines.append(f"L 4 -120 {y} -100 {y} {{}}")
        elif direction == "out":
            lines.append(f"L 4 100 {y} 120 {y} {{}}")
        else:
            lines.append(f"L 4 0 {y} 0 {y + (20 if y < 0 else -20)} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}")
    for port in select.PORTS:
        x, y, direction = places[port]
        if direction == "in":
            lines.append(f"T {{{port}}} -95 {y - 4} 0 0 0.2 0.2 {{}}")
        elif direction == "out":
            lines.append(f"T {{{port}}} 95 {y - 4} 0 1 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{port}}} 0 {y + (4 if y < 0 else -16)} 0 0 0.2 0.2 {{hcenter=true}}")
    lines += ["T {@symname} 0 -20 0 0 0.2 0.2 {hcenter=true}", "T {@name} 0 -6 0 0 0.2 0.2 {hcenter=true}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    here = Path(__file__).parent
    (here / "select.sch").write_text(schematic())
    (here / "select.sym").write_text(symbol())
    print(f"wrote {here / 'select.sch'} and {here / 'select.sym'}")
