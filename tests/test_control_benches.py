import importlib.util
import math
import re
import sys

import pytest

from conftest import ROOT
from test_benches import simulate, step_mv

sys.path.insert(0, str(ROOT / "study"))
import control  # noqa: E402

DECODE = "(?:tchannel|select|nonoverlap)"
CONTROL = ("control_nonoverlap.sp", "control_select.sp", "tchannel_inj_fixed.sp")


@pytest.fixture
def bench(root, tmp_path, built):
    def run(name, stubs, params=None, cell=DECODE):
        built(f"xschem/{name}.spice")
        return simulate(root, tmp_path, name, stubs, params, cell)
    return run


# DECODE INJECTION
# The select stand-in opens channel 0 at 5.5 ns; the channel stand-in of the tchannel bench gives
# -1.07 V x 1 fF / 1.001 pF at every level, and SB rises os0 after S falls.
@pytest.mark.parametrize("skew", [-9, 19])
def test_decode_injection_against_hand_calculation(bench, skew):
    figures, output, _ = bench("tb_decode_inj", CONTROL, {"os0": skew})
    for name in ("step_0p1_mv", "step_0p55_mv", "step_1p0_mv", "step_max_mv"):
        assert figures[name] == pytest.approx(step_mv(-1.07, 1e-15), rel=0.02), output
    for name in ("skew_open_0p1_ps", "skew_open_0p55_ps", "skew_open_1p0_ps"):
        assert figures[name] == pytest.approx(skew, abs=0.1)
    assert figures["skew_close_0p55_ps"] == pytest.approx(0, abs=0.1)


def test_decode_injection_without_select_is_an_error(bench):
    figures, output, status = bench("tb_decode_inj", ("control_nonoverlap.sp", "tchannel_inj_fixed.sp"))
    assert status != 0 or "step_max_mv" not in figures, output
    assert "unknown subckt" in output


# DECODE SKEW
# With 20 ps edges a rising gate is past 10 % 2 ps after its edge starts and a falling one 18 ps after,
# so with the 300 ps from S to H in the stand-in the gaps are 300 + min(2, x + 2) - max(18, y + 18) ps.
def gap_ps(late_on, late_off):
    return 300 + min(2, late_on + 2) - max(18, late_off + 18)


@pytest.mark.parametrize("params, worst", [
    ({"os0": 25.0, "os2": -9.0, "hc1": 4.0}, 25.0),
    ({"os0": -25.0, "os2": 9.0, "cs3": 4.0}, -25.0),
    ({"os1": 9.0, "cs2": -31.0}, -31.0),
    ({"os1": -9.0, "ho3": 31.0}, 31.0),
], ids=["late_first", "early_first", "close_early", "shunt_late"])
def test_decode_skew_reads_each_pair_and_the_worst(bench, params, worst):
    figures, output, _ = bench("tb_decode_skew", CONTROL, params)
    for k in range(4):
        for edge, key in (("s_open", "os"), ("s_close", "cs"), ("h_open", "ho"), ("h_close", "hc")):
            assert figures[f"skew_{edge}_{k}_ps"] == pytest.approx(params.get(f"{key}{k}", 0), abs=0.1), output
        assert figures[f"gap_open_{k}_ns"] * 1e3 == pytest.approx(
            gap_ps(params.get(f"hc{k}", 0), params.get(f"os{k}", 0)), abs=0.2)
        assert figures[f"gap_close_{k}_ns"] * 1e3 == pytest.approx(
            gap_ps(params.get(f"cs{k}", 0), params.get(f"ho{k}", 0)), abs=0.2)
    assert figures["skew_max_ps"] == pytest.approx(worst, abs=0.1)
    gaps = [figures[f"gap_{edge}_{k}_ns"] for k in range(4) for edge in ("open", "close")]
    assert figures["gap_min_ns"] == pytest.approx(min(gaps), abs=1e-6)


def test_decode_skew_with_a_missing_edge_gives_no_figure(bench):
    # SB2 rises 20 ns late, after the end of the run, so its skew cannot be read.
    figures, output, _ = bench("tb_decode_skew", CONTROL, {"os2": 20000})
    assert "skew_s_open_2_ps" not in figures and "skew_max_ps" not in figures, output


def crossing(times, values, level, rising):
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError("no crossing")


def read_raw(path):
    """Vectors of an ngspice ASCII raw file by name."""
    header, values = path.read_text().split("Values:")
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+$", header, re.M)
    tokens = values.split()
    step = len(names) + 1
    columns = {name: [] for name in names}
    for start in range(0, len(tokens), step):
        for name, value in zip(names, tokens[start + 1:start + step]):
            columns[name].append(float(value))
    return columns


