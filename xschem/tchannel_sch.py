"""Type out tchannel.sch from the generator's device list, one device per grid place."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lonbar.blocks.tchannel import PORTS, devices  # noqa: E402

DIRECTIONS = {"S": "ipin", "SB": "ipin", "H": "ipin", "HB": "ipin"}
COLUMNS = 8
PITCH_X = 260
PITCH_Y = 200


def schematic():
    lines = ["v {xschem version=3.4.7 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {Typed out by tchannel_sch.py from lonbar.blocks.tchannel; edit the generator, not this file.} "
             "0 -260 0 0 0.4 0.4 {}"]
    label = 0
    for index, (name, kind, d, g, s, b, width, l, nf) in enumerate(devices()):
        x = (index % COLUMNS) * PITCH_X
        y = (index // COLUMNS) * PITCH_Y
        model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nl={l:g}u\nw={width:g}u\nng={nf}\nm=1\n"
                     f"model={model}\nspiceprefix=X\n}}")
        # The nmos symbol has its drain at the top, the pmos symbol its source.
        top, bottom = (d, s) if kind == "n" else (s, d)
        for net, (px, py, flip) in ((g, (x - 20, y, 0)), (top, (x + 20, y - 30, 1)), (bottom, (x + 20, y + 30, 1)),
                                    (b, (x + 20, y, 1))):
            label += 1
            lines.append(f"C {{devices/lab_pin.sym}} {px} {py} 0 {flip} {{name=l{label} sig_type=std_logic lab={net}}}")
    for index, port in enumerate(PORTS):
        symbol = DIRECTIONS.get(port, "iopin")
        flip = 0 if symbol == "ipin" else 1
        lines.append(f"C {{devices/{symbol}.sym}} -300 {index * 40} 0 {flip} {{name=p{index + 1} lab={port}}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(__file__).with_name("tchannel.sch")
    target.write_text(schematic())
    print(f"wrote {target}")
