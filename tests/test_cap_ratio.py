import inspect
import itertools
import math
import re

import klayout.db as kdb
import pytest

from conftest import run
from lonbar import pdk, prims
from lonbar.prims.cap_ratio import CLEAR, Piece, centroid_offset, compensating_sides, order, pieces_of
from lonbar.prims.ratio import RatioError, ratio_plan

SIGNED_OFF = {"cap_ratio45": (4.5, 48.0), "cap_ratio3": (3, 6.0)}


@pytest.fixture(scope="module")
def cells():
    return {name: prims.cap_ratio(ratio, unit, name=name) for name, (ratio, unit) in SIGNED_OFF.items()}


def region(drawn, key):
    index = drawn.layout.find_layer(*pdk.layer(key))
    if index is None:
        return kdb.Region()
    return kdb.Region(drawn.cell.begin_shapes_rec(index))


def actives(spice):
    """Active capacitors of a subcircuit as sorted (top plate, area in um2); dummies have both plates on B."""
    found = []
    for line in spice.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or words[1] == words[2]:
            continue
        params = dict(re.findall(r"(\w+)=(\S+)", line))
        size = {key: float(params[key].rstrip("u").replace("e-6", "")) for key in ("w", "l")}
        found.append((words[1].upper(), round(size["w"] * size["l"], 3)))
    return sorted(found)


# VIEWS

@pytest.mark.parametrize("name", SIGNED_OFF)
def test_generator_and_schematic_agree(built, cells, name):
    schematic = built(f"xschem/{name}.spice").read_text()
    assert re.search(rf"^\.subckt {name} C1T C2T B VSS\s*$", schematic, re.M)
    assert actives(schematic) == actives(cells[name].spice)
    assert " m=" not in cells[name].spice


def test_signed_off_pieces(cells):
    assert actives(cells["cap_ratio3"].spice) == [("C1T", 36.0)] + [("C2T", 36.0)] * 3
    assert actives(cells["cap_ratio45"].spice) == sorted([("C1T", 2304.0)] + [("C2T", 2304.0)] * 3
                                                         + [("C2T", round(113.57 * 30.43, 3))])


def test_default_unit_stays_6um():
    assert inspect.signature(prims.cap_ratio).parameters["unit_um"].default == 6.0
    assert prims.CAP_RATIO45_UNIT_UM == 48.0


@pytest.mark.parametrize("name", SIGNED_OFF)
def test_ports_labelled_on_metal(cells, name):
    pins = cells[name].pins
    assert set(pins) == {"C1T", "C2T", "B", "VSS"}
    assert {port: {metal for metal, _ in shapes} for port, shapes in pins.items()} == {
        "C1T": {"TopMetal1"}, "C2T": {"TopMetal1"}, "B": {"Metal5"}, "VSS": {"Metal1"}}


def test_two_copies_in_one_layout():
    layout = kdb.Layout()
    layout.dbu = pdk.DBU_UM
    first = prims.cap_ratio(4.5, 48.0, name="reference", layout=layout)
    second = prims.cap_ratio(4.5, 48.0, name="measured", layout=layout)
    assert {c.name for c in layout.each_cell()} == {"reference", "measured"}
    assert first.spice.replace("reference", "measured") == second.spice


# GEOMETRY

@pytest.mark.parametrize("name", SIGNED_OFF)
def test_every_piece_within_mim_rules(cells, name):
    pieces = list(region(cells[name], "MIM").each())
    assert len(pieces) == len(re.findall(r"^X", cells[name].spice, re.M))
    for polygon in pieces:
        box = polygon.bbox()
        assert polygon.is_box()
        assert min(box.width(), box.height()) >= 1140
        assert 1.30 <= box.area() * 1e-6 <= 5625.0


@pytest.mark.parametrize("name", SIGNED_OFF)
def test_one_strap_or_tie_leaves_every_piece(cells, name):
    drawn = cells[name]
    top_metal = region(drawn, "TopMetal1")
    for polygon in region(drawn, "MIM").each():
        box = polygon.bbox()
        rim = kdb.Region(box.enlarged(300, 300)) - kdb.Region(box)
        assert (top_metal & rim).count() == 1, box


@pytest.mark.parametrize("name", SIGNED_OFF)
def test_routes_in_proportion(cells, name):
    drawn = cells[name]
    ratio, _ = SIGNED_OFF[name]
    plate = region(drawn, "Metal5").bbox()
    clear = int(round(CLEAR / pdk.DBU_UM))
    top_metal = region(drawn, "TopMetal1")
    below = top_metal & kdb.Region(kdb.Box(plate.left - 10**6, plate.bottom - 10**6, plate.right + 10**6, plate.bottom - clear))
    above = top_metal & kdb.Region(kdb.Box(plate.left - 10**6, plate.top + clear, plate.right + 10**6, plate.top + 10**6))
    assert below.count() == above.count() == 1
    assert below.area() / above.area() == pytest.approx(ratio, rel=2e-3)
    assert below.perimeter() / above.perimeter() == pytest.approx(ratio, rel=2e-3)


@pytest.mark.parametrize("name", SIGNED_OFF)
def test_on_grid(cells, name):
    drawn = cells[name]
    for index in drawn.layout.layer_indexes():
        for shape in drawn.cell.shapes(index).each():
            box = shape.bbox()
            assert all(v % 5 == 0 for v in (box.left, box.bottom, box.right, box.top)), shape


