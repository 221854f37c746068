"""Drawing on the kit's layers in um or in database units, with every coordinate held to the 5 nm grid."""

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from . import pdk

# VIA STACKS
# Each entry: cut layer, lower metal, upper metal, cut size, cut space,
# lower side and endcap enclosure, upper side and endcap enclosure.
VIAS = {
    "Via1": ("Via1", "Metal1", "Metal2", 0.19, 0.22, (0.01, 0.05), (0.005, 0.05)),  # V1.a V1.b V1.c V1.c1 Mn.c Mn.c1
    "Via2": ("Via2", "Metal2", "Metal3", 0.19, 0.22, (0.005, 0.05), (0.005, 0.05)),  # Vn.a Vn.b Vn.c Vn.c1 Mn.c Mn.c1
    "Via3": ("Via3", "Metal3", "Metal4", 0.19, 0.22, (0.005, 0.05), (0.005, 0.05)),
    "Via4": ("Via4", "Metal4", "Metal5", 0.19, 0.22, (0.005, 0.05), (0.005, 0.05)),
    "TopVia1": ("TopVia1", "Metal5", "TopMetal1", 0.42, 0.42, (0.10, 0.10), (0.42, 0.42)),  # TV1.a TV1.b TV1.c TV1.d
    "TopVia2": ("TopVia2", "TopMetal1", "TopMetal2", 0.90, 1.06, (0.50, 0.50), (0.50, 0.50)),  # TV2.a TV2.b TV2.c TV2.d
}
STACK = ("Via1", "Via2", "Via3", "Via4", "TopVia1")

METAL_MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20,  # M1.a Mn.a
                   "TopMetal1": 1.64, "TopMetal2": 2.00}  # TM1.a TM2.a


class GridError(ValueError):
    pass


def to_dbu(value_um):
    if not math.isfinite(value_um):
        raise GridError(f"coordinate {value_um} is not a number")
    if not pdk.on_grid(value_um):
        raise GridError(f"coordinate {value_um} um is off the {pdk.GRID_UM * 1000:.0f} nm grid")
    return int(round(value_um / pdk.DBU_UM))


GRID = to_dbu(pdk.GRID_UM)

# Via stacks in database units, each metal with one enclosure on every side
VIA_SHAPES = {name: (cut, lower, upper, to_dbu(size), to_dbu(space), to_dbu(max(lower_enclosure)),
                     to_dbu(max(upper_enclosure)))
              for name, (cut, lower, upper, size, space, lower_enclosure, upper_enclosure) in VIAS.items()}


def middle(low, high):
    """The grid coordinate nearest the middle of low and high, in database units.

    A middle on the half grid goes to the even grid step."""
    return GRID * round((low + high) / (2 * GRID))


def centre(box):
    """The grid point nearest the centre of a klayout.db Box."""
    return kdb.Point(middle(box.left, box.right), middle(box.bottom, box.top))


@dataclass
class Box:
    x1: float
    y1: float
    x2: float
    y2: float

    @property
    def width(self):
        return round(self.x2 - self.x1, 6)

    @property
    def height(self):
        return round(self.y2 - self.y1, 6)

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(round(self.x1 - dx, 6), round(self.y1 - dy, 6), round(self.x2 + dx, 6), round(self.y2 + dy, 6))

    def moved(self, dx, dy):
        return Box(round(self.x1 + dx, 6), round(self.y1 + dy, 6), round(self.x2 + dx, 6), round(self.y2 + dy, 6))

    def union(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))

    @classmethod
    def from_dbu(cls, box):
        """A klayout.db Box in database units as a Box in um."""
        d = pdk.DBU_UM
        return cls(round(box.left * d, 6), round(box.bottom * d, 6), round(box.right * d, 6), round(box.top * d, 6))

    def to_dbu(self):
        """This box as a klayout.db Box in database units."""
        return kdb.Box(to_dbu(self.x1), to_dbu(self.y1), to_dbu(self.x2), to_dbu(self.y2))


