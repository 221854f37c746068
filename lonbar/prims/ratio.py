"""Capacitor ratios built from square unit capacitors and one compensating rectangle."""

import math
import numbers
from dataclasses import dataclass

from .. import pdk

INTEGER_REL_TOL = 1e-9  # ratios this close to an integer are float noise and taken as that integer


class RatioError(ValueError):
    pass


@dataclass(frozen=True)
class RatioPlan:
    ratio: float
    unit_um: float
    whole: int
    delta: float
    units: int  # plain unit squares in C2
    rect: tuple | None = None  # (c_um, d_um) with c >= d, or None for an integer ratio

    @property
    def area_units(self):
        """Drawn area of C2 over the area of one unit, from the snapped sides."""
        area = self.units * self.unit_um**2
        if self.rect:
            area += self.rect[0] * self.rect[1]
        return area / self.unit_um**2

    @property
    def perimeter_units(self):
        """Drawn perimeter of C2 over the perimeter of one unit, from the snapped sides."""
        perimeter = self.units * 4 * self.unit_um
        if self.rect:
            perimeter += 2 * (self.rect[0] + self.rect[1])
        return perimeter / (4 * self.unit_um)


def _real(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TypeError(f"{name} must be a real number, got {type(value).__name__} {value!r}")
    return float(value)


def ratio_plan(ratio, unit_um):
    ratio = _real("ratio", ratio)
    unit_um = _real("unit_um", unit_um)

    # UNIT SIDE
    if not math.isfinite(unit_um) or unit_um <= 0:
        raise RatioError(f"unit_um must be a finite length above 0 um, got {unit_um}")
    if not pdk.on_grid(unit_um):
        raise RatioError(f"unit_um {unit_um} um is off the {pdk.GRID_UM * 1000:.0f} nm grid")
    unit_um = pdk.snap(unit_um)

    # SPLIT INTO K + DELTA
    if not math.isfinite(ratio):
        raise RatioError(f"ratio must be a finite number of at least 1, got {ratio}")
    nearest = round(ratio)
    if math.isclose(ratio, nearest, rel_tol=INTEGER_REL_TOL):
        ratio = float(nearest)
    if ratio < 1:
        raise RatioError(f"ratio C2/C1 must be at least 1, got {ratio}")
    whole = math.floor(ratio)
    delta = ratio - whole

    # INTEGER RATIO
    if delta == 0:
        return RatioPlan(ratio, unit_um, whole, 0.0, whole)

    # COMPENSATING RECTANGLE
    # Keep the rectangle even when delta is so small that it snaps to a plain unit.
    # The grid then sets the achieved ratio, which area_units reports.
    root = math.sqrt(delta * delta + delta)
    c_um = pdk.snap(unit_um * (1 + delta + root))
    d_um = pdk.snap(unit_um * (1 + delta - root))
    return RatioPlan(ratio, unit_um, whole, delta, whole - 1, (c_um, d_um))
