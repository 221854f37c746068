"""amux4's gap and injection testbenches run on stand-ins whose answers are known."""

import inspect
import re
import sys
import tomllib

import pytest

from conftest import ROOT
from test_amux4_benches import run

sys.path.insert(0, str(ROOT / "tests" / "cases" / "stubs"))
import amux4_timing_stubs as stubs  # noqa: E402

VDD = 1.08


def drop_net(stand_in, net):
    """The stand-in without the source of one net, so that every measure on that net fails."""
    return "\n".join(line for line in stand_in.splitlines() if not line.startswith(f"B{net} ")) + "\n"


def assert_refused(figures, output, flag):
    assert figures.get(flag) != 1, output
    if flag not in figures:
        assert re.search(r"error", output, re.I)


# GAP
DEFAULTS = {name: inspect.signature(stubs.gap_stand_in).parameters[name].default
            for name in ("gap_21", "gap_12", "close", "opening")}
DEFAULT_MIN = min(min(values) for values in DEFAULTS.values())


@pytest.fixture
def gap(tmp_path, built):
    built("xschem/tb_amux4_gap.spice")
    return lambda stand_in: run(tmp_path, "tb_amux4_gap", stand_in)


def planted(key, index, value):
    values = {name: list(default) for name, default in DEFAULTS.items()}
    values[key][index] = value
    return values


# Plants are (stand-in argument, index, bench figure, part of the minimum). The bench counts transitions from 1.
PLANTS = {
    "close_1": ("close", 1, "gap_close_1_ns", "gate_min_ns"),
    "opening_2": ("opening", 2, "gap_open_2_ns", "gate_min_ns"),
    "into_phase1_4": ("gap_21", 3, "gap_21_4_ns", "phase_min_ns"),
    "into_phase2_1": ("gap_12", 0, "gap_12_1_ns", "phase_min_ns"),
}


@pytest.mark.parametrize("gap_ns, passed", [(0.299, 0), (0.301, 1)])
@pytest.mark.parametrize("plant", list(PLANTS))
def test_gap_either_side_of_the_limit(gap, plant, gap_ns, passed):
    key, index, figure, part = PLANTS[plant]
    figures, output = gap(stubs.gap_stand_in(**planted(key, index, gap_ns)))
    assert figures["gap_pass"] == passed, output
    for name in ("gap_min_ns", part, figure):
        assert figures[name] == pytest.approx(gap_ns, abs=0.002)


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("first, second", [("close_1", "opening_2"), ("into_phase1_4", "into_phase2_1"),
                                           ("opening_2", "into_phase1_4")])
def test_smallest_gap_in_either_order(gap, first, second, swap):
    small, large = (second, first) if swap else (first, second)
    values = planted(*PLANTS[small][:2], 0.33)
    key, index = PLANTS[large][:2]
    values[key][index] = 0.36
    figures, output = gap(stubs.gap_stand_in(**values))
    assert figures["gap_min_ns"] == pytest.approx(0.33, abs=0.002), output
    assert figures[PLANTS[small][3]] == pytest.approx(0.33, abs=0.002)
    assert figures[PLANTS[small][2]] == pytest.approx(0.33, abs=0.002)
    assert figures[PLANTS[large][2]] == pytest.approx(0.36, abs=0.002)
    if PLANTS[large][3] != PLANTS[small][3]:
        assert figures[PLANTS[large][3]] == pytest.approx(0.36, abs=0.002)


# RUNT RUN
@pytest.mark.parametrize("runt, runt_gate, smallest, passed", [
    (0.31, 0.34, 0.31, 1), (0.299, 0.34, 0.299, 0), (0.34, 0.299, 0.299, 0)])
def test_runt_phase1_cut_short(gap, runt, runt_gate, smallest, passed):
    figures, output = gap(stubs.gap_stand_in(runt=runt, runt_gate=runt_gate))
    assert figures["runt_started"] == 1 and figures["runt_gate_moved"] == 1, output
    assert figures["gap_runt_ns"] == pytest.approx(runt, abs=0.002)
    assert figures["gap_runt_gate_ns"] == pytest.approx(runt_gate, abs=0.002)
    assert figures["gap_min_ns"] == pytest.approx(smallest, abs=0.002)
    assert figures["gap_pass"] == passed


def test_runt_phase1_never_started(gap):
    figures, output = gap(stubs.gap_stand_in(started=False))
    assert figures["runt_started"] == 0 and figures["runt_gate_moved"] == 0, output
    assert figures["runt_ph1_peak"] == pytest.approx(0, abs=0.01)
    assert figures["gap_runt_ns"] == figures["gap_runt_gate_ns"] == 1000
    assert figures["gap_min_ns"] == pytest.approx(DEFAULT_MIN, abs=0.002)
    assert figures["gap_pass"] == 1


@pytest.mark.parametrize("overlap", [{"runt": -0.05}, {"runt_gate": -0.05}])
def test_runt_overlap_fails(gap, overlap):
    figures, output = gap(stubs.gap_stand_in(**overlap))
    assert figures["gap_pass"] == 0, output
    assert figures["gap_min_ns"] <= 0


@pytest.mark.parametrize("name, overlap", [("gap_runt_ns", {"runt": -0.05}),
                                           ("gap_runt_gate_ns", {"runt_gate": -0.05})])
def test_runt_overlap_reads_its_size(gap, name, overlap):
    figures, output = gap(stubs.gap_stand_in(**overlap))
    assert figures[name] == pytest.approx(-0.05, abs=0.002), output


# MISSING EDGES
@pytest.mark.parametrize("missing", [
    {"stuck_shunt": 0},
    {"stuck_shunt": 3},
    {"phase_returns": False},
    {"runt_returns": False}])
