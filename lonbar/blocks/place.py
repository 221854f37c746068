"""Placing generated cells in a block and reaching their pins on Metal3 columns."""

from dataclasses import dataclass

import klayout.db as kdb

from .. import pdk
from ..draw import Box

COLUMN = 0.30             # Metal3 column over a pin


@dataclass
class Placed:
    drawn: object
    trans: object

    def pin(self, name):
        metal, box = self.drawn.pins[name][0]
        return metal, transform(self.trans, box)

    def bbox(self):
        return transform(self.trans, Box.from_dbu(self.drawn.cell.bbox()))


def transform(trans, box):
    d = pdk.DBU_UM
    return Box.from_dbu(kdb.Box(round(box.x1 / d), round(box.y1 / d), round(box.x2 / d), round(box.y2 / d))
                        .transformed(trans))


def strip_labels(drawn):
    """Remove a subcell's port labels and pin shapes; the block labels its own ports."""
    layout = drawn.layout
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        number, datatype = pdk.layer(f"{metal}.pin")
        index = layout.find_layer(number, datatype)
        if index is not None:
            drawn.cell.shapes(index).clear()
    return drawn


def region(drawn, key):
    number, datatype = pdk.layer(key)
    return kdb.Region(drawn.cell.begin_shapes_rec(drawn.layout.find_layer(number, datatype))).merged()


def column(canvas, pad, y):
    """Metal3 from a Metal2 pin down to y, with the Via2 at the pin's lowest point."""
    cx = pdk.snap(pad.cx)
    y_via = pdk.snap(pad.y1 + 0.145)
    canvas.via_at("Via2", cx, y_via)
    return canvas.rect("Metal3", Box(round(cx - COLUMN / 2, 6), round(y - 0.145, 6), round(cx + COLUMN / 2, 6),
                                     round(y_via + 0.145, 6)))
