"""Write tgate variants into build/sizes for a DRC and LVS run beside the signed-off size."""

import sys
from pathlib import Path

from lonbar import prims

SIZES = {
    "tgate_api": dict(wn=4.0, wp=8.0, l=0.13, finger=5.0),
    "tgate_min": dict(wn=1.2, wp=1.2, l=0.13, finger=1.2),
    "tgate_l025": dict(wn=10.0, wp=20.0, l=0.25, finger=5.0),
    "tgate_split": dict(wn=30.0, wp=12.0, l=0.35, finger=2.5),
    "tgate_wide": dict(wn=40.0, wp=80.0, l=0.13, finger=10.0),
    "tgate_bare": dict(dummies=False),
}

if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/sizes")
    for name, size in SIZES.items():
        drawn = prims.tgate(name=name, **size)
        drawn.write_gds(out / "gds" / f"{name}.gds")
        drawn.write_spice(out / "spice" / f"{name}.spice")
