import math
import re

import klayout.db as kdb
import pytest

from lonbar import pdk, prims
from lonbar.draw import Box, Canvas, GridError

from conftest import run


def test_unknown_kit_refused_in_python():
    with pytest.raises(pdk.KitError, match="ihp-sg13g2"):
        pdk.check_kit("nokit")
    with pytest.raises(pdk.KitError, match="ihp-sg13g2"):
        prims.tgate(kit="nokit")
    with pytest.raises(pdk.KitError):
        pdk.check_kit(None)


def test_unknown_kit_refused_by_make():
    result = run(["make", "PDK=nokit", "tgate"])
    assert result.returncode != 0
    assert "unknown PDK 'nokit'" in result.stderr and "ihp-sg13g2" in result.stderr


def test_unknown_kit_refused_by_build(tmp_path):
    result = run(["python3", "-m", "lonbar.build", "--pdk", "nokit", "--out", str(tmp_path), "tgate"])
    assert result.returncode == 2
    assert "ihp-sg13g2" in result.stderr
    assert not any(tmp_path.iterdir())


def test_environment_pdk_does_not_select_the_kit():
    result = run(["make", "-n", "-B", "build/gds/tgate.gds"], env={"PDK": "nokit"})
    assert result.returncode == 0, result.stderr
    assert "--pdk ihp-sg13g2" in result.stdout


def test_layers_match_the_kit_stream_map():
    stream_map = (pdk.kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.map").read_text()
    for name in ("Metal1", "Metal2", "Metal3", "TopMetal1"):
        match = re.search(rf"^{name}\s+NET\S*\s+(\d+)\s+(\d+)", stream_map, re.M)
        assert match, name
        assert pdk.layer(name) == (int(match.group(1)), int(match.group(2)))
    assert pdk.layer("Activ") == (1, 0)
    assert pdk.layer("Metal1.pin")[0] == pdk.layer("Metal1")[0]


def test_missing_layer_and_table_refused(tmp_path, monkeypatch):
    with pytest.raises(pdk.KitError, match="not in the layer table"):
        pdk.layer("Unobtainium")

    garbled = tmp_path / "garbled.lyp"
    garbled.write_text("<layer-properties><properties><name>junk</name></properties>")
    monkeypatch.setattr(pdk, "layer_table_path", lambda name=pdk.DEFAULT_KIT: garbled)
    pdk.layer_table.cache_clear()
    try:
        with pytest.raises(pdk.KitError, match="no Activ or Metal1"):
            pdk.layer_table()
        monkeypatch.setattr(pdk, "layer_table_path", lambda name=pdk.DEFAULT_KIT: tmp_path / "absent.lyp")
        pdk.layer_table.cache_clear()
        with pytest.raises(pdk.KitError, match="missing"):
            pdk.layer_table()
    finally:
        pdk.layer_table.cache_clear()


def test_pdk_root_unset_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.KitError, match="PDK_ROOT"):
        pdk.kit_root()


def test_off_grid_coordinates_refused():
    canvas = Canvas.new("grid")
    canvas.box("Metal1", 0, 0, 1.0, 0.5)
    with pytest.raises(GridError, match="grid"):
        canvas.box("Metal1", 0, 0, 1.002, 0.5)
    with pytest.raises(GridError, match="not a number"):
        canvas.box("Metal1", 0, 0, math.nan, 0.5)


def drawn_shapes(canvas):
    return sorted((canvas.layout.get_info(index).to_s(), str(shape))
                  for index in canvas.layout.layer_indexes() for shape in canvas.cell.shapes(index).each())


@pytest.mark.parametrize("name, box", [("Via1", kdb.Box(0, 0, 190, 190)), ("Via2", kdb.Box(-1000, 200, 300, 1010)),
                                       ("Via4", kdb.Box(5, 5, 1255, 605)), ("TopVia1", kdb.Box(0, 0, 2100, 1260)),
                                       ("TopVia2", kdb.Box(-3000, 0, 3000, 4000))])
def test_via_in_database_units_draws_as_in_um(name, box):
    in_um, in_dbu = Canvas.new("um"), Canvas.new("dbu")
    count = in_um.via(name, Box.from_dbu(box))
    assert in_dbu.via_shape(name, box) == count
    assert drawn_shapes(in_dbu) == drawn_shapes(in_um)

    in_um, in_dbu = Canvas.new("um"), Canvas.new("dbu")
    in_um.via_at(name, box.left * pdk.DBU_UM, box.top * pdk.DBU_UM)
    in_dbu.via_point(name, kdb.Point(box.left, box.top))
    assert drawn_shapes(in_dbu) == drawn_shapes(in_um)


def test_pin_in_database_units_stored_in_um():
    in_um, in_dbu = Canvas.new("um"), Canvas.new("dbu")
    in_um.pin("Metal2", "A", Box(0.1, 0.2, 1.1, 0.5))
    in_dbu.pin_shape("Metal2", "A", kdb.Box(100, 200, 1100, 500))
    assert drawn_shapes(in_dbu) == drawn_shapes(in_um)
    assert in_dbu.pins == in_um.pins == {"A": [("Metal2", Box(0.1, 0.2, 1.1, 0.5))]}


def test_off_grid_database_units_refused():
    canvas = Canvas.new("grid")
    with pytest.raises(GridError, match="grid"):
        canvas.shape("Metal1", kdb.Box(0, 0, 1002, 500))
    with pytest.raises(GridError, match="grid"):
        canvas.via_shape("Via1", kdb.Box(0, 0, 192, 190))
    with pytest.raises(GridError, match="grid"):
        canvas.via_point("Via1", kdb.Point(2, 0))
    with pytest.raises(GridError, match="no Via1 fits in 0.185 x 0.19 um"):
        canvas.via_shape("Via1", kdb.Box(0, 0, 185, 190))


def test_every_tgate_coordinate_on_grid():
    drawn = prims.tgate()
    step = round(pdk.GRID_UM / drawn.layout.dbu)
    count = 0
    for index in drawn.layout.layer_indexes():
        for shape in drawn.cell.shapes(index).each():
            if shape.is_text():
                points = [shape.text_trans.disp]
            else:
                points = list(shape.polygon.each_point_hull())
            for point in points:
                assert point.x % step == 0 and point.y % step == 0, (point, shape)
                count += 1
    assert count > 1000
    assert drawn.layout.dbu == pytest.approx(0.001)


@pytest.mark.parametrize("value, text", [(0.16 + 2 * 0.07, "0.30"), (1.2, "1.20"), (0.205, "0.205"), (500.0, "500.00"),
                                         (0.005, "0.005")])
def test_rule_value_text(value, text):
    assert pdk.um(value) == text
