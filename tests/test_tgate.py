import math
import re

import pytest

from lonbar import prims
from lonbar.draw import GridError
from lonbar.prims.tgate import devices as tgate_devices

UNIT = {"u": 1.0, "n": 1e-3}


def devices(text):
    """Instances of a subcircuit netlist as {name: (model, nets, w, l, ng)}."""
    found = {}
    for line in text.splitlines():
        if not line.upper().startswith("X"):
            continue
        words = line.split()
        params = dict(re.findall(r"(\w+)=(\S+)", line))
        nets = tuple(w.upper() for w in words[1:5])
        value = lambda key: float(params[key][:-1]) * UNIT[params[key][-1]]
        found[words[0].upper()] = (words[5], nets, round(value("w"), 6), round(value("l"), 6), int(params["ng"]),
                                   params.get("m", "1"))
    return found


def test_generator_and_schematic_agree(built):
    schematic = built("xschem/tgate.spice").read_text()
    assert re.search(r"^\.subckt tgate A B G GB VDD VSS\s*$", schematic, re.M | re.I)
    assert devices(schematic) == devices(prims.tgate().spice)
    assert len(devices(schematic)) == 6


def test_dummies_half_size_on_both_terminals():
    rows = tgate_devices(20.0, 40.0, 0.35, 5.0, True)
    by_name = {d[0]: d for row in rows.values() for d in row}
    assert by_name["MNDA"][5] == by_name["MNDB"][5] == pytest.approx(by_name["MN"][5] / 2)
    assert by_name["MPDA"][5] == by_name["MPDB"][5] == pytest.approx(by_name["MP"][5] / 2)
    for name, terminal in (("MNDA", "A"), ("MNDB", "B"), ("MPDA", "A"), ("MPDB", "B")):
        assert by_name[name][2] == by_name[name][4] == terminal
    assert by_name["MNDA"][3] == by_name["MP"][3] == "GB"
    assert by_name["MPDA"][3] == by_name["MN"][3] == "G"


def test_without_dummies():
    drawn = prims.tgate(wn=4.0, wp=8.0, dummies=False, name="tgate_small")
    assert sorted(devices(drawn.spice)) == ["XMN", "XMP"]


def test_fingers_and_no_multiplier():
    found = devices(prims.tgate().spice)
    assert found["XMN"][2:5] == (12.0, 0.35, 3)
    assert found["XMP"][2:5] == (24.0, 0.35, 6)
    assert " m=" not in prims.tgate().spice


def test_ports_labelled_on_metal():
    drawn = prims.tgate()
    assert set(drawn.pins) == set(drawn.ports) == {"A", "B", "G", "GB", "VDD", "VSS"}
    for name in ("A", "B", "G", "GB"):
        assert drawn.pins[name][0][0] == "Metal3"
    for name in ("VDD", "VSS"):
        assert drawn.pins[name][0][0] == "Metal1"
    bbox = drawn.cell.bbox()
    assert (bbox.left, bbox.bottom) == (0, 0)


@pytest.mark.parametrize("options, error, message", [
    ({"wn": -1.0}, ValueError, "positive"),
    ({"wn": math.nan}, ValueError, "positive finite"),
    ({"wp": "40"}, ValueError, "positive finite"),
    ({"wn": True}, ValueError, "positive finite"),
    ({"l": 0.125}, GridError, "Gat.a1"),
    ({"l": 0.352}, GridError, "grid"),
    ({"finger": 0.25, "wn": 0.5, "wp": 1.0}, GridError, "contact"),
    ({"finger": 1.15, "wn": 1.15, "wp": 1.15}, GridError, "buses"),
    ({"wn": 20.002}, GridError, "grid"),
])
def test_bad_sizes_refused(options, error, message):
    with pytest.raises(error, match=message):
        prims.tgate(**options)


# A unit slip is refused before anything is drawn.
@pytest.mark.parametrize("options, message", [
    ({"wn": 1e6}, r"MN \(wn\): w = 1e\+06 um is above the largest device width, 500 um"),
    ({"wp": 1e6}, r"MP \(wp\): w = 1e\+06 um is above the largest device width, 500 um"),
    ({"wn": 500.005, "finger": 5.0}, "largest device width"),
    ({"wn": 404.0, "wp": 404.0, "finger": 4.0}, "101 fingers are above the largest finger count, 100"),
    ({"l": 10.005}, "largest gate length, 10 um"),
])
def test_size_past_the_largest_refused(options, message):
    with pytest.raises(ValueError, match=message):
        prims.tgate(**options)


# The substrate tie runs below the nmos row only, so the finger width is bounded by LU.b.
def test_widest_finger_meets_lub(tmp_path):
    from lonbar.rings import read_layout
    from lonbar.rules import latchup
    drawn = prims.tgate(wn=18.5, wp=37.0, finger=18.5, name="tgate_lub")
    path = tmp_path / "tgate_lub.gds"
    drawn.layout.write(str(path))
    layout, top = read_layout(path, "tgate_lub")
    assert latchup.measure("tgate_lub", layout, top, path).worst == pytest.approx(20.0, abs=0.002)
    with pytest.raises(GridError, match="N\\+ 20.005 um from the substrate tie, beyond the 20.00 um of LU.b"):
        prims.tgate(wn=18.505, wp=37.01, finger=18.505, dummies=False)


def test_largest_finger_count_drawn():
    drawn = prims.tgate(wn=400.0, wp=400.0, finger=4.0, name="tgate_largest")
    assert devices(drawn.spice)["XMN"][4] == 100 and devices(drawn.spice)["XMP"][4] == 100


def test_sizes_just_inside_limits():
    drawn = prims.tgate(wn=1.2, wp=1.2, l=0.13, finger=1.2, name="tgate_min")
    assert devices(drawn.spice)["XMN"][2:5] == (1.2, 0.13, 1)
    assert devices(drawn.spice)["XMNDA"][2:5] == (0.6, 0.13, 1)


@pytest.mark.parametrize("dummies, names", [
    (True, {"MN", "MP", "MNDA", "MNDB", "MPDA", "MPDB"}),
    ("AB", {"MN", "MP", "MNDA", "MNDB", "MPDA", "MPDB"}),
    ("B", {"MN", "MP", "MNDB", "MPDB"}),
    ("A", {"MN", "MP", "MNDA", "MPDA"}),
    (False, {"MN", "MP"}),
])
def test_dummy_sides(dummies, names):
    rows = tgate_devices(12.0, 24.0, 0.35, 4.0, dummies)
    assert {d[0] for row in rows.values() for d in row} == names


@pytest.mark.parametrize("dummies", ["C", "ba", 1, None])
def test_dummy_sides_refused(dummies):
    with pytest.raises(ValueError, match="dummies"):
        tgate_devices(12.0, 24.0, 0.35, 4.0, dummies)
