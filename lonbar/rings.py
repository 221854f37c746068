"""Guard-ring check of the built cells: every declared device in a closed, contacted ring of its own."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import pdk
from .cell import RING_KINDS
from .configs import ConfigError, read_config

LAYERS = ("Activ", "pSD", "NWell", "Cont", "GatPoly", "Metal1")
GDS_HEADER = b"\x00\x06\x00\x02"      # first record of a GDS stream: HEADER, 6 bytes


class CannotCheck(ValueError):
    pass


@dataclass
class Declared:
    name: str
    ring: str
    box: tuple            # x1 y1 x2 y2 in um


@dataclass
class Ring:
    kind: str             # "p", "n", or "" for a ring that is neither
    contacted: bool
    holes: kdb.Region


@dataclass
class Verdict:
    cell: str
    declared: int = 0
    enclosed: int = 0
    faults: list = field(default_factory=list)
    cannot: str = ""      # why the check could not run

    @property
    def passed(self):
        return not self.cannot and not self.faults

    def lines(self):
        head = f"rings {self.cell}: "
        if self.cannot:
            return [head + f"cannot check, {self.cannot}"]
        if self.declared == 0:
            figures = "0 devices need a ring"
        elif self.declared == 1:
            figures = f"1 device needs a ring, {self.enclosed} in a closed ring of its own"
        else:
            figures = f"{self.declared} devices need a ring, {self.enclosed} in a closed ring of their own"
        return [head + figures] + [head + fault for fault in self.faults]


# DECLARATION AND LAYOUT

def read_declaration(path, cell):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CannotCheck(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CannotCheck(f"{path} cannot be read ({error})") from None
    lines = text.splitlines()
    if not lines or lines[0].split() != ["rings", cell]:
        raise CannotCheck(f"{path} does not begin with 'rings {cell}'")

    declared = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            box = tuple(float(word) for word in words[2:])
        except ValueError:
            box = ()
        if (len(words) != 6 or words[1] not in RING_KINDS or len(box) != 4
                or not all(math.isfinite(value) and pdk.on_grid(value) for value in box)
                or box[0] >= box[2] or box[1] >= box[3]):
            raise CannotCheck(f"{path} line {number} is not 'NAME p|n X1 Y1 X2 Y2' on the 5 nm grid: {line!r}")
        if any(entry.name == words[0] for entry in declared):
            raise CannotCheck(f"{path} line {number} declares {words[0]} a second time")
        declared.append(Declared(words[0], words[1], box))
    return declared


def read_layout(path, cell):
    try:
        with open(path, "rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except FileNotFoundError:
        raise CannotCheck(f"{path} is missing") from None
    except OSError as error:
        raise CannotCheck(f"{path} cannot be read ({error})") from None
    # KLayout also reads OASIS, DXF and CIF, so a garbled file could pass as one of them.
    if header != GDS_HEADER:
        raise CannotCheck(f"{path} is not a GDS stream")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotCheck(f"{path} cannot be read as GDS ({str(error).splitlines()[0]})") from None
    top = [one for one in layout.top_cells() if one.name == cell]
    if not top:
        raise CannotCheck(f"{path} has no top cell {cell}")
    return layout, top[0]


def regions(layout, top, path, needed, kit):
    """Merged shapes of every layer the check reads. Only a missing Activ stops the check, because no ring can be
    found without it. A missing implant, well, contact or metal layer shows as the fault of each ring instead."""
    found = {}
    for key in LAYERS:
        number, datatype = pdk.layer(key, kit)
        index = layout.find_layer(number, datatype)
        if index is None and key in needed:
            raise CannotCheck(f"{path} has no {key} layer ({number}/{datatype}), although devices are declared")
        found[key] = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()
    return found


# RINGS

def find_rings(layers):
    """Every closed piece of diffusion with a hole. Poly across a ring cuts its diffusion, so it opens the ring."""
    rings = []
    for polygon in (layers["Activ"] - layers["GatPoly"]).each():
        if polygon.holes() == 0:
            continue
        body = kdb.Region(polygon)
        holes = kdb.Region(kdb.Polygon(list(polygon.each_point_hull()))) - body
        if (body - layers["pSD"]).is_empty() and (body & layers["NWell"]).is_empty():
            kind = "p"
        elif (body & layers["pSD"]).is_empty() and (body - layers["NWell"]).is_empty():
            kind = "n"
        else:
            kind = ""
        contacted = not layers["Cont"].inside(body).inside(layers["Metal1"]).is_empty()
        rings.append(Ring(kind, contacted, holes))
    return rings


def why_not(ring, kind):
    if ring.kind == "":
        return "the ring there is neither P+ outside NWell nor N+ inside NWell"
    if ring.kind != kind:
        return f"the ring there is {ring.kind}, not {kind}"
    return "the ring there has no contact under Metal1"


def judge(declared, layers, dbu):
    """Faults of the declared devices and the count of those in a closed ring of their own."""
    # Only Activ wholly inside a box belongs to its device, so a box may cross the bar of a ring
    # whose two holes hold one device.
    diffusion = {}
    for entry in declared:
        x1, y1, x2, y2 = (round(value / dbu) for value in entry.box)
        diffusion[entry.name] = layers["Activ"].inside(kdb.Region(kdb.Box(x1, y1, x2, y2)))
    rings = find_rings(layers)

    faults, enclosed = [], 0
    for entry in declared:
        own = diffusion[entry.name]
        if own.is_empty():
            faults.append(f"{entry.name} is not found: no Activ inside its declared box")
            continue
        around = [ring for ring in rings if (own - ring.holes).is_empty()]
        closed = [ring for ring in around if ring.kind == entry.ring and ring.contacted]
        if not closed:
            reasons = sorted({why_not(ring, entry.ring) for ring in around})
            detail = f" ({', '.join(reasons)})" if reasons else ""
            faults.append(f"{entry.name} has no closed {entry.ring} ring around it{detail}")
            continue
        sharing = [sorted(other.name for other in declared if other is not entry
                          and not (diffusion[other.name] & ring.holes).is_empty()) for ring in closed]
        fewest = min(sharing, key=len)
        if fewest:
            faults.append(f"{entry.name} shares its {entry.ring} ring with {', '.join(fewest)}")
        else:
            enclosed += 1
    return faults, enclosed


def check(cell, layout_path, kit=pdk.DEFAULT_KIT):
    """The verdict on one built cell, from its GDS and the .rings file next to it."""
    verdict = Verdict(cell)
    layout_path = Path(layout_path)
    try:
        layout, top = read_layout(layout_path, cell)
        declared = read_declaration(layout_path.with_suffix(".rings"), cell)
        layers = regions(layout, top, layout_path, {"Activ"} if declared else set(), kit)
    except CannotCheck as error:
        verdict.cannot = str(error)
        return verdict
    verdict.declared = len(declared)
    verdict.faults, verdict.enclosed = judge(declared, layers, layout.dbu)
    return verdict


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lonbar.rings",
                                     description="Count the declared devices and the closed guard rings around them.")
    parser.add_argument("--pdk", default=pdk.DEFAULT_KIT)
    parser.add_argument("configs", nargs="+", help="sign-off configurations whose cells are checked")
    args = parser.parse_args(argv)
    try:
        for key in LAYERS:
            pdk.layer(key, args.pdk)
        cells = [cell for config in args.configs for cell in read_config(config)]
    except (pdk.KitError, ConfigError) as error:
        print(f"rings: {error}", file=sys.stderr)
        return 2

    passed = True
    for cell, layout_path in dict.fromkeys(cells):
        verdict = check(cell, layout_path, args.pdk)
        print("\n".join(verdict.lines()))
        passed = passed and verdict.passed
    print(f"rings: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
