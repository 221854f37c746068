"""The channel rows' testbenches on stand-ins for tchannel whose answers are known."""

import importlib.util
import math
import re
import tomllib

import pytest

from conftest import ROOT
from test_benches import simulate


@pytest.fixture
def bench(tmp_path, built):
    def run(name, stub, params=None):
        built(f"xschem/{name}.spice")
        return simulate(ROOT, tmp_path, name, stub, params, cell="tchannel")
    return run


def limit(row):
    limits = tomllib.loads((ROOT / "signoff" / "amux4.limits.toml").read_text())
    return next(spec for spec in limits["spec"] if spec["name"] == row)["max"]


# ON-RESISTANCE
# The pad's rppd is the kit's model at typ; its share is read from a first run at 1 kOhm.
@pytest.fixture
def rppd_ohm(bench):
    figures, output, _ = bench("tb_channel_ron", "channel_ron.sp", {"rdrawn": 1000, "rdriven": 1000})
    assert figures["ron_max_ohm"] == pytest.approx(1177, abs=2), output
    return figures["ron_max_ohm"] - 1000


@pytest.mark.parametrize("past, passed", [(-1, 1), (1, 0)])
def test_ron_limit_either_side(bench, rppd_ohm, past, passed):
    channel = limit("channel_ron") + past - rppd_ohm
    figures, output, _ = bench("tb_channel_ron", "channel_ron.sp", {"rdrawn": channel, "rdriven": channel})
    assert figures["ron_max_ohm"] == pytest.approx(limit("channel_ron") + past, abs=0.2), output
    assert figures["ron_pass"] == passed


@pytest.mark.parametrize("drawn, driven", [(800, 600), (600, 800)])
def test_ron_takes_the_worse_direction_in_either_order(bench, rppd_ohm, drawn, driven):
    figures, output, _ = bench("tb_channel_ron", "channel_ron.sp", {"rdrawn": drawn, "rdriven": driven})
    assert figures["ron_max_ohm"] == pytest.approx(800 + rppd_ohm, abs=0.2), output


# The peak lies between two 50 mV points; the 10 mV sweep around the coarse peak lands on it. The stand-in
# sees its input behind the rppd, 10 uA x rppd away from the source, which takes a little off the peak.
@pytest.mark.parametrize("centre", [0.63, 0.27])
def test_ron_finds_a_peak_between_coarse_points(bench, rppd_ohm, centre):
    figures, output, _ = bench("tb_channel_ron", "channel_ron.sp", {"bump": 1000, "centre": centre})
    peak = 1000 + 1000 * math.exp(-(10e-6 * rppd_ohm / 0.02) ** 2)
    assert figures["ron_max_ohm"] == pytest.approx(peak + rppd_ohm, abs=0.5), output
    assert figures["vin_at_max_v"] == pytest.approx(centre, abs=1e-6)


def test_ron_of_a_channel_that_never_closes_fails(bench):
    figures, output, _ = bench("tb_channel_ron", "channel_never_closes.sp")
    assert figures["ron_pass"] == 0 and figures["ron_max_ohm"] > 1e6, output


def test_ron_limit_copy_matches_the_limits_file():
    assert f"if ron_max_ohm le {limit('channel_ron')}" in (ROOT / "xschem" / "tb_channel_ron.sch").read_text()


# INJECTION
# The stand-in's switch opens as GO passes 1.07 V, which falls inside the first time step of the 100 ps edge,
# so the whole 1.08 V edge couples through cinj onto 1 pF: the step is -1.08 V cinj / (1 pF + cinj) from GO and
# +1.08 V cinj / (1 pF + cinj) from GOB.
def step_mv(volts, farads):
    return volts * farads / (1e-12 + farads) * 1000


def cinj(millivolts):
    return millivolts * 1e-12 / (1080 - millivolts)


@pytest.mark.parametrize("stub, volts", [("channel_inj_go.sp", -1.08), ("channel_inj_gob.sp", 1.08)])
def test_injection_against_hand_calculation(bench, stub, volts):
    figures, output, _ = bench("tb_channel_inj", stub, {"cinj": 1e-15})
    expected = step_mv(volts, 1e-15)
    for level in ("0p1", "0p55", "1p0"):
        assert figures[f"step_{level}_mv"] == pytest.approx(expected, rel=0.01), output
    assert figures["step_signed_mv"] == pytest.approx(expected, rel=0.01)
    assert figures["step_max_mv"] == pytest.approx(abs(expected), rel=0.01)
    assert figures["start_max_mv"] < 0.001
    assert figures["gap_min_ns"] == pytest.approx(0.42, abs=0.005)


# Either sign of a step just past the limit reads above it, so a lone max catches both.
@pytest.mark.parametrize("stub", ["channel_inj_go.sp", "channel_inj_gob.sp"])
@pytest.mark.parametrize("past", [-0.02, 0.02])
def test_injection_limit_either_side(bench, stub, past):
    target = limit("channel_injection") + past
    figures, output, _ = bench("tb_channel_inj", stub, {"cinj": cinj(target)})
    assert figures["step_max_mv"] == pytest.approx(target, abs=0.005), output
    assert (figures["step_max_mv"] <= limit("channel_injection")) == (past < 0)


@pytest.mark.parametrize("stub, steps", [
    ("tchannel_inj_rising.sp", [step_mv(-1.08, c) for c in (1.1e-15, 1.55e-15, 2e-15)]),
    ("tchannel_inj_falling.sp", [step_mv(-1.08, c) for c in (2e-15, 1.55e-15, 1.1e-15)]),
])
def test_injection_takes_the_largest_level_in_either_order(bench, stub, steps):
    figures, output, _ = bench("tb_channel_inj", stub)
    for expected, level in zip(steps, ("0p1", "0p55", "1p0")):
        assert figures[f"step_{level}_mv"] == pytest.approx(expected, rel=0.01), output
    assert figures["step_max_mv"] == pytest.approx(max(abs(s) for s in steps), rel=0.01)


# A channel that never opens gives no gate edge, so the measures fail and no step is printed.
def test_injection_without_gate_edges_prints_no_step(bench):
    figures, output, _ = bench("tb_channel_inj", "tchannel_resistor.sp")
    assert re.search(r"error", output, re.I), output
    assert "step_max_mv" not in figures


@pytest.mark.parametrize("name", ["tb_channel_ron", "tb_channel_inj"])
def test_missing_cell_is_an_error(bench, name):
    figures, output, _ = bench(name, "missing.sp")
    assert re.search(r"error", output, re.I), output
    assert not {"ron_max_ohm", "step_max_mv"} & set(figures)


def typeout():
    spec = importlib.util.spec_from_file_location("channel_tb_sch", ROOT / "xschem" / "channel_tb_sch.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    return script


@pytest.mark.parametrize("name", ["tb_channel_ron", "tb_channel_inj", "tb_channel_inj_idle"])
def test_committed_benches_are_the_typed_out_ones(name):
    assert (ROOT / "xschem" / f"{name}.sch").read_text() == typeout().BENCHES[name]()
