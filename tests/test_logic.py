from itertools import combinations

import klayout.db as kdb
import pytest

from lonbar import pdk, prims
from lonbar.draw import Box, GridError
from lonbar.prims.logic import EDGE, inverter_devices, nand_devices, nand_spice, nor_devices, nor_spice


@pytest.mark.parametrize("wn, fingers", [(2.0, 1), (4.0, 2), (8.0, 4), (32.0, 16)])
def test_fingers_follow_the_row(wn, fingers):
    rows = inverter_devices(wn, 2 * wn, 0.13)
    assert [(name, width, nf) for name, _, _, _, _, width, nf in rows] == [("MN", wn, fingers), ("MP", 2 * wn, fingers)]


def test_ports_and_spice():
    drawn = prims.inverter(8.0, 16.0)
    assert set(drawn.pins) == {"A", "Y", "VDD", "VSS"}
    assert drawn.pins["A"][0][0] == drawn.pins["Y"][0][0] == "Metal2"
    assert "XMN Y A VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4" in drawn.spice
    assert "XMP Y A VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4" in drawn.spice


# A pmos of its own length keeps both gates on one line: each channel over Activ is as long as its device.
@pytest.mark.parametrize("wn, l, lp", [(2.0, 0.5, 0.13), (4.0, 0.13, 0.7)])
def test_own_pmos_length(wn, l, lp):
    drawn = prims.inverter(wn, 2 * wn, l, lp=lp)
    assert f"XMN Y A VSS VSS sg13_lv_nmos w={wn:g}u l={l:g}u" in drawn.spice
    assert f"XMP Y A VDD VDD sg13_lv_pmos w={2 * wn:g}u l={lp:g}u" in drawn.spice
    layer = lambda key: kdb.Region(drawn.cell.begin_shapes_rec(drawn.layout.find_layer(*pdk.layer(key))))
    channels = sorted((Box.from_dbu(p.bbox()) for p in (layer("GatPoly") & layer("Activ")).each()),
                      key=lambda b: (b.y1, b.x1))
    nmos, pmos = channels[:len(channels) // 2], channels[len(channels) // 2:]
    assert {round(b.x2 - b.x1, 6) for b in nmos} == {l} and {round(b.x2 - b.x1, 6) for b in pmos} == {lp}
    assert (layer("GatPoly").merged()).count() == 1


@pytest.mark.parametrize("options, error, message", [
    ({"wn": 2.0, "wp": 4.0, "lp": 0.0}, ValueError, "lp = 0.0 must be a positive"),
    ({"wn": 2.0, "wp": 4.0, "lp": "0.13"}, ValueError, "lp = '0.13'"),
    ({"wn": 2.0, "wp": 4.0, "lp": 0.12}, GridError, "Gat.a1"),
    ({"wn": 2.0, "wp": 3.0}, ValueError, "twice"),
    ({"wn": 2.0, "wp": 4.1}, ValueError, "twice"),
    ({"wn": -2.0, "wp": -4.0}, ValueError, "positive"),
    ({"wn": True, "wp": 4.0}, ValueError, "positive"),
    ({"wn": 2.0, "wp": 4.0, "l": 0.12}, GridError, "Gat.a1"),
    ({"wn": 0.2, "wp": 0.4}, GridError, "contact"),
])
def test_refusals(options, error, message):
    with pytest.raises(error, match=message):
        prims.inverter(**options)


# NAND AND NOR
GATES = [(prims.nand, 2), (prims.nand, 3), (prims.nor, 2), (prims.nor, 3)]


def _boxes(drawn, key):
    index = drawn.layout.find_layer(*pdk.layer(key))
    region = kdb.Region(drawn.cell.begin_shapes_rec(index)).merged()
    return sorted((Box.from_dbu(p.bbox()) for p in region.each()), key=lambda b: (b.y1, b.x1))


def test_nand_stack():
    rows = nand_devices(3)
    assert [row[:6] for row in rows] == [
        ("MN0", "n", "Y", "A", "n1", "VSS"), ("MN1", "n", "n1", "B", "n2", "VSS"),
        ("MN2", "n", "n2", "C", "VSS", "VSS"), ("MP0", "p", "Y", "A", "VDD", "VDD"),
        ("MP1", "p", "Y", "B", "VDD", "VDD"), ("MP2", "p", "Y", "C", "VDD", "VDD")]
    assert {(kind, width, nf) for _, kind, *_, width, nf in rows} == {("n", 2.0, 1), ("p", 4.0, 1)}
    assert nand_spice("nand2", 2).splitlines() == [
        ".subckt nand2 A B Y VDD VSS",
        "XMN0 Y A n1 VSS sg13_lv_nmos w=2u l=0.13u ng=1",
        "XMN1 n1 B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1",
        "XMP0 Y A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1",
        "XMP1 Y B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1",
        ".ends"]


def test_nor_stack():
    rows = nor_devices(3, 0.5)
    assert [row[:6] for row in rows] == [
        ("MN0", "n", "Y", "A", "VSS", "VSS"), ("MN1", "n", "Y", "B", "VSS", "VSS"),
        ("MN2", "n", "Y", "C", "VSS", "VSS"), ("MP0", "p", "Y", "A", "p1", "VDD"),
        ("MP1", "p", "p1", "B", "p2", "VDD"), ("MP2", "p", "p2", "C", "VDD", "VDD")]
    text = nor_spice("nor2_l0p5", 2, 0.5)
    assert text.startswith(".subckt nor2_l0p5 A B Y VDD VSS\n")
    assert "XMP0 Y A p1 VDD sg13_lv_pmos w=4u l=0.5u ng=1" in text
    assert "XMP1 p1 B VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1" in text


def test_names_and_ports():
    assert prims.nand(2).name == "nand2"
    assert prims.nor(3, 0.5).name == "nor3_l0p5"
    drawn = prims.nand(3)
    assert drawn.ports == ("A", "B", "C", "Y", "VDD", "VSS")
    assert set(drawn.pins) == set(drawn.ports)
    assert ".subckt nand3 A B C Y VDD VSS" in drawn.spice


@pytest.mark.parametrize("inputs", [1, 4, 0, True, 2.0, "2", None])
@pytest.mark.parametrize("generator", [prims.nand, prims.nor])
def test_input_count_refused(generator, inputs):
    with pytest.raises(ValueError, match="2 or 3"):
        generator(inputs)


@pytest.mark.parametrize("l, error, message", [
    (0.12, GridError, "Gat.a1"),
    (0.1325, GridError, "grid"),
    (float("nan"), ValueError, "finite"),
    (True, ValueError, "finite"),
])
def test_length_refused(l, error, message):
    with pytest.raises(error, match=message):
        prims.nor(2, l)


@pytest.mark.parametrize("l", [0.13, 0.5])
@pytest.mark.parametrize("generator, inputs", GATES)
def test_pin_columns(generator, inputs, l):
    drawn = generator(inputs, l)
    width = drawn.pins["VSS"][0][1].width
    pads = [drawn.pins[pin][0] for pin in drawn.ports[:-2]]
    assert {metal for metal, _ in pads} == {"Metal2"}
    centres = [box.cx for _, box in pads]
    assert all(abs(a - b) >= 0.51 - 1e-9 for a, b in combinations(centres, 2))
    assert all(box.x1 >= 0.105 and box.x2 <= width - 0.105 for _, box in pads)


@pytest.mark.parametrize("l", [0.13, 0.5])
@pytest.mark.parametrize("generator, inputs", GATES)
def test_row_matches_the_inverter(generator, inputs, l):
    drawn = generator(inputs, l)
    inverter = prims.inverter(2.0, 4.0, l)
    for pin in ("VSS", "VDD"):
        assert (drawn.pins[pin][0][1].y1, drawn.pins[pin][0][1].y2) == (inverter.pins[pin][0][1].y1,
                                                                        inverter.pins[pin][0][1].y2)
    for key in ("Activ", "NWell", "pSD"):
        assert [(b.y1, b.y2) for b in _boxes(drawn, key)] == [(b.y1, b.y2) for b in _boxes(inverter, key)]
    width = drawn.pins["VSS"][0][1].width
    rows = _boxes(drawn, "Activ")[1:3]
    assert min(b.x1 for b in rows) == EDGE and max(b.x2 for b in rows) == round(width - EDGE, 6)
    well = _boxes(drawn, "NWell")[0]
    assert (well.x1, well.x2) == (-0.24, round(width + 0.24, 6))
