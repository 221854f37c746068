import pytest

from lonbar import prims
from lonbar.draw import GridError
from lonbar.prims.logic import inverter_devices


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


@pytest.mark.parametrize("options, error, message", [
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
