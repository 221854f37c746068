"""Type out nonoverlap.sch from the generator's device list, one gate per grid row and each delay chain on a row of its own."""

import importlib
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

nonoverlap = importlib.import_module("lonbar.blocks.nonoverlap")

DIRECTIONS = {"CLK": "ipin", "EN": "ipin", "PH1": "opin", "PH1B": "opin", "PH2": "opin", "PH2B": "opin"}
PITCH_X = 260
PITCH_Y = 200
CHAIN = re.compile(r"ID(\d)_(\d+)([AB])$")


def place(gate, row):
    """Grid origin of a gate: chain gates by phase and stage, so that a change of the stage count
    leaves every other device where it was."""
    match = CHAIN.match(gate)
    if match:
        phase, stage, half = match.groups()
        return (int(stage) * 2 + (half == "B")) * 2 * PITCH_X, (100 + int(phase)) * PITCH_Y
    return 0, row * PITCH_Y


def schematic():
    lines = ["v {xschem version=3.4.7 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {Typed out by nonoverlap_sch.py from lonbar.blocks.nonoverlap; edit the generator, not this file.} "
             "0 -260 0 0 0.4 0.4 {}"]
    plain = [gate.name for gate in nonoverlap.gates() if not CHAIN.match(gate.name)]
    owners = [(plain.index(gate.name) if gate.name in plain else 0, gate.name) for gate in nonoverlap.gates()
              for _ in nonoverlap.gate_devices(gate)]
    column = {}
    for (row, gate), (name, kind, d, g, s, b, width, l, nf) in zip(owners, nonoverlap.devices(), strict=True):
        x0, y = place(gate, row)
        x = x0 + column.get(gate, 0) * PITCH_X
        column[gate] = column.get(gate, 0) + 1
        model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nl={l:g}u\nw={width:g}u\nng={nf}\nm=1\n"
                     f"model={model}\nspiceprefix=X\n}}")
        # The nmos symbol has its drain at the top, the pmos symbol its source.
        top, bottom = (d, s) if kind == "n" else (s, d)
        for pin, net, (px, py, flip) in (("g", g, (x - 20, y, 0)), ("t", top, (x + 20, y - 30, 1)),
                                         ("b", bottom, (x + 20, y + 30, 1)), ("s", b, (x + 20, y, 1))):
            lines.append(f"C {{devices/lab_pin.sym}} {px} {py} 0 {flip} {{name=l{pin}{name} sig_type=std_logic lab={net}}}")
    for index, port in enumerate(nonoverlap.PORTS):
        symbol = DIRECTIONS.get(port, "iopin")
        flip = 0 if symbol == "ipin" else 1
        lines.append(f"C {{devices/{symbol}.sym}} -300 {index * 40} 0 {flip} {{name=p{index + 1} lab={port}}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(__file__).with_name("nonoverlap.sch")
    target.write_text(schematic())
    print(f"wrote {target}")