def test_decode_skew_read_again_from_the_waveform(root, tmp_path, built):
    """One pair's skews read from the written waveform by linear interpolation, beside the bench's figures."""
    built("xschem/tb_decode_skew.spice")
    def write_waves(deck):
        return deck.replace("print skew_max_ps", "set filetype=ascii\nwrite tb.raw v(s1) v(sb1) v(vdd)\nprint skew_max_ps", 1)

    figures, output, _ = simulate(root, tmp_path, "tb_decode_skew", CONTROL, {"os1": 13.0, "cs1": -7.0}, DECODE,
                                  edit=write_waves)
    waves = read_raw(tmp_path / "tb.raw")
    half = waves["v(vdd)"][0] / 2
    times = waves["time"]
    s_rise = crossing(times, waves["v(s1)"], half, True)
    s_fall = crossing(times, waves["v(s1)"], half, False)
    sb_fall = crossing(times, waves["v(sb1)"], half, False)
    sb_rise = crossing(times, waves["v(sb1)"], half, True)
    assert (sb_rise - s_fall) * 1e12 == pytest.approx(figures["skew_s_open_1_ps"], abs=0.05), output
    assert (sb_fall - s_rise) * 1e12 == pytest.approx(figures["skew_s_close_1_ps"], abs=0.05)
    assert figures["skew_s_open_1_ps"] == pytest.approx(13.0, abs=0.1)


# SKEW WINDOW
def sweep(levels):
    return {f"step_{level}_{'m' if skew < 0 else 'p'}{abs(skew)}_mv": value
            for level, points in levels.items() for skew, value in points}


FLAT = [(-30, 0.5), (-20, 0.5), (-10, 0.5), (0, 0.5), (10, 0.5), (20, 0.5), (30, 0.5)]


def test_window_interpolates_each_end():
    points = [(-30, 3.5), (-20, 3.1), (-10, 2.2), (0, 0.9), (10, -0.4), (20, -1.3), (30, -2.5)]
    lead, lag = control.window(points)
    assert lead == pytest.approx((2.0 - 0.9) * -10 / (2.2 - 0.9), abs=1e-9)
    assert lag == pytest.approx(20 + (-2.0 + 1.3) * 10 / (-2.5 + 1.3), abs=1e-9)


def test_window_is_the_sweep_end_when_nothing_crosses():
    assert control.window(FLAT) == (-30, 30)


@pytest.mark.parametrize("first, second, expected", [
    ({"0p1": [(-30, 2.5), (-20, 2.1), (-10, 1.9)] + FLAT[3:]}, {"0p1": FLAT[:4] + [(10, 1.0), (20, 2.2), (30, 3)]},
     (-20 + 10 * 0.1 / 0.2, 10 + 10 * 1.0 / 1.2)),
], ids=["lead_in_first_lag_in_second"])
def test_common_window_takes_the_narrowest_in_both_orders(first, second, expected):
    runs = []
    for index, levels in enumerate((first, second)):
        full = {"0p1": FLAT, "0p55": FLAT, "1p0": FLAT}
        full.update(levels)
        runs.append((f"corner{index}", 1.08, sweep(full)))
    for order in (runs, runs[::-1]):
        low, high, worst = control.common_window(order)
        assert (low, high) == pytest.approx(expected, abs=1e-9)
        assert worst["lead"][0] == "corner0" and worst["lag"][0] == "corner1"


@pytest.mark.parametrize("skew, inside", [(-8.3, True), (-8.5, False), (29.9, True), (30.1, False)])
def test_pair_skew_against_the_window(skew, inside):
    figures = {f"skew_s_open_{k}_ps": 0.0 for k in range(4)} | {"skew_max_ps": skew, "gap_min_ns": 0.3}
    figures["skew_s_open_2_ps"] = skew
    outside = control.skews_outside(figures, -8.4, 30.0)
    assert outside == ([] if inside else ["skew_s_open_2_ps"])


def test_window_refuses_a_missing_level_or_point():
    with pytest.raises(control.StudyError):
        control.sweep_curves(sweep({"0p1": FLAT, "0p55": FLAT}))
    with pytest.raises(control.StudyError):
        control.sweep_curves(sweep({"0p1": FLAT, "0p55": FLAT, "1p0": FLAT[1:]}))
    with pytest.raises(control.StudyError):
        control.window([(-10, 0.5), (10, 0.5)])


