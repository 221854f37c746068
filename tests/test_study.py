"""The switch study's deck writer and reader, and one comparison with the xschem testbench."""

import re
import sys

import pytest

from conftest import ROOT, run

sys.path.insert(0, str(ROOT / "study"))
import switch  # noqa: E402


def test_reads_printed_figures():
    text = "step_mv = -1.5e-01\nt_go                =  2.009806e-08\nnoise line\nr_out[0] = 3\n"
    assert switch.parse(text) == {"step_mv": -0.15, "t_go": 2.009806e-08}


@pytest.mark.parametrize("text", ["step_mv = nan\n", "step_mv = inf\n"])
def test_refuses_a_figure_that_is_not_a_number(text):
    with pytest.raises(switch.StudyError, match="step_mv"):
        switch.parse(text)


def test_failed_run_is_an_error(tmp_path):
    broken = switch.Run("ron", "typ", 1.08, "Vsrc src 0 0.1\nXC src out nosuchcell\n.control\nop\n.endc\n")
    with pytest.raises(switch.StudyError, match="ngspice failed"):
        switch.simulate(broken, switch.Channel(), tmp_path / "run")


def test_run_without_figures_is_an_error(tmp_path):
    silent = switch.Run("ron", "typ", 1.08, "Vsrc src 0 0.1\nR1 src 0 1k\n.control\nop\n.endc\n")
    with pytest.raises(switch.StudyError):
        switch.simulate(silent, switch.Channel(), tmp_path / "run")


def test_halved_nmos_keeps_the_finger_count():
    channel = switch.halved(switch.Channel())
    assert (channel.inside.wn, channel.inside.finger) == (30.0, 2.0)
    assert (channel.outside.wn, channel.outside.finger) == (6.0, 2.0)
    assert (channel.inside.wp, channel.outside.wp) == (120.0, 24.0)


# SECOND SIMULATION
# The study writes its own deck for the channel. The xschem testbench, netlisted apart and run by
# signoff on the schematic, must give the same step, gap and VCM charge at typ.
def test_study_and_testbench_agree(built, tmp_path):
    built("xschem/tb_tchannel_inj.spice")
    result = run(["signoff", "sim", "signoff/amux4.toml", "tchannel_inj", "--corner", "typ", "--schematic",
                  "--out", str(tmp_path / "sim")])
    line = next(l for l in result.stdout.splitlines() if l.startswith("tchannel_inj typ:"))
    number = r"[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?"
    bench = {k: float(v) for k, v in re.findall(rf"(\w+)=({number})(?=,|$)", line)}
    channel = switch.Channel()
    runs = []
    for vin in switch.INPUTS:
        study_run = switch.Run("inj", "typ", 1.08, switch.inj_deck(channel, vin, switch.Timing()))
        runs.append(switch.simulate(study_run, channel, tmp_path / f"inj_{vin}"))
    for study_run, name in zip(runs, ("step_0p1_mv", "step_0p55_mv", "step_1p0_mv")):
        assert study_run.values["step_mv"] == pytest.approx(bench[name], abs=0.02)
    assert min(r.values["shunt_gap_ns"] for r in runs) == pytest.approx(bench["gap_min_ns"], abs=0.002)
    assert max(abs(r.values["vcm_charge_fc"]) for r in runs) == pytest.approx(bench["vcm_max_fc"], rel=0.01)


# NONOVERLAP TABLES
import nonoverlap as study_nonoverlap  # noqa: E402

GOOD_EN = {"ph1_powerup_max_v": 0.07, "ph2_powerup_v": 1.08, "start_ph1_ratio": 0.9999, "en_low_gap_ns": 0.8,
           "hold_ph1_max_v": 0.0002, "restart_ph1_ratio": 0.9999, "ph1_en_low_max_v": 0.0003, "en_early_gap_ns": 0.8,
           "ph1_pulses": 6, "ph2_pulses": 6}


def test_reads_signoff_sim_lines():
    text = ("en_stop typ vdd=1.08: en_low_gap_ns=0.8767, ph2_powerup_v=1.08, hold_ph1_max_v=2.3684e-4\n"
            "en_stop typ vdd=1.32: en_low_gap_ns=.64184, ph2_powerup_v=1.32, hold_ph1_max_v=-1e-05\n"
            "phasegap typ vdd=1.08: gap_min_ns=0.5\nNot a sign-off.\n")
    assert study_nonoverlap.parse(text, "en_stop") == {
        1.08: {"en_low_gap_ns": 0.8767, "ph2_powerup_v": 1.08, "hold_ph1_max_v": 2.3684e-4},
        1.32: {"en_low_gap_ns": 0.64184, "ph2_powerup_v": 1.32, "hold_ph1_max_v": -1e-05}}


@pytest.mark.parametrize("item", ["en_low_gap_ns=nan", "en_low_gap_ns=", "en_low_gap_ns 0.8", "ratio=1.0.2"])
def test_refuses_a_garbled_figure(item):
    with pytest.raises(study_nonoverlap.StudyError, match="unreadable"):
        study_nonoverlap.parse(f"en_stop typ vdd=1.08: ph2_powerup_v=1.08, {item}\n", "en_stop")


@pytest.mark.parametrize("name, value, vdd, step, passes", [
    ("en_low_gap_ns", 0.3, 1.08, "en_low", True),
    ("en_low_gap_ns", 0.2999, 1.08, "en_low", False),
    ("en_low_gap_ns", 0.0, 1.08, "en_low", False),
    ("ph1_powerup_max_v", 0.1079, 1.08, "powerup", True),
    ("ph1_powerup_max_v", 0.1081, 1.08, "powerup", False),
    ("ph1_powerup_max_v", 0.131, 1.32, "powerup", True),
    ("ph2_powerup_v", 0.973, 1.08, "powerup", True),
    ("ph2_powerup_v", 0.9719, 1.08, "powerup", False),
    ("start_ph1_ratio", 0.981, 1.08, "start", True),
    ("start_ph1_ratio", 0.98, 1.08, "start", False),
    ("start_ph1_ratio", 1.02, 1.08, "start", False),
    ("restart_ph1_ratio", 0.0, 1.08, "restart", False),
    ("hold_ph1_max_v", 0.1081, 1.08, "hold", False),
    ("ph1_en_low_max_v", 0.1079, 1.08, "phase2", True),
    ("ph1_en_low_max_v", 1.08, 1.08, "phase2", False),
    ("en_early_gap_ns", 0.3, 1.32, "en_early", True),
    ("en_early_gap_ns", 0.2999, 1.32, "en_early", False),
    ("en_early_gap_ns", -0.14, 1.08, "en_early", False),
    ("ph1_pulses", 5, 1.08, "pulses", False),
    ("ph1_pulses", 7, 1.08, "pulses", False),
    ("ph2_pulses", 7, 1.08, "pulses", False),
    ("ph2_pulses", 5, 1.08, "pulses", False),
])
def test_en_checks_at_their_limits(name, value, vdd, step, passes):
    figures = dict(GOOD_EN, ph2_powerup_v=vdd)
    figures[name] = value
    checks = study_nonoverlap.en_checks(figures, vdd)
    assert checks[step] is passes
    assert all(passed for other, passed in checks.items() if other != step)


@pytest.mark.parametrize("missing", ["restart_ph1_ratio", "en_early_gap_ns", "ph2_pulses"])
def test_en_checks_need_every_figure(missing):
    figures = dict(GOOD_EN)
    del figures[missing]
    with pytest.raises(KeyError):
        study_nonoverlap.en_checks(figures, 1.08)