def test_missing_edge_fails(gap, missing):
    figures, output = gap(stubs.gap_stand_in(**missing))
    assert_refused(figures, output, "gap_pass")
    assert figures.get("gap_min_ns") != 0


def test_gap_missing_cell_is_an_error(gap):
    figures, output = gap("")
    assert re.search(r"error", output, re.I)
    assert "gap_pass" not in figures and "gap_min_ns" not in figures


@pytest.mark.parametrize("channel", [0, 3])
def test_gap_failed_measure_is_an_error(gap, channel):
    figures, output = gap(drop_net(stubs.gap_stand_in(), f"xch{channel}_gs"))
    assert re.search(r"error", output, re.I)
    assert "gap_pass" not in figures, output


# INJECTION
@pytest.fixture
def inj(tmp_path, built):
    built("xschem/tb_amux4_inj.spice")
    return lambda stand_in: run(tmp_path, "tb_amux4_inj", stand_in)


def farads_for(step_mv):
    """Coupling capacitor that moves 1 pF by step_mv when its gate swings the full supply."""
    return 1e-12 * step_mv / (VDD * 1000 - step_mv)


def hand_mv(farads, total):
    return VDD * 1000 * farads / (1e-12 + total)


# The nmos gates (go, gi) fall as the channel opens and pull OUT down; the pmos gates rise and push it up.
@pytest.mark.parametrize("step_mv, passed", [(1.98, 1), (2.02, 0)])
@pytest.mark.parametrize("gate, sign", [("go", -1), ("gob", 1), ("gi", -1), ("gib", 1)])
def test_step_against_hand_figure(inj, gate, sign, step_mv, passed):
    farads = farads_for(step_mv)
    figures, output = inj(stubs.inj_stand_in({1: (gate, farads)}))
    assert figures["step_max_mv"] == pytest.approx(hand_mv(farads, farads), rel=0.02), output
    assert figures["inj_pass"] == passed
    assert figures["channel_at_max"] == 1
    assert figures["step_signed_mv"] == pytest.approx(sign * figures["step_max_mv"])
    assert figures["skew_1_0p55_ps"] == pytest.approx(stubs.SKEW_PS, abs=0.5)


# Every coupling capacitor loads OUT whichever channel opens, so the hand figure takes both.
@pytest.mark.parametrize("worst", [0, 3])
def test_largest_step_in_either_order(inj, worst):
    large, small = farads_for(1.9), farads_for(1.2)
    farads = {0: large, 3: small} if worst == 0 else {0: small, 3: large}
    figures, output = inj(stubs.inj_stand_in({0: ("go", farads[0]), 3: ("gib", farads[3])}))
    total = large + small
    assert figures["channel_at_max"] == worst, output
    assert figures["step_max_mv"] == pytest.approx(hand_mv(large, total), rel=0.02)
    assert figures["step_signed_mv"] == pytest.approx((-1 if worst == 0 else 1) * figures["step_max_mv"])
    for k in (0, 3):
        assert abs(figures[f"step_{k}_0p55_mv"]) == pytest.approx(hand_mv(farads[k], total), rel=0.02)


@pytest.mark.parametrize("channel", [0, 2])
def test_frozen_channel_fails(inj, channel):
    figures, output = inj(stubs.inj_stand_in({1: ("gob", farads_for(1.5))}, frozen=(channel,)))
    assert_refused(figures, output, "inj_pass")


# OUT starting off its level counts in full against the step, and start_max_mv reports it.
@pytest.mark.parametrize("offset_mv, passed", [(1.0, 1), (5.0, 0)])
def test_start_offset_is_reported(inj, offset_mv, passed):
    figures, output = inj(stubs.inj_stand_in(offset_mv={2: offset_mv}))
    assert figures["start_max_mv"] == pytest.approx(offset_mv, abs=0.01), output
    assert figures["step_max_mv"] == pytest.approx(offset_mv, abs=0.01)
    assert figures["channel_at_max"] == 2
    assert figures["inj_pass"] == passed


def test_inj_missing_cell_is_an_error(inj):
    figures, output = inj("")
    assert re.search(r"error", output, re.I)
    assert "inj_pass" not in figures and "step_max_mv" not in figures


@pytest.mark.parametrize("channel", [0, 3])
def test_inj_failed_measure_is_an_error(inj, channel):
    figures, output = inj(drop_net(stubs.inj_stand_in({1: ("go", farads_for(1.5))}), f"xch{channel}_go"))
    assert re.search(r"error", output, re.I)
    assert "inj_pass" not in figures, output


# TYPED-OUT BENCHES AND LIMITS
@pytest.mark.parametrize("name", ["tb_amux4_gap", "tb_amux4_inj"])
def test_committed_timing_benches_are_the_typed_out_ones(name):
    assert (ROOT / "xschem" / f"{name}.sch").read_text() == stubs.BENCH.BENCHES[name]()


def test_gap_and_step_limits_match_the_limits_file():
    rows = tomllib.loads((ROOT / "signoff" / "amux4.limits.toml").read_text())["spec"]
    limits = {spec["name"]: spec for spec in rows}
    script = stubs.BENCH
    assert limits["gap"]["figure"] == "gap.gap_min_ns" and script.GAP_NS == limits["gap"]["min"]
    assert limits["injection"]["figure"] == "inj.step_max_mv" and script.STEP_MV == limits["injection"]["max"]
    assert f"if gap_min_ns ge {limits['gap']['min']}" in (ROOT / "xschem" / "tb_amux4_gap.sch").read_text()
    assert f"if step_max_mv le {limits['injection']['max']}" in (ROOT / "xschem" / "tb_amux4_inj.sch").read_text()
