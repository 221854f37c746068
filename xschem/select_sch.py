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
    return typeout.symbol(select.PORTS, INPUTS)


if __name__ == "__main__":
    here = Path(__file__).parent
    (here / "select.sch").write_text(schematic())
    (here / "select.sym").write_text(symbol())
    print(f"wrote {here / 'select.sch'} and {here / 'select.sym'}")
