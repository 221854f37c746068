import sys

import klayout.db as kdb
import pytest

from conftest import ROOT
from test_review_cases import pending_reason
from lonbar import blocks, pdk, supply
from lonbar.draw import Box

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


# A rail 0.8 um wide from x = 0 to 10 um at y = 5, its end taken at x = 9.8, a neck to a landing at x = 11.0
END = supply.RailEnd((9.8, 5.0), Box(0.0, 4.6, 10.0, 5.4), "right",
                     (supply.Run("Metal2", Box(9.8, 4.6, 11.0, 5.4), "x"),))
END_NODES = {"VDD.n1": (9.8, 5.0), "VDD.n2": (9.8, 5.0), "VDD.n3": (10.4, 5.0), "VDD.n4": (8.0, 5.0),
             "VDD.n5": (2.0, 5.0), "VDD.n6": (9.8, 6.0), "VDD.n7": (11.5, 5.0)}


def test_candidates_on_the_neck_and_behind_the_end():
    found = rails.on_rail(END_NODES, END, supply.parse(TECH))
    assert set(found) == {"VDD.n1", "VDD.n2", "VDD.n3", "VDD.n4"}
    # n3 is 0.6 um along the 1.2 um neck: half of 0.088 Ohm x 1.2 / 0.8
    assert found["VDD.n3"] == pytest.approx((0.6, 0.066))
    assert found["VDD.n4"] == pytest.approx((1.8, 0.0))


def test_table_takes_the_lowest_candidate():
    res = "scale 1000 1 0.5\n" + "".join(f'rnode "{name}" 0 1.0 {round(x * 200)} {round(y * 200)} 0\n'
                                         for name, (x, y) in dict(END_NODES, VDD=(11.5, 5.0)).items())
    # n1 is the Metal1 side, 9 Ohm below n2 on the rail's Via1; n3 reads 0.25 + 0.066 Ohm, n2 0.27 Ohm
    spice = ("R1 VDD VDD.n3 0.25\nR2 VDD.n3 VDD.n2 0.02\nR3 VDD.n2 VDD.n1 9\nR4 VDD.n2 VDD.n4 0.5\n"
             "R5 VDD.n4 VDD.n5 0.3\nR6 VDD VDD.n6 1\nR7 VDD VDD.n7 1\n")
    rows = rails.table({"ch0.VDD": END}, spice, res, supply.parse(TECH))
    assert rows == [("ch0", "VDD", "VDD.n2", 0.0, 0.0, pytest.approx(0.27), pytest.approx(0.132))]


def test_rail_end_with_no_node_fails():
    res = 'scale 1000 1 0.5\nrnode "VDD" 0 1.0 0 0 0\nrnode "VDD.n1" 0 1.0 200 200 0\n'
    with pytest.raises(rails.RailError, match="no VDD node on the neck of ch0.VDD or on its rail within 2.0 um"):
        rails.table({"ch0.VDD": END}, "R1 VDD VDD.n1 1\n", res, supply.parse(TECH))


# HAND SUM
TECH = """tech
  format 35
  ihp-sg13g2
end

extract
 style ngspice variants (),(lvs),(hrhc)
 cscale 1

variants (),(lvs)
 resist (allm1)/metal1           110
 resist (allm2)/metal2            88
 resist (allm3)/metal3            88
 resist (allm4)/metal4            88
 resist (allm5)/metal5            88
 resist (allm6)/metal6            18
 resist (allm7)/metal7            11
 contact via1           9000
 contact via2           9000
 contact via3           9000
 contact via4           9000
 contact via5           2200
 contact via6           1100

variants (hrhc)
 resist (allm2)/metal2           103
 contact via2          20000

variants *
 resist blocktypes     None
end
"""

# One landing by hand: three by three cuts of Via2, Via3 and Via4 at 9 Ohm each, so 1 Ohm a layer and 3 Ohm in
# all, then four TopVia1 cuts of 2.2 Ohm in parallel, 0.55 Ohm, 3.55 Ohm from Metal2 to TopMetal1. A Metal2 neck
# 0.8 um wide and 1.0 um long at 88 mOhm a square adds 0.11 Ohm.
HAND_STACK = supply.Stack(Box(0, 0, 1.11, 1.11), (("Via2", 9), ("Via3", 9), ("Via4", 9), ("TopVia1", 4)))
HAND_NECK = supply.Run("Metal2", Box(0, 0, 1.0, 0.8), "x")