@dataclass
class Canvas:
    """A cell of a layout with shape drawing on named kit layers, in um or in database units."""

    layout: kdb.Layout
    cell: kdb.Cell
    kit: str = pdk.DEFAULT_KIT
    pins: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)      # inner nets that a block may name, as pins holds ports

    @classmethod
    def new(cls, name, layout=None, kit=pdk.DEFAULT_KIT):
        pdk.check_kit(kit)
        if layout is None:
            layout = kdb.Layout()
            layout.dbu = pdk.DBU_UM
        return cls(layout, layout.create_cell(name), kit)

    def layer_index(self, key):
        number, datatype = pdk.layer(key, self.kit)
        return self.layout.layer(number, datatype)

    def box(self, key, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        box = kdb.Box(to_dbu(round(x1, 6)), to_dbu(round(y1, 6)), to_dbu(round(x2, 6)), to_dbu(round(y2, 6)))
        if box.width() <= 0 or box.height() <= 0:
            raise GridError(f"empty box on {key}: {x1} {y1} {x2} {y2}")
        self.cell.shapes(self.layer_index(key)).insert(box)
        return Box(round(x1, 6), round(y1, 6), round(x2, 6), round(y2, 6))

    def rect(self, key, box):
        return self.box(key, box.x1, box.y1, box.x2, box.y2)

    def shape(self, key, box):
        """Insert a klayout.db Box given in database units."""
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            raise GridError(f"empty box on {key}: {box}")
        if any(value % GRID for value in (box.left, box.bottom, box.right, box.top)):
            raise GridError(f"box {box} on {key} is off the {pdk.GRID_UM * 1000:.0f} nm grid")
        self.cell.shapes(self.layer_index(key)).insert(box)
        return box

    def pin_shape(self, metal, name, box):
        """A port given as a klayout.db Box, over metal the caller has drawn; pins holds it in um."""
        self.shape(f"{metal}.pin", box)
        self._label(metal, name, Box.from_dbu(box))

    def note_net(self, metal, name, box):
        """Keep where an inner net runs (a klayout.db Box on metal) without drawing anything."""
        self.nets.setdefault(name, []).append((metal, Box.from_dbu(box)))

    def pin(self, metal, name, box):
        """A port: pin shape and label on the metal's pin purpose, over metal the caller has drawn."""
        self.rect(f"{metal}.pin", box)
        self._label(metal, name, box)

    def _label(self, metal, name, box):
        # Both kinds of pin place the label from the um box. A centre on the half grid then rounds as
        # the float does, not always to even, which keeps the labels of cap_ratio where they are.
        text = kdb.Text(name, kdb.Trans(to_dbu(pdk.snap(box.cx)), to_dbu(pdk.snap(box.cy))))
        self.cell.shapes(self.layer_index(f"{metal}.pin")).insert(text)
        self.pins.setdefault(name, []).append((metal, box))

    def cuts(self, cut, size, space, box):
        """Fill a box with square cuts, centred, as many as fit; returns the count."""
        pitch = size + space
        nx = max(0, int(math.floor((box.width - size) / pitch + 1e-9)) + 1) if box.width >= size - 1e-9 else 0
        ny = max(0, int(math.floor((box.height - size) / pitch + 1e-9)) + 1) if box.height >= size - 1e-9 else 0
        if nx == 0 or ny == 0:
            raise GridError(f"no {cut} fits in {box.width:g} x {box.height:g} um")
        span_x = nx * size + (nx - 1) * space
        span_y = ny * size + (ny - 1) * space
        x0 = pdk.snap(box.cx - span_x / 2)
        y0 = pdk.snap(box.cy - span_y / 2)
        for i in range(nx):
            for j in range(ny):
                x = round(x0 + i * pitch, 6)
                y = round(y0 + j * pitch, 6)
                self.box(cut, x, y, x + size, y + size)
        return nx * ny

    def via(self, name, box):
        """A via array filling box, with both metals enclosing it to the kit's rules."""
        cut, lower, upper, size, space, (lo_side, lo_end), (up_side, up_end) = VIAS[name]
        count = self.cuts(cut, size, space, box)
        self.rect(lower, box.grown(max(lo_side, lo_end)))
        self.rect(upper, box.grown(max(up_side, up_end)))
        return count

    def via_at(self, name, cx, cy):
        """One cut of a via, centred on the grid point nearest (cx, cy), with both metals."""
        size = VIAS[name][3]
        cx, cy = pdk.snap(cx), pdk.snap(cy)
        return self.via(name, Box(round(cx - size / 2, 6), round(cy - size / 2, 6), round(cx + size / 2, 6),
                                  round(cy + size / 2, 6)))

    def cut_shapes(self, cut, size, space, box):
        """Fill a klayout.db Box with square cuts of the given size and space in database units, centred,
        as many as fit; returns the count."""
        pitch = size + space
        nx = (box.width() - size) // pitch + 1 if box.width() >= size else 0
        ny = (box.height() - size) // pitch + 1 if box.height() >= size else 0
        if nx == 0 or ny == 0:
            d = pdk.DBU_UM
            raise GridError(f"no {cut} fits in {box.width() * d:g} x {box.height() * d:g} um")
        x0 = middle(box.left, box.right - nx * pitch + space)
        y0 = middle(box.bottom, box.top - ny * pitch + space)
        for i in range(nx):
            for j in range(ny):
                x = x0 + i * pitch
                y = y0 + j * pitch
                self.shape(cut, kdb.Box(x, y, x + size, y + size))
        return nx * ny

    def via_shape(self, name, box):
        """A via array filling a klayout.db Box, with both metals enclosing it as via does."""
        cut, lower, upper, size, space, lower_enclosure, upper_enclosure = VIA_SHAPES[name]
        count = self.cut_shapes(cut, size, space, box)
        self.shape(lower, box.enlarged(lower_enclosure, lower_enclosure))
        self.shape(upper, box.enlarged(upper_enclosure, upper_enclosure))
        return count

    def via_point(self, name, point):
        """One cut of a via centred on a klayout.db Point, with both metals."""
        half = VIA_SHAPES[name][3] // 2
        return self.via_shape(name, kdb.Box(point.x - half, point.y - half, point.x + half, point.y + half))

    def stack(self, box, lower="Metal1", upper="TopMetal1"):
        """Vias from one metal up to another, every cut layer filling the same box."""
        names = [name for name in STACK if VIAS[name][1] == lower]
        if not names:
            raise ValueError(f"no via stack starts on {lower}")
        start = STACK.index(names[0])
        for name in STACK[start:]:
            self.via(name, box)
            if VIAS[name][2] == upper:
                return
        raise ValueError(f"no via stack reaches {upper} from {lower}")

    def normalise(self):
        """Move the cell so that its bounding box starts at the origin."""
        b = self.cell.bbox()
        self.cell.transform(kdb.Trans(-b.left, -b.bottom))
        moved = {}
        d = pdk.DBU_UM
        for name, shapes in self.pins.items():
            moved[name] = [(metal, box.moved(round(-b.left * d, 6), round(-b.bottom * d, 6))) for metal, box in shapes]
        self.pins = moved
        self.nets = {name: [(metal, box.moved(round(-b.left * d, 6), round(-b.bottom * d, 6))) for metal, box in shapes]
                     for name, shapes in self.nets.items()}

    def bbox(self):
        return Box.from_dbu(self.cell.bbox())
