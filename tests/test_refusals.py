import re

import pytest

from lonbar import blocks, prims
from lonbar.blocks.row import Size as GateSize
from lonbar.blocks.tchannel import Size, Switch
from lonbar.draw import Box, Canvas
from lonbar.mos import check_size, draw_mos
from lonbar.prims.ring import draw_ring

# A rule value must read as the layout rules give it (0.30 um), never as 0.30000000000000004.
FLOAT_NOISE = re.compile(r"\d\.\d*(0000|9999)\d")


def refusal(call):
    with pytest.raises(ValueError) as caught:
        call()
    return str(caught.value)


@pytest.mark.parametrize("call, rule", [
    (lambda: check_size("n", 0.29, 0.13, 1), "below 0.30 um"),
    (lambda: check_size("n", 1.0, 0.125, 1), "at least 0.13 um (Gat.a1)"),
    (lambda: prims.tgate(finger=0.25, wn=0.5, wp=1.0), "below 0.30 um"),
    (lambda: prims.tgate(finger=1.15, wn=1.15, wp=1.15), "below 1.20 um"),
    (lambda: prims.inverter(wn=0.2, wp=0.4), "below 0.30 um"),
    (lambda: draw_mos(Canvas.new("stagger"), "n", 12.0, 0.35, 3, 0.0, 0.0, stagger=0.155), "(0.16 um)"),
    (lambda: draw_ring(Canvas.new("ring"), "p", Box(0.0, 0.0, 2.0, 2.0), width=0.25), "(0.30 um)"),
    (lambda: prims.cap_ratio(4.5, 1.0), "below the 1.14 um MIM width of MIM.a"),
])
def test_rule_values_printed_as_the_rules_give_them(call, rule):
    message = refusal(call)
    assert rule in message
    assert not FLOAT_NOISE.search(message), message


# Every generator that draws MOS devices refuses a unit slip before it draws.
@pytest.mark.parametrize("call", [
    lambda: prims.tgate(wn=1e6),
    lambda: prims.inverter(wn=1e6, wp=2e6),
    lambda: prims.inverter(wn=202.0, wp=404.0),
    lambda: blocks.tchannel(inside=Switch(1e6, 2e6, finger=4.0)),
    lambda: blocks.tchannel(driver=Size(1e6, 2e6)),
    lambda: blocks.nonoverlap(final=GateSize(1e6, 2e6)),
])
def test_unit_slip_refused_in_every_generator(call):
    assert re.search(r"largest (device width|finger count)", refusal(call))
