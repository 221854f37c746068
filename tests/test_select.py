import importlib
import itertools

import pytest

from lonbar import blocks
from lonbar.blocks import row

select = importlib.import_module("lonbar.blocks.select")

def settle(inputs, state=None):
    return row.settle(select.gates(), inputs, state)


def phase(name, sel1, sel0, en):
    """Inputs of one phase: 'p1' (PH1 high), 'p2' (PH2 high) or 'gap' (both low)."""
    return {"SEL1": sel1, "SEL0": sel0, "EN": en, "PH1": name == "p1", "PH2": name == "p2", "PH2B": name != "p2"}


def outputs(nets):
    return {pin: [nets[f"{pin}{k}"] for k in range(4)] for pin in ("S", "SB", "H", "HB")}


@pytest.mark.parametrize("sel1, sel0, en", list(itertools.product((False, True), repeat=3)))
def test_decode_follows_the_latched_select(sel1, sel0, en):
    nets = settle(phase("p2", sel1, sel0, en))
    chosen = 2 * sel1 + sel0
    for name in ("p2", "gap", "p1", "gap", "p2"):
        # SEL and EN flip in every phase after phase 2, which the latch must not take.
        nets = settle(phase(name, sel1 ^ (name != "p2"), sel0 ^ (name != "p2"), en ^ (name != "p2")), nets)
        out = outputs(nets)
        for k in range(4):
            active = en and k == chosen
            assert out["S"][k] == (active and name == "p1")
            assert out["H"][k] == (not (active and name != "p2"))
            assert out["SB"][k] == (not out["S"][k]) and out["HB"][k] == (not out["H"][k])


@pytest.mark.parametrize("state", [False, True])
def test_power_up_with_en_low_opens_every_channel(state):
    # Any starting state of the latches, in the phase 2 that nonoverlap holds while EN is low
    start = {net: state for gate in select.gates() for net in (gate.output,)}
    nets = settle(phase("p2", True, True, False), start)
    out = outputs(nets)
    assert not any(out["S"]) and all(out["H"])


def test_no_series_with_shunt_and_one_channel_at_most():
    nets = None
    for sel1, sel0, en in itertools.product((False, True), repeat=3):
        for name in ("p2", "gap", "p1", "gap"):
            nets = settle(phase(name, sel1, sel0, en), nets)
            out = outputs(nets)
            assert sum(out["S"]) <= 1
            assert not any(s and h for s, h in zip(out["S"], out["H"]))


def test_every_channel_pin_is_a_port_on_metal():
    drawn = blocks.select()
    assert set(drawn.pins) == set(select.PORTS)
    for port in select.PORTS:
        metal, _ = drawn.pins[port][0]
        assert metal in ("Metal2", "Metal3")


def test_other_channel_counts_are_refused():
    for channels in (2, 8, 16):
        with pytest.raises(ValueError, match="only 4 channels"):
            select.gates(channels)


def test_nokit_is_refused():
    with pytest.raises(Exception, match="nokit"):
        blocks.select(kit="nokit")
