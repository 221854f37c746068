"""Placing generated cells in a block and reaching their pins on Metal3 columns, in database units."""

from dataclasses import dataclass

import klayout.db as kdb

from .. import mos, pdk
from ..draw import middle, to_dbu

COLUMN = to_dbu(0.30)                       # Metal3 column over a pin
REACH = to_dbu(0.145)                       # metal past a via centre: half a 0.19 um cut and the 0.05 um endcap
NWELL_ENCLOSURE = to_dbu(mos.NW_TIE_ENC)
IMPLANT_ENCLOSURE = to_dbu(mos.PSD_TIE_ENC)
TIE_HEIGHT = to_dbu(mos.TIE_HEIGHT)


@dataclass
class Placed:
    drawn: object
    trans: object

    def pin(self, name):
        """(metal, klayout.db Box) of the first pin of that name, where the cell is placed."""
        metal, box = pin_box(self.drawn, name)
        return metal, box.transformed(self.trans)

    def bbox(self):
        return self.drawn.cell.bbox().transformed(self.trans)


def pin_box(drawn, name):
    """(metal, klayout.db Box) of the first pin of that name in the cell's own coordinates."""
    metal, box = drawn.pins[name][0]
    return metal, box.to_dbu()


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
    """Metal3 from a Metal2 pin down to y, with the Via2 at the pin's lowest point; returns the Metal3 box."""
    x = middle(pad.left, pad.right)
    y_via = pad.bottom + REACH
    canvas.via_point("Via2", kdb.Point(x, y_via))
    return canvas.shape("Metal3", kdb.Box(x - COLUMN // 2, y - REACH, x + COLUMN // 2, y_via + REACH))
