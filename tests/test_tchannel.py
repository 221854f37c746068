import itertools
import re

import pytest

from conftest import instances
from lonbar import blocks, pdk
from lonbar.blocks.tchannel import GATES, INSIDE, OUTSIDE, PORTS, SHUNT, Switch, devices, stages


@pytest.fixture(scope="module")
def drawn():
    return blocks.tchannel()


def test_generator_and_schematic_agree(built, drawn):
    schematic = built("xschem/tchannel.spice").read_text()
    assert re.search(r"^\.subckt tchannel " + " ".join(PORTS) + r"\s*$", schematic, re.M | re.I)
    assert instances(schematic) == instances(drawn.spice)
    assert len(instances(schematic)) == len(devices()) == 44


def test_ports_labelled_on_metal(drawn):
    assert set(drawn.pins) == set(PORTS) == set(drawn.ports)
    layers = {name: shapes[0][0] for name, shapes in drawn.pins.items()}
    assert layers == {"IN": "Metal3", "OUT": "Metal3", "VCM": "Metal3", "MID": "Metal4", "S": "Metal3",
                      "SB": "Metal3", "H": "Metal3", "HB": "Metal3", "VDD": "Metal2", "VSS": "Metal2"}
    bbox = drawn.cell.bbox()
    assert (bbox.left, bbox.bottom) == (0, 0)
    assert drawn.cell.child_instances() == 0      # flat, so that no subcell label names a net
    assert [c.name for c in drawn.layout.each_cell()] == ["tchannel"]


def evaluate(inputs):
    """Logic levels of every net for the given port levels."""
    levels = dict(inputs)
    pending = list(stages())
    while pending:
        for stage in list(pending):
            _, inp, out, _ = stage
            if inp in levels:
                levels[out] = not levels[inp]
                pending.remove(stage)
    return levels


@pytest.mark.parametrize("s, h", list(itertools.product((False, True), repeat=2)))
def test_gate_polarity(s, h):
    levels = evaluate({"S": s, "SB": not s, "H": h, "HB": not h})
    assert (levels["GO"], levels["GI"], levels["GS"]) == (s, s, h)
    assert (levels["GOB"], levels["GIB"], levels["GSB"]) == (not s, not s, not h)


def depth(net):
    by_output = {out: inp for _, inp, out, _ in stages()}
    count = 0
    while net in by_output:
        net = by_output[net]
        count += 1
    return count


def test_output_side_opens_first():
    assert {gate: depth(gate) for gate in GATES} == {"GO": 2, "GOB": 2, "GI": 4, "GIB": 4, "GS": 3, "GSB": 3}


def test_signed_off_sizes():
    assert INSIDE == Switch(60.0, 120.0, 0.35, 4.0, "B")
    assert OUTSIDE == Switch(12.0, 24.0, 0.35, 4.0, True)
    assert SHUNT == Switch(4.0, 8.0, 0.13, 4.0, False)
    found = instances(blocks.tchannel().spice)
    assert "MNDAIN" not in found and "MNDBIN" in found      # no dummies on the pad side
    assert found["MNDBOUT"][4] == found["MNDAOUT"][4] == found["MNOUT"][4] / 2


def test_rows_need_one_finger_width():
    with pytest.raises(ValueError, match="same finger width"):
        blocks.tchannel(shunt=Switch(4.0, 8.0, 0.13, 2.0, False))


def test_unknown_kit_is_refused():
    with pytest.raises(pdk.KitError, match="nokit"):
        blocks.tchannel(kit="nokit")


def test_gate_nets_are_kept_for_the_block():
    drawn = blocks.tchannel()
    assert set(drawn.nets) == {"GI", "GIB", "GO", "GOB", "GS", "GSB"}
    for net, shapes in drawn.nets.items():
        metal, box = shapes[0]
        assert metal == "Metal3" and box.x1 >= 0 and box.y1 >= 0
