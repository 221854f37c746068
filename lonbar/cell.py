"""A generated cell: its layout and its SPICE subcircuit."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb


@dataclass
class Drawn:
    layout: kdb.Layout
    cell: kdb.Cell
    spice: str
    ports: tuple
    pins: dict = field(default_factory=dict)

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
