"""Type out vcm_ref.sch from the generator's device list, one row per half and one for the MIM pieces, and vcm_ref.sym."""

import importlib
import itertools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import typeout  # noqa: E402

vcm_ref = importlib.import_module("lonbar.blocks.vcm_ref")

PITCH_X = 120
ROWS = {"A": -150, "B": 50, "C": 250}


def instance(device, x, y, label):
    """One rhigh or cap_cmim symbol at (x, y) with a net label on its upper and lower pin."""
    name, model, nets, w, l = device
    lines = [f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name}", f"model={model}", f"w={w:g}u", f"l={l:g}u"]
    if model == "rhigh":
        lines += [f"body={nets[2]}", "b=0"]
    lines += ["spiceprefix=X", "}"]
    lines.append(f"C {{devices/lab_pin.sym}} {x} {y - 30} 0 0 {{name={label()} sig_type=std_logic lab={nets[0]}}}")
    lines.append(f"C {{devices/lab_pin.sym}} {x} {y + 30} 0 0 {{name={label()} sig_type=std_logic lab={nets[1]}}}")
    return lines


def schematic():
    lines = typeout.header("vcm_ref_sch.py", "lonbar.blocks.vcm_ref")
    count = itertools.count(1)
    column = {}
    for device in vcm_ref.devices():
        row = "C" if device[1] == "cap_cmim" else device[0][1]
        x = column.get(row, 0) * PITCH_X
        column[row] = column.get(row, 0) + 1
        lines += instance(device, x, ROWS[row], lambda: f"l{next(count)}")
    lines += typeout.ports(vcm_ref.PORTS, {})
    return "\n".join(lines) + "\n"


def symbol():
    """A box with VCM on the right, VDD on top and VSS below."""
    return "\n".join([
        "v {xschem version=3.4.7 file_version=1.2", "}", "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
        "L 4 -60 -40 60 -40 {}", "L 4 60 -40 60 40 {}", "L 4 60 40 -60 40 {}", "L 4 -60 40 -60 -40 {}",
        "L 4 60 0 80 0 {}", "L 4 0 -60 0 -40 {}", "L 4 0 40 0 60 {}",
        "B 5 77.5 -2.5 82.5 2.5 {name=VCM dir=inout}",
        "B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}",
        "B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}",
        "T {VCM} 55 -6 0 1 0.2 0.2 {}",
        "T {VDD} 0 -36 0 0 0.2 0.2 {hcenter=true}",
        "T {VSS} 0 24 0 0 0.2 0.2 {hcenter=true}",
        "T {@symname} 0 -20 0 0 0.2 0.2 {hcenter=true}",
        "T {@name} 0 4 0 0 0.2 0.2 {hcenter=true}",
    ]) + "\n"


if __name__ == "__main__":
    here = Path(__file__).parent
    (here / "vcm_ref.sch").write_text(schematic())
    (here / "vcm_ref.sym").write_text(symbol())
    print(f"wrote {here / 'vcm_ref.sch'} and {here / 'vcm_ref.sym'}")
