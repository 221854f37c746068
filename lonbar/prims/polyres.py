"""Straight poly resistor body with salicide block, implants and contacted heads."""

from dataclasses import dataclass

from ..draw import Box
from ..mos import CNT, CNT_SPACE, M1_ENDCAP


@dataclass(frozen=True)
class PolyRes:
    sal_cont: float       # salicide block to the head contacts
    poly_cont: float      # poly around a contact
    sal_side: float       # salicide block beyond the body's sides
    implants: tuple       # (layer, growth) over the whole poly
    extb: float           # EXTBlock around the poly


def draw_poly_resistor(canvas, kind, x, y, w, l):
    """Body from (x, y) to (x + w, y + l); returns the Metal1 of the two heads, lower first."""
    head = round(kind.sal_cont + CNT + kind.poly_cont, 6)
    poly = canvas.box("GatPoly", x, round(y - head, 6), round(x + w, 6), round(y + l + head, 6))
    canvas.box("PolyRes", x, y, round(x + w, 6), round(y + l, 6))
    canvas.box("SalBlock", round(x - kind.sal_side, 6), y, round(x + w + kind.sal_side, 6), round(y + l, 6))
    for layer, growth in kind.implants:
        canvas.rect(layer, poly.grown(growth))
    canvas.rect("EXTBlock", poly.grown(kind.extb))
    heads = []
    for y1 in (round(y - kind.sal_cont - CNT, 6), round(y + l + kind.sal_cont, 6)):
        row = Box(round(x + kind.poly_cont, 6), y1, round(x + w - kind.poly_cont, 6), round(y1 + CNT, 6))
        canvas.cuts("Cont", CNT, CNT_SPACE, row)
        heads.append(canvas.rect("Metal1", row.grown(M1_ENDCAP)))
    return heads