def test_values_of_the_typical_variant():
    values = supply.parse(TECH)
    assert values.sheet["Metal2"] == pytest.approx(0.088)
    assert values.sheet["TopMetal2"] == pytest.approx(0.011)
    assert values.cut["Via2"] == pytest.approx(9.0)
    assert values.cut["TopVia2"] == pytest.approx(1.1)


def test_one_landing_against_the_hand_figure():
    values = supply.parse(TECH)
    assert HAND_STACK.ohms(values) == pytest.approx(3.55)
    assert HAND_NECK.ohms(values) == pytest.approx(0.11)
    assert supply.path_ohms((HAND_NECK, HAND_STACK), values) == pytest.approx(3.66)
    assert supply.parts((HAND_NECK, HAND_STACK), values) == pytest.approx((0.11, 3.0, 0.55))


@pytest.mark.parametrize("text, message", [
    (TECH.replace(" contact via5           2200\n", ""), r"no via value for TopVia1 \(via5\)"),
    (TECH.replace(" resist (allm6)/metal6            18\n", ""), r"no sheet value for TopMetal1 \(allm6\)"),
    (TECH.replace("contact via2           9000", "contact via2           9k00"), "unread contact line"),
    (TECH.replace("resist (allm3)/metal3            88", "resist (allm3) metal3 88"), "unread resist line"),
    (TECH.replace("contact via4           9000", "contact via4           0"), "via value of Via4"),
    (TECH.replace("contact via1           9000", "contact via1 9000\n contact via1 9000"), "via1 is given twice"),
    (TECH.replace("variants (),(lvs)", "variants (lvs)"), r"no variants block for \(\)"),
    (TECH.replace("extract\n", "extraction\n"), "0 extract sections"),
])
def test_missing_or_garbled_values_fail(text, message):
    with pytest.raises(supply.SupplyError, match=message):
        supply.parse(text)


def test_included_file_is_read(tmp_path):
    (tmp_path / "kit.tech").write_text("tech\nend\n\ninclude kit-extract\n")
    (tmp_path / "kit-extract.tech").write_text(TECH[TECH.index("extract"):])
    assert supply.parse(supply.read_tech(tmp_path / "kit.tech")).cut["TopVia1"] == pytest.approx(2.2)
    (tmp_path / "kit-extract.tech").unlink()
    with pytest.raises(supply.SupplyError, match="includes .*kit-extract.tech, which cannot be read"):
        supply.read_tech(tmp_path / "kit.tech")


def test_kit_values_read():
    values = supply.kit_values()
    assert set(values.sheet) == set(supply.SHEETS) and set(values.cut) == set(supply.CUTS)


@pytest.mark.parametrize("item, message", [
    (supply.Stack(Box(0, 0, 1, 1), (("Via2", 0),)), "has 0 cuts"),
    (supply.Stack(Box(0, 0, 1, 1), (("Via2", 2.5),)), "has 2.5 cuts"),
    (supply.Run("Metal2", Box(0, 0, 1, 0), "x"), "has no width"),
    (supply.Run("Metal2", Box(0, 0, 1, 1), "z"), "along 'z'"),
])
def test_bad_path_items_fail(item, message):
    with pytest.raises(supply.SupplyError, match=message):
        item.ohms(supply.parse(TECH))


# AMUX4 BY HAND
@pytest.fixture(scope="module")
def amux4():
    return blocks.amux()


def region(drawn, key):
    return kdb.Region(drawn.cell.begin_shapes_rec(drawn.layout.find_layer(*pdk.layer(key)))).merged()


def test_every_rail_end_below_one_ohm_by_hand(amux4):
    values = supply.kit_values()
    assert len(amux4.supply) == 22
    worst = max(supply.path_ohms(end.path, values) for end in amux4.supply.values())
    assert worst < rails.LIMIT_OHM


def test_hand_sum_follows_drawn_metal(amux4):
    layers = {}
    for key, end in amux4.supply.items():
        for item in end.path:
            if isinstance(item, supply.Run):
                metal = layers.setdefault(item.layer, region(amux4, item.layer))
                assert (kdb.Region(item.box.to_dbu()) - metal).is_empty(), (key, item)
            else:
                for via, count in item.cuts:
                    cuts = layers.setdefault(via, region(amux4, via))
                    assert cuts.inside(kdb.Region(item.box.to_dbu())).count() == count, (key, via)


def test_supply_grid_below_one_ohm(root, built, tmp_path):
    with pytest.raises(AssertionError):
        pending_reason(root, "lonbar:miss:rail_resistance")
    built("gds/amux4.gds")
    assert rails.main(["--out", str(tmp_path)]) == 0
