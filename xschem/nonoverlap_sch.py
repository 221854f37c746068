"""Type out nonoverlap.sch from the generator's device list, one gate per grid row and each delay chain on a row of its own."""

import importlib
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import typeout  # noqa: E402

nonoverlap = importlib.import_module("lonbar.blocks.nonoverlap")

DIRECTIONS = {"CLK": "ipin", "EN": "ipin", "PH1": "opin", "PH1B": "opin", "PH2": "opin", "PH2B": "opin"}
PITCH_X = 260
PITCH_Y = 200
CHAIN = re.compile(r"ID(\d)_(\d+)([AB])$")


def place(gate, row):
    """Grid origin of a gate: chain gates by phase and stage (four columns for the NOR, two for the
    inverter), so that a change of the stage count leaves every other device where it was."""
    match = CHAIN.match(gate)
    if match:
        phase, stage, half = match.groups()
        return (int(stage) * 6 + (half == "B") * 4) * PITCH_X, (100 + int(phase)) * PITCH_Y
    return 0, row * PITCH_Y


def schematic():
    lines = typeout.header("nonoverlap_sch.py", "lonbar.blocks.nonoverlap")
    plain = [gate.name for gate in nonoverlap.gates() if not CHAIN.match(gate.name)]
    owners = [(plain.index(gate.name) if gate.name in plain else 0, gate.name) for gate in nonoverlap.gates()
              for _ in nonoverlap.gate_devices(gate)]
    column = {}
    for (row, gate), device in zip(owners, nonoverlap.devices(), strict=True):
        x0, y = place(gate, row)
        x = x0 + column.get(gate, 0) * PITCH_X
        column[gate] = column.get(gate, 0) + 1
        lines += typeout.device(device, x, y, lambda pin: f"l{pin}{device[0]}")
    lines += typeout.ports(nonoverlap.PORTS, DIRECTIONS)
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(__file__).with_name("nonoverlap.sch")
    target.write_text(schematic())
    print(f"wrote {target}")
