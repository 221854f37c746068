"""Draw the picture of amux4's layout for the notes (doc/amux4_floorplan.png) from the built GDS."""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lonbar import pdk  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study/amux4_picture.py")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "amux4.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "amux4_floorplan.png"))
    args = parser.parse_args(argv)
    gds = Path(args.gds)
    if not gds.is_file():
        print(f"amux4_picture: no {gds}; run `make PDK=ihp-sg13g2 amux4` first", file=sys.stderr)
        return 2

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(Path(pdk.kit_root()) / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.out, 1600, 1250)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
