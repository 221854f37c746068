"""Write tgate, ratio-array, inverter, logic-gate, phase-generator and pad variants into build/sizes for a DRC and LVS run."""

import sys
from pathlib import Path

from lonbar import blocks, prims

TGATES = {
    "tgate_api": dict(wn=4.0, wp=8.0, l=0.13, finger=5.0),
    "tgate_min": dict(wn=1.2, wp=1.2, l=0.13, finger=1.2),
    "tgate_l025": dict(wn=10.0, wp=20.0, l=0.25, finger=5.0),
    "tgate_split": dict(wn=30.0, wp=12.0, l=0.35, finger=2.5),
    "tgate_wide": dict(wn=40.0, wp=80.0, l=0.13, finger=10.0),
    "tgate_bare": dict(dummies=False),
    "tgate_pad_side": dict(wn=60.0, wp=120.0, finger=4.0, dummies="B"),
    "tgate_a_side": dict(wn=20.0, wp=40.0, finger=5.0, dummies="A"),
}

INVERTERS = {
    "inv_min": dict(wn=0.6, wp=1.2),
    "inv_one": dict(wn=2.0, wp=4.0),
    "inv_long": dict(wn=2.0, wp=4.0, l=0.5),
    "inv_wide": dict(wn=32.0, wp=64.0),
    "inv_long_n": dict(wn=2.0, wp=4.0, l=0.5, lp=0.13),
    "inv_long_p": dict(wn=4.0, wp=8.0, l=0.13, lp=0.7),
}

LOGIC = {
    "nand2": (prims.nand, dict(inputs=2)),
    "nand3": (prims.nand, dict(inputs=3)),
    "nor2": (prims.nor, dict(inputs=2)),
    "nor3": (prims.nor, dict(inputs=3)),
    "nand2_l05": (prims.nand, dict(inputs=2, l=0.5)),
    "nor3_l05": (prims.nor, dict(inputs=3, l=0.5)),
}

PHASES = {
    "nonoverlap_div0": dict(divide=0, delay_stages=2),
    "nonoverlap_div2": dict(divide=2, delay_stages=1),
}

PADS = {
    "apad_peer": dict(stripe_length=27.78, stripe_width=1.26),
    "apad_small": dict(stripes=3, stripe_length=12.0, stripe_width=0.78, rppd_w=1.0, rppd_l=2.0, secondary_w=4.0,
                       secondary_l=0.13, secondary_nf=4),
}

ARRAYS = {
    "cap_api": dict(ratio=4.5, unit_um=6.0),
    "cap_min": dict(ratio=3, unit_um=1.145),
    "cap_near_square": dict(ratio=3.05, unit_um=10.0),
    "cap_near_whole": dict(ratio=2.95, unit_um=20.0),
    "cap_one": dict(ratio=1, unit_um=12.0),
    "cap_largest": dict(ratio=1.5, unit_um=61.2),
    "cap_many": dict(ratio=15.5, unit_um=6.0),
}

if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/sizes")
    drawn = [prims.tgate(name=name, **size) for name, size in TGATES.items()]
    drawn += [prims.cap_ratio(name=name, **size) for name, size in ARRAYS.items()]
    drawn += [prims.inverter(name=name, **size) for name, size in INVERTERS.items()]
    drawn += [generator(name=name, **size) for name, (generator, size) in LOGIC.items()]
    drawn += [blocks.nonoverlap(name=name, **options) for name, options in PHASES.items()]
    drawn += [blocks.apad(blocks.PadSize(**size), name=name) for name, size in PADS.items()]
    for cell in drawn:
        cell.write_gds(out / "gds" / f"{cell.name}.gds")
        cell.write_spice(out / "spice" / f"{cell.name}.spice")
