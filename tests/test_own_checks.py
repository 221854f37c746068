import math

import pytest

from cases import own_checks as cases
from conftest import ROOT
from lonbar import pdk
from lonbar.rules import __main__ as rules, latchup, widemetal
from lonbar.rings import read_layout


def measure(tmp_path, name, module):
    path = cases.write(tmp_path, name)
    layout, top = read_layout(path, name)
    return module.measure(name, layout, top, path)


def margin(tmp_path, name, rule):
    return next(figure for figure in measure(tmp_path, name, widemetal) if figure.rule == rule)


# LU.B
@pytest.mark.parametrize("name, worst, passed", [
    ("lub_19995", 19.995, True),
    ("lub_20005", 20.005, False),
])
def test_distance_either_side_of_the_limit(tmp_path, name, worst, passed):
    figure = measure(tmp_path, name, latchup)
    assert figure.worst == pytest.approx(worst, abs=0.002)
    assert figure.passed is passed
    assert ("pass" if passed else "FAIL") in figure.line()


@pytest.mark.parametrize("name, x", [("lub_far_right", 16.0), ("lub_far_left", -15.0)])
def test_farther_area_is_the_worst_in_either_order(tmp_path, name, x):
    figure = measure(tmp_path, name, latchup)
    assert figure.worst == pytest.approx(15.0, abs=0.002)
    assert figure.where[0] == pytest.approx(x, abs=0.01)


def test_diagonal_distance_against_hand_measurement(tmp_path):
    figure = measure(tmp_path, "lub_diagonal", latchup)
    assert figure.worst == pytest.approx(math.hypot(9.0 - 1.0, 8.0 - 1.0), abs=0.002)    # 10.630 um
    assert figure.where == pytest.approx((9.0, 8.0), abs=0.01)


def test_nplus_inside_an_nwell_is_not_counted(tmp_path):
    figure = measure(tmp_path, "lub_in_nwell", latchup)
    assert figure.worst is None and figure.passed


@pytest.mark.parametrize("name, message", [
    ("lub_no_tie", "no substrate tie"),
    ("lub_no_psd", "no pSD layer"),
])
def test_latchup_cannot_check(tmp_path, name, message):
    lines, passed = rules.check(name, cases.write(tmp_path, name))
    assert not passed and any(message in line for line in lines)


# WIDE METAL
@pytest.mark.parametrize("name, rule, worst", [
    ("m1_215", "M1.e", -0.005),
    ("m1_225", "M1.e", +0.005),
    ("m2_235", "M2.e", -0.005),
    ("m2_245", "M2.e", +0.005),
    ("m2_run_1005", "M2.e", -0.005),
    ("m2_width_395", "M2.e", -0.005),
    ("m5_235", "M5.e", -0.005),
    ("m3_f_595", "M3.f", -0.005),
    ("m3_f_605", "M3.f", +0.005),
    ("tm2_4995", "TM2.bR", -0.005),
    ("tm2_5005", "TM2.bR", +0.005),
])
def test_margin_either_side_of_the_limit(tmp_path, name, rule, worst):
    figure = margin(tmp_path, name, rule)
    assert figure.worst == pytest.approx(worst, abs=1e-6)
    assert figure.passed is (worst > 0)


@pytest.mark.parametrize("name, rule", [
    ("m1_narrow", "M1.e"),          # 0.30 um is not wider than 0.30 um
    ("m2_run_0995", "M2.e"),
    ("m2_width_390", "M2.e"),
    ("m3_f_width_10", "M3.f"),
    ("m3_f_run_10", "M3.f"),
    ("tm2_run_50", "TM2.bR"),
    ("tm2_width_5", "TM2.bR"),
    ("tm2_inductor", "TM2.bR"),
])
def test_rule_does_not_apply_at_its_corner(tmp_path, name, rule):
    figure = margin(tmp_path, name, rule)
    assert figure.worst is None and figure.passed


@pytest.mark.parametrize("name, y", [("wide_near_above", 0.625), ("wide_near_below", -0.125)])
def test_nearest_neighbour_is_the_worst_in_either_order(tmp_path, name, y):
    figure = margin(tmp_path, name, "M2.e")
    assert figure.worst == pytest.approx(0.25 - 0.24, abs=1e-6)
    assert figure.where[1] == pytest.approx(y, abs=1e-6)


def test_margin_against_hand_measurement(tmp_path):
    figure = margin(tmp_path, "wide_hand", "M2.e")
    assert figure.worst == pytest.approx(0.30 - 0.24, abs=1e-6)
    assert figure.where == pytest.approx((1.5, 0.65), abs=1e-6)


def test_cell_without_metal1_cannot_be_checked(tmp_path):
    lines, passed = rules.check("no_metal1", cases.write(tmp_path, "no_metal1"))
    assert not passed and any("widemetal cannot check" in line and "no Metal1 layer" in line for line in lines)


# FILES AND KIT
def test_missing_gds_fails(tmp_path):
    lines, passed = rules.check("absent", tmp_path / "absent.gds")
    assert not passed and "absent.gds is missing" in lines[0]


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40)
    lines, passed = rules.check("garbled", path)
    assert not passed and "cannot" in lines[0]


def test_text_file_fails(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    lines, passed = rules.check("text", path)
    assert not passed and "not a GDS stream" in lines[0]


def test_missing_rule_value_fails(tmp_path, monkeypatch):
    table = dict(pdk.drc_rules())
    del table["Mn_e_cr"]
    monkeypatch.setattr(pdk, "drc_rules", lambda name=pdk.DEFAULT_KIT: table)
    lines, passed = rules.check("m2_235", cases.write(tmp_path, "m2_235"))
    assert not passed and any("rule Mn_e_cr is not a number" in line for line in lines)


def test_missing_layer_in_the_kit_table_fails(tmp_path, monkeypatch):
    real = pdk.layer

    def layer(key, name=pdk.DEFAULT_KIT):
        if key.startswith("nSD"):
            raise pdk.KitError(f"layer {key} is not in the layer table of {name}")
        return real(key, name)

    path = cases.write(tmp_path, "lub_19995")
    monkeypatch.setattr(pdk, "layer", layer)
    lines, passed = rules.check("lub_19995", path)
    assert not passed and any("nSD.block" in line for line in lines)


def test_every_listed_cell_measured(built, capsys):
    configs = [str(ROOT / "signoff" / name) for name in ("amux4.toml", "prims.toml")]
    status = rules.main(configs)
    out = capsys.readouterr().out
    for cell in ("tgate", "cap_ratio45", "tchannel", "nonoverlap", "apad", "select", "vcm_ref", "cap_ratio3"):
        assert f"LU.b {cell}:" in out and f"M2.e {cell}:" in out and f"TM2.bR {cell}:" in out
    assert out.rstrip().endswith("rules: PASS") and status == 0
