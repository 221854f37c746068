"""Spacing beside wide metal: M1.e, M1.f, Mn.e, Mn.f and TM2.bR, measured as a margin."""

from dataclasses import dataclass

import klayout.db as kdb

from .. import pdk
from ..rings import CannotCheck


@dataclass(frozen=True)
class Rule:
    name: str             # M2.e
    layer: str            # Metal2
    key: str              # deck key of the space; key_w is the width and key_cr the run


RULES = (
    Rule("M1.e", "Metal1", "M1_e"),
    Rule("M1.f", "Metal1", "M1_f"),
    *(Rule(f"M{n}.e", f"Metal{n}", "Mn_e") for n in range(2, 6)),
    *(Rule(f"M{n}.f", f"Metal{n}", "Mn_f") for n in range(2, 6)),
    Rule("TM2.bR", "TopMetal2", "TM2_bR"),
)
NEEDED = ("Metal1",)      # every cell has pins on it, so a GDS without it is not a cell
INDUCTOR = "IND"          # the deck leaves TopMetal2 inside an inductor out of TM2.bR


@dataclass
class Margin:
    cell: str
    rule: str
    space: float          # um
    width: float          # um, wider than this
    run: float            # um, over a run longer than this
    window: float         # um beyond the space within which pairs are looked for
    worst: float = None   # um, measured space minus the rule's; None where no pair lies in the window
    where: tuple = None

    @property
    def passed(self):
        return self.worst is None or self.worst >= -1e-9

    def line(self):
        head = f"{self.rule} {self.cell}: "
        condition = f"space {pdk.um(self.space)} um beside wider than {pdk.um(self.width)} um over more than " \
                    f"{pdk.um(self.run)} um"
        if self.worst is None:
            return head + f"no pair within {pdk.um(self.space + self.window)} um, {condition}, pass"
        x, y = self.where
        verdict = "pass" if self.passed else "FAIL"
        return head + f"worst margin {self.worst:+.3f} um at ({x:.3f}, {y:.3f}), {condition}, {verdict}"


def metal(layout, top, key, kit):
    number, datatype = pdk.layer(key, kit)
    index = layout.find_layer(number, datatype)
    return None if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()


def measure_rule(cell, rule, shapes, dbu, kit=pdk.DEFAULT_KIT):
    space, width, run = (pdk.rule(rule.key + suffix, kit) for suffix in ("", "_w", "_cr"))
    figure = Margin(cell, rule.name, space, width, run, window=space)
    if shapes is None or shapes.is_empty():
        return figure
    half = round(width / 2 / dbu)
    wide = shapes.sized(-half).sized(half)
    if wide.is_empty():
        return figure
    # as the deck: a run must pass the rule's by one database unit
    pairs = shapes.separation_check(wide, round((space + figure.window) / dbu), False, kdb.Region.Euclidian, None,
                                    round(run / dbu) + 1, None)
    closest = min(pairs.each(), key=lambda pair: pair.distance(), default=None)
    if closest is not None:
        figure.worst = round(closest.distance() * dbu - space, 6)
        centre = closest.bbox().center()
        figure.where = (centre.x * dbu, centre.y * dbu)
    return figure


def measure(cell, layout, top, path, kit=pdk.DEFAULT_KIT):
    layers = {}
    for key in {rule.layer for rule in RULES} | {INDUCTOR}:
        layers[key] = metal(layout, top, key, kit)
    for key in NEEDED:
        if layers[key] is None:
            raise CannotCheck(f"{path} has no {key} layer {pdk.layer(key, kit)}")
    if layers["TopMetal2"] is not None and layers[INDUCTOR] is not None:
        layers["TopMetal2"] = layers["TopMetal2"] - layers[INDUCTOR]
    return [measure_rule(cell, rule, layers[rule.layer], layout.dbu, kit) for rule in RULES]
