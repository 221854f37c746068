"""A generated cell: its layout and its SPICE subcircuit."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .draw import Box, to_dbu

RING_KINDS = {"p": "P+ substrate ring", "n": "N-well ring of N+ ties"}


@dataclass
class Ringed:
    """A device that needs a guard ring. Its box holds its Activ and none of the ring, in the cell's final um."""

    name: str
    ring: str
    box: Box

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name or self.name.split() != [self.name]:
            raise ValueError(f"device name {self.name!r} must be one word")
        if self.ring not in RING_KINDS:
            raise ValueError(f"ring kind {self.ring!r} of {self.name} is not 'p' or 'n'")
        corners = (self.box.x1, self.box.y1, self.box.x2, self.box.y2)
        for value in corners:
            to_dbu(value)
        if self.box.width <= 0 or self.box.height <= 0:
            raise ValueError(f"box of {self.name} is empty: {corners}")

    def line(self):
        corners = (self.box.x1, self.box.y1, self.box.x2, self.box.y2)
        return " ".join([self.name, self.ring] + [f"{value:.3f}" for value in corners])


@dataclass
class Drawn:
    layout: kdb.Layout
    cell: kdb.Cell
    spice: str
    ports: tuple
    pins: dict = field(default_factory=dict)
    ringed: list = field(default_factory=list)   # Ringed entries
    nets: dict = field(default_factory=dict)     # inner nets as pins holds ports: {name: [(metal, Box)]}

    @property
    def name(self):
        return self.cell.name

    def write_gds(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.select_cell(self.cell.cell_index())
        self.layout.write(str(path), options)
        return path

    def write_spice(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.spice)
        return path

    def write_rings(self, path):
        """The ring declaration that lonbar.rings reads next to the GDS."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        lines = [f"rings {self.name}"] + [entry.line() for entry in self.ringed]
        path.write_text("".join(line + "\n" for line in lines))
        return path
