import math

import pytest
import sympy

from lonbar import pdk
from lonbar.prims.ratio import RatioError, ratio_plan


def exact_sides(delta):
    c, d = sympy.symbols("c d", positive=True)
    solutions = sympy.solve([c * d - (1 + delta), c + d - 2 * (1 + delta)], [c, d], dict=True)
    c_over_b, d_over_b = max((s[c], s[d]) for s in solutions)
    return float(c_over_b), float(d_over_b)


# COMPENSATED RECTANGLE

@pytest.mark.parametrize("ratio, unit_um, tol", [(3.5, 6.0, 1e-3), (4.5, 25.0, 2.5e-4)])
def test_half_delta_matches_sympy(ratio, unit_um, tol):
    plan = ratio_plan(ratio, unit_um)
    c_exact, d_exact = exact_sides(sympy.Rational(1, 2))
    assert c_exact == pytest.approx(2.366, abs=1e-3)
    assert d_exact == pytest.approx(0.634, abs=1e-3)

    c_um, d_um = plan.rect
    assert plan.units == math.floor(ratio) - 1
    assert c_um / unit_um == pytest.approx(c_exact, rel=tol)
    assert d_um / unit_um == pytest.approx(d_exact, rel=tol)
    assert c_um * d_um / unit_um**2 == pytest.approx(1.5, rel=tol)
    assert (c_um + d_um) / (2 * unit_um) == pytest.approx(1.5, rel=tol)
    assert plan.area_units == pytest.approx(ratio, rel=tol)
    assert plan.perimeter_units == pytest.approx(ratio, rel=tol)


@pytest.mark.parametrize("ratio", [3.0001, 3.9999, 1.0001, 1.5])
def test_delta_near_edges(ratio):
    plan = ratio_plan(ratio, 6.0)
    c_um, d_um = plan.rect
    assert pdk.on_grid(c_um) and pdk.on_grid(d_um)
    assert c_um >= d_um > 0
    assert c_um * d_um / 36 == pytest.approx(1 + plan.delta, rel=1e-3)
    assert (c_um + d_um) / 12 == pytest.approx(1 + plan.delta, rel=1e-3)


def test_below_two_has_no_units():
    plan = ratio_plan(1.5, 6.0)
    assert (plan.whole, plan.units) == (1, 0)
    assert plan.rect is not None


# INTEGER RATIOS

@pytest.mark.parametrize("ratio, whole", [(3, 3), (3.0, 3), (3.0000000001, 3), (1, 1), (0.9999999999, 1)])
def test_integer_ratio(ratio, whole):
    plan = ratio_plan(ratio, 6.0)
    assert (plan.whole, plan.units, plan.delta, plan.rect) == (whole, whole, 0.0, None)
    assert plan.area_units == plan.perimeter_units == whole


# REFUSED INPUT

@pytest.mark.parametrize(
    "ratio, unit_um, match",
    [
        (0.999, 6.0, "at least 1"),
        (math.nan, 6.0, "finite"),
        (math.inf, 6.0, "finite"),
        (3.5, math.nan, "above 0"),
        (3.5, -6.0, "above 0"),
        (3.5, 0.0, "above 0"),
        (3.5, math.inf, "finite"),
        (3.5, 6.001, "grid"),
    ],
)
def test_bad_values(ratio, unit_um, match):
    with pytest.raises(RatioError, match=match):
        ratio_plan(ratio, unit_um)


@pytest.mark.parametrize(
    "ratio, unit_um, match",
    [
        ("4.5", 6.0, "ratio must be a real number"),
        (3.5, "6", "unit_um must be a real number"),
        (True, 6.0, "bool"),
        (3.5, True, "bool"),
    ],
)
def test_bad_types(ratio, unit_um, match):
    with pytest.raises(TypeError, match=match):
        ratio_plan(ratio, unit_um)


def test_missing_argument():
    with pytest.raises(TypeError, match="unit_um"):
        ratio_plan(3.5)


def test_unknown_kit():
    with pytest.raises(pdk.KitError, match="ihp-sg13g2"):
        pdk.check_kit("nokit")
