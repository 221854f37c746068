import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "study"))
import amux4_rails as rails  # noqa: E402

RES_EXT = """scale 1000 1 0.5
rnode "VDD" 0 1.0 0 0 0
rnode "VDD.n0" 0 1.0 200 0 0
rnode "VDD.n1" 0 1.0 400 600 0
rnode "VSS.n0" 0 1.0 0 0 0
"""
# P to A 1 Ohm, then two 2 Ohm resistors in parallel from A to B: 1 Ohm and 2 Ohm by hand
NETWORK = [("VDD", "VDD.n0", 1.0), ("VDD.n0", "VDD.n1", 2.0), ("VDD.n1", "VDD.n0", 2.0)]


def test_nodes_in_um():
    nodes = rails.read_nodes(RES_EXT, "VDD")
    assert nodes == {"VDD": (0.0, 0.0), "VDD.n0": (1.0, 0.0), "VDD.n1": (2.0, 3.0)}


@pytest.mark.parametrize("text, message", [
    (RES_EXT.replace("scale 1000 1 0.5\n", ""), "no scale line"),
    (RES_EXT.replace('rnode "VDD.n1" 0 1.0 400 600 0', 'rnode "VDD.n1" 0 1.0 400'), "unread rnode line"),
    (RES_EXT.replace('rnode "VDD" 0 1.0 0 0 0\n', ""), "no node VDD"),
])
def test_garbled_nodes_fail(text, message):
    with pytest.raises(rails.RailError, match=message):
        rails.read_nodes(text, "VDD")


def test_resistors_of_one_net():
    text = "R1 VDD VDD.n0 1\nR2 VDD.n0 VDD.n1 2\nR3 VSS VSS.n0 5\nC1 VDD VSS 1f\n"
    assert rails.read_resistors(text, "VDD") == [("VDD", "VDD.n0", 1.0), ("VDD.n0", "VDD.n1", 2.0)]


@pytest.mark.parametrize("text, message", [
    ("R1 VDD VSS.n0 1\n", "from VDD to another net"),
    ("R1 VDD VDD.n0\n", "unread resistor line"),
    ("R1 VDD VDD.n0 -1\n", "resistor of -1.0 Ohm"),
    ("C1 VDD VSS 1f\n", "no resistor of VDD"),
])
def test_garbled_resistors_fail(text, message):
    with pytest.raises(rails.RailError, match=message):
        rails.read_resistors(text, "VDD")


def test_resistance_against_hand_figures():
    ohms = rails.resistances(NETWORK, "VDD", ["VDD.n1", "VDD.n0", "VDD"])
    assert ohms == pytest.approx({"VDD.n1": 2.0, "VDD.n0": 1.0, "VDD": 0.0})


def test_unreached_target_fails():
    with pytest.raises(rails.RailError, match="no resistive path from VDD to VDD.n9"):
        rails.resistances(NETWORK + [("VDD.n8", "VDD.n9", 1.0)], "VDD", ["VDD.n9"])


@pytest.mark.parametrize("order", [("VDD.n0", "VDD.n1"), ("VDD.n1", "VDD.n0")])
def test_nearest_node_in_either_order(order):
    nodes = {name: {"VDD.n0": (1.0, 0.0), "VDD.n1": (2.0, 3.0)}[name] for name in order}
    assert rails.nearest(nodes, (1.9, 2.9))[0] == "VDD.n1"
    assert rails.nearest(nodes, (1.1, 0.0)) == ("VDD.n0", pytest.approx(0.1))


RAIL_MISS = ("lonbar:miss:rail_resistance: the supply grid measures about 10 Ohm from the ports to the channel "
             "and control rails, against less than 1 Ohm")


@pytest.mark.xfail(reason=RAIL_MISS, strict=False)
def test_supply_grid_below_one_ohm(built, tmp_path):
    built("gds/amux4.gds")
    assert rails.main(["--out", str(tmp_path)]) == 0
