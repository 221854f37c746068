import dataclasses

import klayout.db as kdb
import pytest

from lonbar import blocks, pdk
from lonbar.blocks.apad import BLOCK_GAP, PAD, RING_WIDTH, STRIPE_GAP, PadSize, check_size


@pytest.fixture(scope="module")
def pad():
    return blocks.apad()


def region(drawn, key):
    index = drawn.layout.find_layer(*pdk.layer(key))
    return kdb.Region(drawn.cell.begin_shapes_rec(index)).merged()


def test_netlist_holds_the_pad_devices(pad):
    names = sorted(line.split()[0] for line in pad.spice.splitlines() if line[:1] == "X")
    assert names == ["XDN0", "XDN1", "XDP0", "XDP1", "XMG", "XR1"]
    assert "XDN0 VSS PAD dantenna w=28u l=0.78u" in pad.spice
    assert "XDP1 PAD VDD dpantenna w=28u l=0.78u" in pad.spice
    assert "XR1 PAD CORE VSS rppd w=2u l=1.1u" in pad.spice
    assert "XMG CORE VSS VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2" in pad.spice
    assert " m=" not in pad.spice


def test_every_device_is_declared_for_a_ring(pad):
    declared = {entry.name: entry for entry in pad.ringed}
    assert sorted(declared) == ["DN", "DP", "MG"]
    assert (declared["DN"].ring, declared["DP"].ring, declared["MG"].ring) == ("p", "n", "p")
    active = region(pad, "Activ")
    for entry in declared.values():
        inside = active & kdb.Region(kdb.Box(*(round(v / pdk.DBU_UM) for v in
                                               (entry.box.x1, entry.box.y1, entry.box.x2, entry.box.y2))))
        assert not inside.is_empty(), entry.name


def test_ports_are_labelled_on_metal(pad):
    assert {name: shapes[0][0] for name, shapes in pad.pins.items()} == {
        "PAD": "TopMetal2", "CORE": "Metal3", "VSS": "Metal2", "VDD": "Metal2"}


def test_no_gate_or_via2_under_the_opening(pad):
    opening = region(pad, "Passiv")
    gates = region(pad, "GatPoly") & region(pad, "Activ")
    assert (gates & opening).is_empty()                      # Pad.jR
    assert (region(pad, "TopVia2") & opening).is_empty()     # Pad.kR
    assert opening.bbox().width() * pdk.DBU_UM >= 30.0       # Pad.aR


def test_stripe_length_just_past_the_pad_width_is_refused():
    longest = round((PAD - BLOCK_GAP) / 2 - 2 * (STRIPE_GAP + RING_WIDTH), 6)
    check_size(PadSize(stripe_length=longest))
    with pytest.raises(ValueError, match=f"stripe_length = {longest + 0.005:g} um must lie from 2.00 to {longest:.2f} um"):
        check_size(PadSize(stripe_length=round(longest + 0.005, 6)))


@pytest.mark.parametrize("change, message", [
    (dict(stripe_width=0.775), "stripe_width = 0.775 um must lie from 0.78 to 2.00 um"),
    (dict(rppd_w=0.495), "rppd_w = 0.495 um must lie from 0.50 to 4.00 um"),
    (dict(secondary_l=0.125), "secondary_l = 0.125 um must lie from 0.13 to 2.00 um"),
    (dict(stripe_length=12.002), "off the 5 nm grid"),
    (dict(stripes=0), "stripes = 0 must be a whole number from 1 to 8"),
    (dict(stripes=True), "stripes = True"),
    (dict(secondary_nf=3), "secondary_nf = 3 must be 2, 4, 6 or 8"),
    (dict(rppd_l="1.1"), "rppd_l = '1.1'"),
])
def test_sizes_past_a_limit_are_refused(change, message):
    with pytest.raises(ValueError, match=message.replace(".", r"\.").replace("(", r"\(")):
        blocks.apad(dataclasses.replace(PadSize(), **change))
