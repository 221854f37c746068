"""Type out tchannel.sch from the generator's device list, one device per grid place."""

import itertools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import typeout  # noqa: E402
from lonbar.blocks.tchannel import PORTS, devices  # noqa: E402

DIRECTIONS = {"S": "ipin", "SB": "ipin", "H": "ipin", "HB": "ipin"}
COLUMNS = 8
PITCH_X = 260
PITCH_Y = 200


def schematic():
    lines = typeout.header("tchannel_sch.py", "lonbar.blocks.tchannel")
    count = itertools.count(1)
    for index, row in enumerate(devices()):
        x = (index % COLUMNS) * PITCH_X
        y = (index // COLUMNS) * PITCH_Y
        lines += typeout.device(row, x, y, lambda pin: f"l{next(count)}")
    lines += typeout.ports(PORTS, DIRECTIONS)
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(__file__).with_name("tchannel.sch")
    target.write_text(schematic())
    print(f"wrote {target}")
