import importlib
import os
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from lonbar import pdk

vcm_ref = importlib.import_module("lonbar.blocks.vcm_ref")

BCS = 0.9                 # cap bcs against typ
DECOUPLING_MIN_F = 20e-12


def kit_cmim():
    """Area (F/um2) and perimeter (F/um) terms of cap_cmim at typ, read from the kit's models."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    corner = (models / "cornerCAP.lib").read_text()
    typ = re.search(r"\.LIB cap_typ\s*\n\.param cap_carea\s*=\s*([-+0-9.eE]+)", corner)
    core = re.search(r"\.model cmim_core C \(.*CJSW=([-+0-9.eE]+)", (models / "capacitors_mod.lib").read_text())
    return float(typ.group(1)) * 1e12, float(core.group(1)) * 1e6


def rows(spice):
    found = []
    for line in spice.splitlines():
        match = re.match(r"^X(\w+) (.+) (rhigh|cap_cmim) w=([\d.]+)u l=([\d.]+)u$", line)
        if match:
            name, nets, model, w, l = match.groups()
            found.append((name, model, tuple(nets.split()), float(w), float(l)))
    return found


@pytest.fixture(scope="module")
def drawn():
    return vcm_ref.vcm_ref()


def test_netlist_follows_the_sizes():
    spice = vcm_ref.spice(segments=4, rhigh_w=2.0, rhigh_l=6.5, pieces=5, mim_side=60.0)
    found = rows(spice)
    assert len(found) == len(spice.splitlines()) - 2
    expected = []
    for half, chain in (("A", ("VDD", "a1", "a2", "a3", "VCM")), ("B", ("VCM", "b1", "b2", "b3", "VSS"))):
        expected += [(f"R{half}{k}", "rhigh", (chain[k], chain[k + 1], "VSS"), 2.0, 6.5) for k in range(4)]
    assert [r for r in found if r[1] == "rhigh"] == expected
    assert [r for r in found if r[1] == "cap_cmim"] == [(f"C{k}", "cap_cmim", ("VCM", "VSS"), 60.0, 60.0)
                                                         for k in range(5)]
    assert " m=" not in spice


def test_drawing_holds_the_listed_devices(drawn):
    assert drawn.spice == vcm_ref.spice()
    um = pdk.DBU_UM
    bodies = kdb.Region(drawn.cell.begin_shapes_rec(drawn.layout.find_layer(*pdk.layer("PolyRes")))).merged()
    mims = kdb.Region(drawn.cell.begin_shapes_rec(drawn.layout.find_layer(*pdk.layer("MIM")))).merged()
    assert bodies.count() == 2 * vcm_ref.SEGMENTS
    assert {(round(b.bbox().width() * um, 6), round(b.bbox().height() * um, 6)) for b in bodies.each()} == {
        (vcm_ref.RHIGH_W, vcm_ref.RHIGH_L)}
    assert mims.count() == vcm_ref.PIECES
    assert {(round(m.bbox().width() * um, 6), round(m.bbox().height() * um, 6)) for m in mims.each()} == {
        (vcm_ref.MIM_SIDE, vcm_ref.MIM_SIDE)}
    assert {name: shapes[0][0] for name, shapes in drawn.pins.items()} == {
        "VCM": "Metal3", "VDD": "Metal2", "VSS": "Metal2"}


def test_decoupling_holds_at_cap_bcs():
    area_term, perimeter_term = kit_cmim()
    total = sum(area_term * w * l + perimeter_term * 2 * (w + l)
                for _, model, _, w, l in vcm_ref.devices() if model == "cap_cmim")
    assert BCS * total >= DECOUPLING_MIN_F
    assert all(w * l <= vcm_ref.MIM_MAX_AREA for _, model, _, w, l in vcm_ref.devices() if model == "cap_cmim")


@pytest.mark.parametrize("change, message", [
    (dict(mim_side=75.005), "5625.75 um2 of MIM, above the 5625 um2 that MIM.g allows"),
    (dict(rhigh_w=0.45), "rhigh_w = 0.45 um must lie from 0.50 to 4.00 um"),
    (dict(rhigh_l=10.002), "off the 5 nm grid"),
    (dict(segments=7), "segments = 7 must be even"),
    (dict(pieces=0), "pieces = 0 must be a whole number from 1 to 8"),
    (dict(pieces=1, mim_side=20.0), "wider than the"),
])
def test_sizes_past_a_limit_are_refused(change, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        vcm_ref.vcm_ref(**change)


def test_unknown_kit_is_refused():
    with pytest.raises(pdk.KitError, match="nokit"):
        vcm_ref.vcm_ref(kit="nokit")
