import math

import klayout.db as kdb
import pytest

from lonbar.draw import Canvas, GridError
from lonbar.mos import (CNT, CNT_ACT_ENC, MAX_FINGERS, MAX_L, MAX_WIDTH, NW_PACT_ENC, SD_END, SD_MID, check_size,
                        draw_mos, mos_length, spice_line)


def region(canvas, key):
    return kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer_index(key)))


def test_device_geometry():
    canvas = Canvas.new("pmos")
    mos = draw_mos(canvas, "p", 10.0, 0.35, 2, 0.0, 0.0, gate_side="top")
    assert mos.active.width == pytest.approx(2 * SD_END + 2 * 0.35 + SD_MID)
    assert mos.active.width == pytest.approx(mos_length(0.35, 2))
    assert mos.finger == 5.0
    assert len(mos.strips) == 3 and len(mos.gates) == 2
    assert mos.bar.y1 > mos.active.y2

    dbu = canvas.layout.dbu
    gates = region(canvas, "GatPoly") & region(canvas, "Activ")
    assert gates.count() == 2
    assert gates.area() * dbu ** 2 == pytest.approx(2 * 5.0 * 0.35)
    well = region(canvas, "NWell").bbox()
    assert well.left * dbu == pytest.approx(-NW_PACT_ENC)
    assert not region(canvas, "Activ").inside(region(canvas, "pSD")).is_empty()

    contacts = region(canvas, "Cont")
    per_column = math.floor((5.0 - 2 * CNT_ACT_ENC + 0.18) / (CNT + 0.18))
    assert contacts.count() >= 3 * per_column


def test_shared_well_left_to_the_row():
    canvas = Canvas.new("pmos_row")
    draw_mos(canvas, "p", 10.0, 0.35, 2, 0.0, 0.0, gate_side="top", well=False)
    assert region(canvas, "NWell").is_empty()


def test_nmos_has_no_implant_or_well():
    canvas = Canvas.new("nmos")
    draw_mos(canvas, "n", 4.0, 0.13, 1, 0.0, 0.0)
    assert region(canvas, "pSD").is_empty() and region(canvas, "NWell").is_empty()
    assert region(canvas, "Metal1").area() * canvas.layout.dbu ** 2 >= 0.09


@pytest.mark.parametrize("kind, w, l, nf, error, message", [
    ("x", 1.0, 0.13, 1, ValueError, "kind"),
    ("n", math.inf, 0.13, 1, ValueError, "finite"),
    ("n", 1.0, 0.13, 0, ValueError, "at least 1"),
    ("n", 1.0, 0.13, 1.0, ValueError, "whole number"),
    ("n", 1.0, 0.125, 1, GridError, "Gat.a1"),
    ("n", 0.29, 0.13, 1, GridError, "contact"),
    ("n", 1.003, 0.13, 1, GridError, "grid"),
])
def test_bad_device_refused(kind, w, l, nf, error, message):
    with pytest.raises(error, match=message):
        check_size(kind, w, l, nf)


# LARGEST SIZES
@pytest.mark.parametrize("w, l, nf, message", [
    (MAX_WIDTH + 0.005, 0.13, 100, "w = 500.005 um is above the largest device width, 500 um"),
    (1e6, 0.13, 1, "largest device width, 500 um"),
    (101.0, 0.13, MAX_FINGERS + 1, "101 fingers are above the largest finger count, 100 per device"),
    (10.0, MAX_L + 0.005, 1, "l = 10.005 um is above the largest gate length, 10 um"),
])
def test_size_past_the_largest_refused(w, l, nf, message):
    with pytest.raises(ValueError, match=message):
        check_size("n", w, l, nf)


def test_largest_sizes_accepted():
    assert check_size("n", MAX_WIDTH, 0.13, MAX_FINGERS) == 5.0
    assert check_size("p", 10.0, MAX_L, 1) == 10.0


def test_device_named_in_refusal():
    with pytest.raises(ValueError, match=r"^MN \(wn\): w = 1e\+06 um"):
        check_size("n", 1e6, 0.13, 1, device="MN (wn)")


def test_smallest_device_accepted():
    assert check_size("p", 0.30, 0.13, 1) == 0.30
    assert spice_line("M1", "p", "d", "g", "s", "b", 0.3, 0.13, 1) == "XM1 d g s b sg13_lv_pmos w=0.3u l=0.13u ng=1"


def test_staggered_columns_face_away():
    canvas = Canvas.new("stagger")
    mos = draw_mos(canvas, "n", 12.0, 0.35, 3, 0.0, 0.0, stagger=1.6)
    top, bottom = 4.0 - CNT_ACT_ENC, CNT_ACT_ENC
    for index, strip in enumerate(mos.strips):
        if index % 2 == 0:
            assert strip.y2 == pytest.approx(top + 0.05) and strip.y1 == pytest.approx(top - 1.6 - 0.05)
        else:
            assert strip.y1 == pytest.approx(bottom - 0.05) and strip.y2 == pytest.approx(bottom + 1.6 + 0.05)
    even, odd = mos.strips[0], mos.strips[1]
    assert odd.y2 < even.y1           # no drain metal beside source metal


@pytest.mark.parametrize("stagger", [0.155, 3.865, 1.602])
def test_stagger_refused(stagger):
    with pytest.raises(GridError, match="stagger"):
        draw_mos(Canvas.new("stagger"), "n", 12.0, 0.35, 3, 0.0, 0.0, stagger=stagger)


@pytest.mark.parametrize("stagger", [0.16, 3.86])
def test_stagger_limits_accepted(stagger):
    draw_mos(Canvas.new("stagger"), "n", 12.0, 0.35, 3, 0.0, 0.0, stagger=stagger)