# ROW ORDER

def brute_force_offset(pieces, gap):
    return min(centroid_offset(list(row), gap) for row in itertools.permutations(pieces))


@pytest.mark.parametrize("ratio, unit", [(4.5, 48.0), (3, 6.0), (2.5, 10.0), (5, 6.0)])
def test_order_takes_the_least_offset(ratio, unit):
    pieces = pieces_of(ratio_plan(ratio, unit))
    gap = 4000
    best = order(pieces, gap)
    assert sorted(p.name for p in best) == sorted(p.name for p in pieces)
    assert centroid_offset(best, gap) == pytest.approx(brute_force_offset(pieces, gap), abs=1e-6)


def test_centroid_offset_by_hand():
    # Units of 6 um at a 10 um pitch: C1 between two C2 units is centred, and C1 at either end
    # is 15 um from the C2 centroid at 3 and 13 um (or 13 and 23 um).
    unit = lambda name, node: Piece(name, node, 6000, 6000)
    row = [unit("a", "C2T"), unit("c", "C1T"), unit("b", "C2T")]
    assert centroid_offset(row, 4000) == 0
    assert centroid_offset([row[1], row[0], row[2]], 4000) == 15000
    assert centroid_offset([row[0], row[2], row[1]], 4000) == 15000

    # A 12 by 6 um C2 piece weighs twice a unit. With C1 between them the centroid lies 5.33 um towards
    # the big piece whichever side it is on, and with C1 first (3 um against 16 and 29 um) 17.33 um away.
    big = Piece("big", "C2T", 12000, 6000)
    assert centroid_offset([big, row[1], row[0]], 4000) == pytest.approx(5333.33, abs=0.01)
    assert centroid_offset([row[0], row[1], big], 4000) == pytest.approx(5333.33, abs=0.01)
    assert centroid_offset([row[1], big, row[0]], 4000) == pytest.approx(17333.33, abs=0.01)


def test_compensating_sides():
    assert compensating_sides(6.0, 10.0) == pytest.approx((3.0, 2.0))
    assert compensating_sides(6.25, 10.0) == pytest.approx((2.5, 2.5))
    assert compensating_sides(6.26, 10.0) is None


# REFUSED INPUT

@pytest.mark.parametrize("ratio, unit, match", [
    (0.999, 6.0, "at least 1"),
    (3, 1.135, r"below the 1\.14 um MIM width of MIM\.a"),
    (3, 1.14, r"1\.2996 um2 of MIM, below the 1\.30 um2 of MIM\.f"),
    (1, 75.005, r"above the 5625\.00 um2 that MIM\.g"),
    (4.5, 61.25, r"compensating rectangle has 5627\.\d+ um2 of MIM, above the 5625\.00 um2 that MIM\.g"),
    (16, 6.0, "17 pieces, more than the 16"),
    (math.nan, 6.0, "finite"),
    (4.5, math.nan, "finite|above 0"),
])
def test_refused(ratio, unit, match):
    with pytest.raises(RatioError, match=match):
        prims.cap_ratio(ratio, unit)


@pytest.mark.parametrize("ratio, unit", [(3, 1.145), (1, 75.0), (4.5, 61.2), (15.5, 6.0)])
def test_just_inside_the_limits(ratio, unit):
    drawn = prims.cap_ratio(ratio, unit)
    assert len(actives(drawn.spice)) == len(pieces_of(ratio_plan(ratio, unit)))


@pytest.mark.parametrize("ratio, unit", [("4.5", 6.0), (4.5, "6"), (True, 6.0), (None, 6.0)])
def test_refused_types(ratio, unit):
    with pytest.raises(TypeError):
        prims.cap_ratio(ratio, unit)


def test_unknown_kit():
    with pytest.raises(pdk.KitError, match="ihp-sg13g2"):
        prims.cap_ratio(3, 6.0, kit="nokit")


# AGAINST THE KIT'S MODEL
# The kit's cmim is 1.5 fF/um2 over the area and 0.04 fF/um over the perimeter at typ. Extraction adds
# the straps and routes, about 0.45 % at a 48 um unit and about 9 % at 6 um.

def hand_ff(width, length):
    return 1.5 * width * length + 0.04 * 2 * (width + length)


@pytest.mark.parametrize("config, bench, c1_ff, c2_ff, tolerance", [
    ("amux4", "ratio", hand_ff(48, 48), 3 * hand_ff(48, 48) + hand_ff(113.57, 30.43), 0.01),
    ("prims", "ratio3", hand_ff(6, 6), 3 * hand_ff(6, 6), 0.10),
])
def test_extracted_bench_against_hand_calculation(built, config, bench, c1_ff, c2_ff, tolerance):
    built(f"gds/{'cap_ratio45' if bench == 'ratio' else 'cap_ratio3'}.gds")
    result = run(["signoff", "sim", f"signoff/{config}.toml", bench, "--corner", "typ"])
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"(c1_ff|c2_ff|error_pct)=([-+0-9.e]+)", result.stdout))
    assert set(figures) == {"c1_ff", "c2_ff", "error_pct"}, result.stdout
    assert float(figures["c1_ff"]) == pytest.approx(c1_ff, rel=tolerance)
    assert float(figures["c2_ff"]) == pytest.approx(c2_ff, rel=tolerance)
    assert float(figures["c1_ff"]) > c1_ff and float(figures["c2_ff"]) > c2_ff