def test_a_cut_summary_is_completed_from_the_run_log(tmp_path):
    found = control.parse("decode_skew typ vdd=1.08: skew_s_open_0_ps=12.5, gap_open_0_ns=0.5 and 30 more", "decode_skew")
    assert found == {1.08: {"skew_s_open_0_ps": 12.5, "gap_open_0_ns": 0.5}}
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 4232\nskew_max_ps = -1.827000000e+01\nt_s = 1e-9\nt_s = 2e-9\ngap_min_ns = 0.9\n")
    assert control.run_figures(log) == {"skew_max_ps": -18.27, "t_s": 2e-9, "gap_min_ns": 0.9}


def test_garbled_print_is_refused():
    with pytest.raises(control.StudyError):
        control.parse("decode_skew typ vdd=1.08: skew_max_ps=12.0, gap_min_ns=0.3x", "decode_skew")
    with pytest.raises(control.StudyError):
        control.check_figures("decode_skew", {"gap_min_ns": 0.3})


# EN SEQUENCE
# The stand-in leaves every pair idle unless a parameter moves an edge: H0 back 1 ns early overlaps S0,
# S1 at 84.5 ns overlaps S0, and S2 with H2 high to 20 ns overlaps once VDD passes 0.3 V at 11.1 ns.
EN = ("control_nonoverlap.sp", "control_select_en.sp")


@pytest.mark.parametrize("params, sequence, each_en", [
    ({}, 0, 0),
    ({"h0back": 84e-9}, 1, 0),
    ({"s1on": 84.5e-9}, 1, 0),
    ({"h0back": 84e-9, "s1on": 84.5e-9}, 2, 0),
    ({"s2end": 20e-9}, 1, 1),
    ({"s2end": 10e-9}, 0, 1),
], ids=["clean", "series_with_shunt", "two_channels", "both", "during_ramp", "below_threshold"])
def test_en_sequence_counts_moments(bench, params, sequence, each_en):
    # The EN runs start with VDD up, so S2 and H2 high together at their start count in each of them.
    figures, output, _ = bench("tb_decode_en", EN, params, cell="(?:select|nonoverlap)")
    assert figures["moments_sequence"] == sequence, output
    for delay in (0, 200, 400, 600, 800, 1000):
        assert figures[f"moments_en{delay}"] == each_en
    assert figures["moments_total"] == sequence + 6 * each_en
    # The stand-in's PH1 passes 10 % of VDD 2 ps into its 20 ps edge at 5 ns, after the 3 ns of tc.
    assert figures["t_ph1"] == pytest.approx(5.002e-9, abs=1e-13)


# VCM REFERENCE
# Stand-in: 100 kOhm from each rail and 20 pF, four 100 fF middle nodes. At 1.08 V a channel at 0.1 V takes
# VCM down by 0.1 pF x 0.44 V / 20.4 pF when its shunt closes, and the reference recovers with 50 kOhm x
# 20.4 pF. The unloaded copy, after a 1 us ramp, is 0.54 V x (1 - exp(-1)) behind and settles to 1 mV in
# 1 us x ln(341.35).
TAU_US = 50e3 * 20.4e-12 * 1e6


def test_vcm_reference_against_hand_calculation(bench):
    figures, output, _ = bench("tb_vcm_ref", ("control_vcm_ref.sp", "control_tchannel_mid.sp"),
                               cell="(?:tchannel|vcm_ref)")
    assert figures["vcm_error_mv"] == pytest.approx(0, abs=1e-3), output
    assert figures["vcm_ratio"] == pytest.approx(0.5, abs=1e-6)
    assert figures["source_kohm"] == pytest.approx(50, rel=1e-4)
    assert figures["droop_mv"] == pytest.approx(0.1 * 0.44 / 20.4 * 1e3, rel=0.02)
    assert figures["residual_mv"] == pytest.approx(0.1 * 0.44 / 20.4 * 1e3 * math.exp(-0.497 / TAU_US), rel=0.02)
    assert figures["settle_us"] == pytest.approx(math.log(0.54 * (1 - math.exp(-1)) / 1e-3), rel=0.01)


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_benches_and_stand_ins_are_the_typed_out_ones():
    script = load(ROOT / "xschem" / "control_tb_sch.py", "control_tb_sch")
    for name, make in script.BENCHES.items():
        assert (ROOT / "xschem" / f"{name}.sch").read_text() == make(), name
    stubs = load(ROOT / "tests" / "cases" / "stubs" / "control_stubs.py", "control_stubs")
    for name, make in (("control_select.sp", stubs.select_skews), ("control_select_en.sp", stubs.select_sequence)):
        assert (ROOT / "tests" / "cases" / "stubs" / name).read_text() == make(), name
