"""Cases from the second reading of the plan, written before their parts exist."""

import importlib
import re
import sys
import tomllib

import pytest

from conftest import ROOT
from lonbar import prims

sys.path.insert(0, str(ROOT / "study"))
import nonoverlap as study_nonoverlap  # noqa: E402

nonoverlap = importlib.import_module("lonbar.blocks.nonoverlap")


def config(root):
    top = tomllib.loads((root / "signoff" / "amux4.toml").read_text())
    limits = tomllib.loads((root / "signoff" / "amux4.limits.toml").read_text())
    return top, limits


def pending_reason(root, key):
    for line in (root / "signoff" / "pending").read_text().splitlines():
        if line.split() and line.split()[0] == key:
            return line.split(None, 1)[1]
    raise AssertionError(f"{key} is not on the pending list")


def test_high_supply_runs(root):
    with pytest.raises(AssertionError):
        pending_reason(root, "lonbar:miss:vdd_above_corner")
    top, limits = config(root)
    figures = {"gap.gap_min_ns", "inj.step_max_mv", "iso.isolation_db", "leak.leak_max_na"}
    covered = set()
    for entry in top.get("goal", []) + limits.get("spec", []):
        supplies = entry.get("at", {}).get("vdd", [])
        if not isinstance(supplies, list):
            supplies = [supplies]
        if entry.get("figure") in figures and 1.32 in supplies:
            covered.add(entry["figure"])
    assert covered == figures


def test_en_low_with_clock_stopped(root, tmp_path, built):
    # The bench takes EN low with CLK stopped in phase 1 and at power-up; study/nonoverlap.py runs it at every
    # corner on the extracted cell, and this run on the schematic keeps the sequence in CI.
    built("xschem/tb_nonoverlap_en.spice")
    with pytest.raises(AssertionError):
        pending_reason(root, "lonbar:miss:en_low_in_phase1")
    top, _ = config(root)
    assert "en_stop" in {bench["name"] for bench in top.get("bench", [])}
    figures = study_nonoverlap.sim("en_stop", "typ", tmp_path, schematic=True)
    for vdd, found in figures.items():
        assert all(study_nonoverlap.en_checks(found, vdd).values()), (vdd, found)


def sc_parasitic_error(unit_um, out_ff=650.0, n2_ff=10.0, carea=1.35):
    """Parasitic error of the switched-capacitor resistor with C2 on OUT and C1 on N2, in percent."""
    c1 = carea * unit_um ** 2 + 0.04 * 4 * unit_um
    c2 = 4.5 * c1
    return 100 * ((out_ff / c2) * c1 / (c1 + c2) + (n2_ff / c1) * c2 / (c1 + c2))


def test_sc_unit_budget(root):
    # At cap bcs with 0.65 pF on OUT and 10 fF on N2 the 48 um unit leaves 0.9 % of the 2 % for the rest,
    # while the 36 um unit of the second reading would take almost all of it.
    assert prims.CAP_RATIO45_UNIT_UM == 48.0
    assert sc_parasitic_error(48.0) == pytest.approx(0.84 + 0.26, abs=0.01)
    assert sc_parasitic_error(36.0) > 1.9
    with pytest.raises(AssertionError):
        pending_reason(root, "lonbar:miss:sc_c1_budget")


def test_phase_outputs_loaded(root, built):
    with pytest.raises(AssertionError):
        pending_reason(root, "lonbar:miss:phase_output_load")
    assert nonoverlap.PHASE_LOAD_FF == 250
    _, limits = config(root)
    row = next(spec for spec in limits["spec"] if spec["name"] == "phase_gap")
    assert row["cell"] == "nonoverlap" and row["figure"].startswith("phasegap.")
    deck = built("xschem/tb_phasegap.spice").read_text()
    loads = re.findall(r"^C\w+ (ph1|ph1b|ph2|ph2b) 0 0\.25p", deck, re.M | re.I)
    assert sorted(loads) == ["ph1", "ph1b", "ph2", "ph2b"]
