"""Supply resistance by hand from the sheet and via values of the kit's Magic extraction."""

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import pdk
from .draw import Box

# Magic's names for the layers the supply grid uses
SHEETS = {"Metal1": "allm1", "Metal2": "allm2", "Metal3": "allm3", "Metal4": "allm4", "Metal5": "allm5",
          "TopMetal1": "allm6", "TopMetal2": "allm7"}
CUTS = {"Via1": "via1", "Via2": "via2", "Via3": "via3", "Via4": "via4", "TopVia1": "via5", "TopVia2": "via6"}

TYPICAL = "()"            # the variant Magic extracts with unless told otherwise
RESIST = re.compile(r"^resist\s+\(?([\w,]+)\)?/(\w+)\s+(\d+(?:\.\d+)?)(?:\s+[\d.]+)?$")
CONTACT = re.compile(r"^contact\s+(\w+)\s+(\d+(?:\.\d+)?)$")
INCLUDE = re.compile(r"^include\s+(\S+)\s*$", re.M)


class SupplyError(ValueError):
    pass


@dataclass(frozen=True)
class Values:
    sheet: dict           # Ohm per square, by layer
    cut: dict             # Ohm per cut, by via layer


# READING THE TECH FILE
def tech_path(kit=pdk.DEFAULT_KIT):
    return pdk.kit_root(kit) / "libs.tech" / "magic" / f"{kit}.tech"


def read_tech(path):
    """The tech file with its include lines replaced by the files they name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SupplyError(f"Magic tech file {path} cannot be read ({error})") from None

    def included(match):
        name = match.group(1)
        part = path.parent / (name if name.endswith(".tech") else name + ".tech")
        try:
            return part.read_text()
        except OSError as error:
            raise SupplyError(f"{path} includes {part}, which cannot be read ({error})") from None

    return INCLUDE.sub(included, text)


def extract_section(text):
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip() == "extract" and not line.startswith((" ", "\t"))]
    if len(starts) != 1:
        raise SupplyError(f"the tech file has {len(starts)} extract sections, not one")
    for end in range(starts[0] + 1, len(lines)):
        if lines[end].strip() == "end" and not lines[end].startswith((" ", "\t")):
            return lines[starts[0] + 1:end]
    raise SupplyError("the extract section has no end line")


def variant_lines(section, variant=TYPICAL):
    """Lines, without comments, of every variants block that applies to variant (its own name or *)."""
    found, inside, named = [], True, False
    for line in section:
        text = line.split("#", 1)[0].strip()
        if text.startswith("variants"):
            names = re.findall(r"\([^)]*\)|\*", text[len("variants"):])
            inside = variant in names or "*" in names
            named = named or variant in names
            continue
        if inside and text:
            found.append(text)
    if not named:
        raise SupplyError(f"no variants block for {variant} in the extract section")
    return found


def parse(text, variant=TYPICAL):
    """Sheet and cut resistance in Ohm from the text of a Magic tech file, whose values are in milliohms."""
    sheets, cuts = {}, {}
    for line in variant_lines(extract_section(text), variant):
        keyword = line.split()[0]
        if keyword == "resist":
            match = RESIST.match(line)
            if not match:
                if line.split()[-1] == "None":
                    continue
                raise SupplyError(f"unread resist line: {line!r}")
            table, value = sheets, match.group(3)
            names = match.group(1).split(",")
        elif keyword == "contact":
            match = CONTACT.match(line)
            if not match:
                raise SupplyError(f"unread contact line: {line!r}")
            table, value = cuts, match.group(2)
            names = [match.group(1)]
        else:
            continue
        for name in names:
            if name in table:
                raise SupplyError(f"{name} is given twice in variant {variant}: {line!r}")
            table[name] = float(value) / 1000

    values = Values({}, {})
    for layers, table, into, kind in ((SHEETS, sheets, values.sheet, "sheet"), (CUTS, cuts, values.cut, "via")):
        for layer, name in layers.items():
            if name not in table:
                raise SupplyError(f"no {kind} value for {layer} ({name}) in variant {variant}")
            if table[name] <= 0:
                raise SupplyError(f"{kind} value of {layer} ({name}) is {table[name]} Ohm")
            into[layer] = table[name]
    return values


@lru_cache(maxsize=None)
def kit_values(kit=pdk.DEFAULT_KIT):
    return parse(read_tech(tech_path(kit)))


# PATHS
@dataclass(frozen=True)
class Run:
    """Metal from one end of box to the other along x or y, in um."""

    layer: str
    box: Box
    along: str

    @property
    def length(self):
        return self.box.width if self.along == "x" else self.box.height

    @property
    def width(self):
        return self.box.height if self.along == "x" else self.box.width

    def ohms(self, values):
        if self.along not in ("x", "y"):
            raise SupplyError(f"run on {self.layer} goes along {self.along!r}, not x or y")
        if self.width <= 0:
            raise SupplyError(f"run on {self.layer} has no width: {self.box}")
        return values.sheet[self.layer] * self.length / self.width


@dataclass(frozen=True)
class Stack:
    """Vias over one landing: the cuts of each via layer in parallel, the layers in series."""

    box: Box
    cuts: tuple           # (via layer, cut count), lowest first

    def ohms(self, values):
        total = 0.0
        for via, count in self.cuts:
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise SupplyError(f"{via} of the stack at {self.box} has {count!r} cuts")
            total += values.cut[via] / count
        return total


@dataclass(frozen=True)
class RailEnd:
    """Where a cell's rail ends (um), the rail itself and the path from there to the port."""

    point: tuple
    rail: Box
    side: str             # where the rail is fed from: left, right, top or bottom
    path: tuple           # Run and Stack items from the rail end to the port


def path_ohms(path, values):
    return sum(item.ohms(values) for item in path)


def parts(path, values):
    """The path's resistance in three parts: metal runs, thin vias (Via1 to Via4) and top vias."""
    metal = sum(item.ohms(values) for item in path if isinstance(item, Run))
    thin = top = 0.0
    for item in path:
        if isinstance(item, Stack):
            for via, count in item.cuts:
                share = values.cut[via] / count
                if via.startswith("TopVia"):
                    top += share
                else:
                    thin += share
    return metal, thin, top
