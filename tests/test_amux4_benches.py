"""amux4's testbenches run on stand-ins whose answers are known."""

import importlib.util
import math
import os
import re
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT
from test_benches import FIGURE, strip_cell

sys.path.insert(0, str(ROOT / "tests" / "cases" / "stubs"))
import amux4_stubs  # noqa: E402


def run(tmp_path, bench, stand_in):
    deck = strip_cell((ROOT / "build" / "xschem" / f"{bench}.spice").read_text(), "amux4")
    title, body = deck.split("\n", 1)
    path = tmp_path / "deck.sp"
    path.write_text("\n".join([title, ".param vdd=1.08", stand_in, body]))
    env = dict(os.environ, HOME=str(tmp_path), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, env=env, capture_output=True, text=True,
                            timeout=300)
    output = result.stdout + result.stderr
    return {name: float(value) for name, value in FIGURE.findall(output)}, output


@pytest.fixture
def ron(tmp_path, built):
    built("xschem/tb_amux4_ron.spice")
    return lambda stand_in: run(tmp_path, "tb_amux4_ron", stand_in)


@pytest.mark.parametrize("ohm, passed", [(1999.0, 1), (2001.0, 0)])
def test_limit_either_side(ron, ohm, passed):
    figures, output = ron(amux4_stubs.stand_in([500.0, 500.0, ohm, 500.0]))
    assert figures["ron_max_ohm"] == pytest.approx(ohm, rel=1e-4), output
    assert figures["ron_pass"] == passed
    assert figures["channel_at_max"] == 2


@pytest.mark.parametrize("drawn, worst", [([900.0, 400.0, 400.0, 700.0], 0), ([700.0, 400.0, 400.0, 900.0], 3)])
def test_largest_channel_in_either_order(ron, drawn, worst):
    figures, output = ron(amux4_stubs.stand_in(drawn))
    assert figures["channel_at_max"] == worst, output
    assert figures["ron_max_ohm"] == pytest.approx(900.0, rel=1e-4)
    for k in range(4):
        assert figures[f"ron_ch{k}_ohm"] == pytest.approx(drawn[k], rel=1e-4)


@pytest.mark.parametrize("drawn, driven", [(800.0, 600.0), (600.0, 800.0)])
def test_worse_direction_in_either_order(ron, drawn, driven):
    figures, output = ron(amux4_stubs.stand_in([drawn] * 4, [driven] * 4))
    assert figures["ron_max_ohm"] == pytest.approx(800.0, rel=1e-4), output


# The peak sits between two 50 mV points; the fine sweep of 10 mV around the coarse peak lands on it.
def test_peak_between_coarse_points(ron):
    figures, output = ron(amux4_stubs.stand_in([500.0] * 4, bump=(1000.0, 0.63, 0.02)))
    assert figures["ron_max_ohm"] == pytest.approx(1500.0, rel=1e-4), output
    assert figures["vin_at_max_v"] == pytest.approx(0.63, abs=1e-6)


def test_channel_that_never_closes_fails(ron):
    figures, output = ron(amux4_stubs.stand_in([500.0] * 4, closes=(True, True, False, True)))
    assert figures["ron_pass"] == 0, output
    assert figures["channel_at_max"] == 2 and figures["ron_max_ohm"] > 1e6


def test_missing_cell_is_an_error(ron):
    figures, output = ron("")
    assert re.search(r"error", output, re.I)
    assert "ron_max_ohm" not in figures


# ISOLATION
@pytest.fixture
def iso(tmp_path, built):
    built("xschem/tb_amux4_iso.spice")
    return lambda stand_in: run(tmp_path, "tb_amux4_iso", stand_in)


# Hand figure: IN k couples through its capacitor onto 1 pF and the other inputs' capacitors, which the
# other sources hold at AC ground: -20 log10(2 fF / 1.005 pF) = 54.02 dB.
@pytest.mark.parametrize("farads, worst", [(["2f", "1f", "1f", "1f"], 0), (["1f", "1f", "1f", "2f"], 3)])
def test_isolation_against_hand_figure_in_either_order(iso, farads, worst):
    figures, output = iso(amux4_stubs.coupled(farads))
    assert figures["isolation_db"] == pytest.approx(-20 * math.log10(2e-15 / 1.005e-12), abs=0.01), output
    assert figures["channel_at_min"] == worst


def test_isolation_missing_cell_is_an_error(iso):
    figures, output = iso("")
    assert re.search(r"error", output, re.I) and "isolation_db" not in figures


# LEAKAGE
@pytest.fixture
def leak(tmp_path, built):
    built("xschem/tb_amux4_leak.spice")
    return lambda stand_in: run(tmp_path, "tb_amux4_leak", stand_in)


# Hand figure with channel k at the far end and the others at 0.55 V: OUT at 0.1 V loses nothing and takes
# 0.9 V over R_k plus 0.45 V over each other R; at 1.0 V it gives 0.9 V to R_k and 0.45 V to each other R.
@pytest.mark.parametrize("ohms, worst", [([1e8, 1e9, 1e9, 1e9], 0), ([1e9, 1e9, 1e9, 1e8], 3)])
def test_leakage_against_hand_figure_in_either_order(leak, ohms, worst):
    figures, output = leak(amux4_stubs.leaky(ohms))
    expected = (0.9 / 1e8 + 3 * 0.45 / 1e9) * 1e9
    assert figures["leak_max_na"] == pytest.approx(expected, rel=1e-3), output
    assert figures["channel_at_max"] == worst


def test_leakage_missing_cell_is_an_error(leak):
    figures, output = leak("")
    assert re.search(r"error", output, re.I) and "leak_max_na" not in figures


# The pass figure and the channel check read the specification's own limit.
def typeout():
    spec = importlib.util.spec_from_file_location("amux4_tb_sch", ROOT / "xschem" / "amux4_tb_sch.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    return script


def test_ron_limit_copies_match_the_limits_file():
    limits = tomllib.loads((ROOT / "signoff" / "amux4.limits.toml").read_text())
    ron = next(spec for spec in limits["spec"] if spec["name"] == "ron")
    assert typeout().LIMIT_OHM == ron["max"]
    assert f"if ron_max_ohm le {ron['max']}" in (ROOT / "xschem" / "tb_amux4_ron.sch").read_text()


@pytest.mark.parametrize("name", ["tb_amux4_ron", "tb_amux4_iso", "tb_amux4_leak"])
def test_committed_benches_are_the_typed_out_ones(name):
    assert (ROOT / "xschem" / f"{name}.sch").read_text() == typeout().BENCHES[name]()
