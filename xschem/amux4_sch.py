"""Type out amux4.sch from the generator's instance list, one cell symbol per row, and amux4.sym."""

import importlib
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import typeout  # noqa: E402

amux = importlib.import_module("lonbar.blocks.amux")

HERE = Path(__file__).resolve().parent
INPUTS = ("IN0", "IN1", "IN2", "IN3", "SEL1", "SEL0", "EN", "CLK")
PITCH_Y = 800


def symbol_pins(cell):
    """Pin name to its point in the cell's symbol, in the symbol's order."""
    pins = {}
    for line in (HERE / f"{cell}.sym").read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", line)
        if match:
            x1, y1, x2, y2 = (float(v) for v in match.groups()[:4])
            pins[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def directions():
    outputs = ("OUT", "PH1", "PH1B", "PH2", "PH2B")
    return {port: "ipin" if port in INPUTS else "opin" if port in outputs else "iopin" for port in amux.PORTS
            if port not in ("VDD", "VSS")}


def schematic():
    lines = typeout.header("amux4_sch.py", "lonbar.blocks.amux")
    count = 0
    for row, (name, cell, nets) in enumerate(amux.instances()):
        x, y = 0, row * PITCH_Y
        lines.append(f"C {{{cell}.sym}} {x} {y} 0 0 {{name={name}}}")
        pins = symbol_pins(cell)
        if len(pins) != len(nets):
            raise ValueError(f"{cell}.sym has {len(pins)} pins, the instance {name} {len(nets)} nets")
        for (pin, (px, py)), net in zip(pins.items(), nets):
            count += 1
            flip = 0 if px < 0 else 1
            lines.append(f"C {{devices/lab_pin.sym}} {x + px:g} {y + py:g} 0 {flip} "
                         f"{{name=l{count} sig_type=std_logic lab={net}}}")
    lines += typeout.ports(amux.PORTS, directions())
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (HERE / "amux4.sch").write_text(schematic())
    (HERE / "amux4.sym").write_text(typeout.symbol(amux.PORTS, INPUTS, inouts=("VCM",)))
    print(f"wrote {HERE / 'amux4.sch'} and {HERE / 'amux4.sym'}")
