"""Write the GDS, the ring declaration and the generator's SPICE of the signed-off cells."""

import argparse
import sys
from pathlib import Path

from . import blocks, pdk, prims

CELLS = {
    "tgate": lambda kit: prims.tgate(kit=kit),
    "cap_ratio45": lambda kit: prims.cap_ratio(4.5, prims.CAP_RATIO45_UNIT_UM, name="cap_ratio45", kit=kit),
    "cap_ratio3": lambda kit: prims.cap_ratio(3, prims.CAP_RATIO3_UNIT_UM, name="cap_ratio3", kit=kit),
    "tchannel": lambda kit: blocks.tchannel(kit=kit),
    "nonoverlap": lambda kit: blocks.nonoverlap(kit=kit),
    "apad": lambda kit: blocks.apad(kit=kit),
    "select": lambda kit: blocks.select(kit=kit),
    "vcm_ref": lambda kit: blocks.vcm_ref(kit=kit),
    "amux4": lambda kit: blocks.amux(kit=kit),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lonbar.build")
    parser.add_argument("--pdk", default=pdk.DEFAULT_KIT)
    parser.add_argument("--out", default="build")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        pdk.check_kit(args.pdk)
        pdk.kit_root(args.pdk)
    except pdk.KitError as error:
        print(f"lonbar.build: {error}", file=sys.stderr)
        return 2
    unknown = [c for c in args.cells if c not in CELLS]
    if unknown:
        print(f"lonbar.build: no generator for {', '.join(unknown)}; known cells: {', '.join(CELLS)}", file=sys.stderr)
        return 2

    out = Path(args.out)
    for name in args.cells:
        drawn = CELLS[name](args.pdk)
        drawn.write_gds(out / "gds" / f"{name}.gds")
        drawn.write_rings(out / "gds" / f"{name}.rings")
        drawn.write_spice(out / "spice" / f"{name}.spice")
        print(f"{name}: {out / 'gds' / (name + '.gds')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
