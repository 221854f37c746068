import importlib.util
import re
import sys
from types import SimpleNamespace

import pytest

from conftest import ROOT
from test_benches import CASES, simulate

sys.path.insert(0, str(ROOT / "study"))
import switch  # noqa: E402
from nonoverlap import en_checks  # noqa: E402

LIMIT_NS = 0.3


@pytest.fixture
def bench(root, tmp_path, built):
    def run(name, stub, params=None):
        built(f"xschem/{name}.spice")
        return simulate(root, tmp_path, name, stub, params, cell="nonoverlap")
    return run


# PHASEGAP
# The stand-ins are typed out by tests/cases/stubs/phasegap_stubs.py. Every edge is a 100 ps ramp, so a rising
# edge passes 10 % of VDD 10 ps after it starts and 90 % after 90 ps, and a falling edge passes 90 % after 10 ps
# and 10 % after 90 ps. PH1B lags PH1 by 50 ps and PH2B leads PH2 by 50 ps. For a CLK or EN ramp that starts at T
# and a gap g (both in ns) the edges start at:
#
#   1 to 2   PH1 falls T + 0.50 (10 % at T + 0.59)   PH1B rises T + 0.55 (90 % at T + 0.64, later, phase 1 off)
#            PH2B falls T + 0.63 + g (90 % at T + 0.64 + g, earlier, phase 2 on)   PH2 rises T + 0.68 + g
#   2 to 1   PH2B rises T + 0.45 (90 % at T + 0.54)   PH2 falls T + 0.50 (10 % at T + 0.59, later, phase 2 off)
#            PH1 rises T + 0.58 + g (10 % at T + 0.59 + g, earlier, phase 1 on)   PH1B falls T + 0.63 + g
#
# so each gap is g. The window holds the 2 to 1 transitions at 21 and 37 ns and the 1 to 2 ones at 29 and 45 ns;
# the one at 13 ns has g = 0.2 ns and lies before it. The EN tests start phase 1 at the CLK edges at 53 to 77 ns
# with g = 0.45 ns, like the transition at 5 ns that the bench's first run sees. PH1 passes 10 % there at
# 5 + 0.59 + 0.45 = 6.04 ns, so the bench reads a delay of 1.04 ns and a gap of 0.45 ns, and EN falls through
# half VDD at 54.04, 62.19, 70.34 and 78.49 ns, 0.15 ns later in each test. Each EN fall ends phase 1 with its
# own gap.
@pytest.mark.parametrize("stub, gap_12, gap_21, gap_en", [
    ("nonoverlap_gap12_305.sp", 0.305, 0.42, 0.45),
    ("nonoverlap_gap12_295.sp", 0.295, 0.42, 0.45),
    ("nonoverlap_gap21_305.sp", 0.42, 0.305, 0.45),
    ("nonoverlap_gap21_295.sp", 0.42, 0.295, 0.45),
    ("nonoverlap_forced_305.sp", 0.305, 0.42, 0.305),
    ("nonoverlap_forced_295.sp", 0.295, 0.42, 0.295),
])
@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_gap_against_hand_calculation(bench, stub, gap_12, gap_21, gap_en, vdd):
    figures, output, _ = bench("tb_phasegap", stub, {"vdd": vdd})
    assert figures["gap_12_ns"] == pytest.approx(gap_12, abs=0.002), output
    assert figures["gap_21_ns"] == pytest.approx(gap_21, abs=0.002)
    assert figures["gap_en_ns"] == pytest.approx(gap_en, abs=0.002)
    assert figures["gap_min_ns"] == pytest.approx(min(gap_12, gap_21), abs=0.002)
    assert (figures["gap_min_ns"] >= LIMIT_NS) == (min(gap_12, gap_21) > LIMIT_NS)
    assert figures["en_delay_ns"] == pytest.approx(1.04, abs=0.002)
    assert figures["en_step_ns"] == pytest.approx(0.15, abs=0.001)
    for name in ("transitions_12", "transitions_21", "phase1_starts", "phase2_starts"):
        assert figures[name] == 6, name
    assert figures["transitions_en"] == 4


# After the edge at 21 ns PH1 passes 10 % at 21.49 ns, before PH2 at 21.59 ns (g = -0.1 ns). After the edge
# at 29 ns PH2B passes 90 % at 29.56 ns, before PH1B at 29.64 ns (g = -0.08 ns). In the forced stand-in phase 2
# starts 0.14 ns before phase 1 is off after the second EN fall, as the landed generator did.
@pytest.mark.parametrize("stub, gap_12, gap_21, gap_en", [
    ("nonoverlap_overlap.sp", -0.08, -0.1, 0.45),
    ("nonoverlap_forced_overlap.sp", -0.14, 0.42, -0.14),
])
def test_overlap_is_a_negative_gap(bench, stub, gap_12, gap_21, gap_en):
    figures, output, _ = bench("tb_phasegap", stub)
    assert figures["gap_12_ns"] == pytest.approx(gap_12, abs=0.002), output
    assert figures["gap_21_ns"] == pytest.approx(gap_21, abs=0.002)
    assert figures["gap_en_ns"] == pytest.approx(gap_en, abs=0.002)
    assert figures["gap_min_ns"] == pytest.approx(min(gap_12, gap_21), abs=0.002)
    assert figures["transitions_12"] == 6
    assert figures["transitions_21"] == 6


# The first two stand-ins keep gaps of 0.4 ns wherever they do switch and ignore EN, so only the count can fail
# them. Both switch every 10 ns. The first ends phase 1 at 35.5 and 55.5 ns, starts it at 25.98, 45.98 and
# 65.98 ns and then never ends it, and starts phase 2 at 16.09, 36.09 and 56.09 ns in the window. The second
# never starts phase 1 and starts phase 2 four times. The third turns phase 2 off and on again after an EN fall
# with no phase 1 between, which only the count of phase 2 starts sees.
@pytest.mark.parametrize("stub, transitions_12, transitions_21, starts_1, starts_2", [
    ("nonoverlap_stuck.sp", 2, 3, 3, 3),
    ("nonoverlap_no_phase1.sp", 0, 0, 0, 4),
    ("nonoverlap_double_phase2.sp", 6, 6, 6, 7),
])
def test_missing_edge_fails_the_gap(bench, stub, transitions_12, transitions_21, starts_1, starts_2):
    figures, output, status = bench("tb_phasegap", stub)
    assert status == 0 and not re.search(r"error", output, re.I), output
    assert figures["gap_min_ns"] <= 0
    assert figures["transitions_12"] == transitions_12
    assert figures["transitions_21"] == transitions_21
    assert figures["phase1_starts"] == starts_1
    assert figures["phase2_starts"] == starts_2


# RUNT
# The runt search moves an EN fall between 5.44 ns and 6.04 ns, with PH1's first 10 % crossing at 6.04 ns as
# above. The stand-ins sample EN at 5.8 ns through a switch that opens at 5.8006 ns behind 1 ps of RC, so phase
# 1 starts only when EN passes half VDD after about 5.7996 ns, which the bench reads as -0.2404 ns from that
# crossing. EN is low again at 6.3 ns, so phase 1 ends as after an EN fall at 6 ns, with the runt gap. A stand-in
# that ignores EN has phase 1 started at the early end of the search (stuck), or never (no phase 1), and both
# leave a runt gap of 0.
@pytest.mark.parametrize("stub, gap, offset, peak", [
    ("nonoverlap_runt_305.sp", 0.305, -0.2404, 1.0),
    ("nonoverlap_runt_295.sp", 0.295, -0.2404, 1.0),
    ("nonoverlap_runt_overlap.sp", -0.1, -0.2404, 1.0),
    ("nonoverlap_gap12_295.sp", 0.45, -0.2404, 1.0),
    ("nonoverlap_stuck.sp", 0.0, 0.0, 0.0),
    ("nonoverlap_no_phase1.sp", 0.0, 0.0, 0.0),
])
def test_runt_against_hand_calculation(bench, stub, gap, offset, peak):
    figures, output, status = bench("tb_nonoverlap_runt", stub)
    assert status == 0 and not re.search(r"error", output, re.I), output
    assert figures["gap_runt_ns"] == pytest.approx(gap, abs=0.002)
    assert (figures["gap_runt_ns"] >= LIMIT_NS) == (gap > LIMIT_NS)
    assert figures["runt_offset_ns"] == pytest.approx(offset, abs=0.001)
    assert figures["runt_ph1_peak"] == pytest.approx(peak, abs=1e-3)


def test_stand_ins_are_the_typed_out_ones():
    spec = importlib.util.spec_from_file_location("phasegap_stubs", ROOT / CASES / "phasegap_stubs.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    for name, (title, steps) in script.STUBS.items():
        assert (ROOT / CASES / f"{name}.sp").read_text() == script.stub(title, steps), name


@pytest.mark.parametrize("name", ["tb_phasegap", "tb_nonoverlap_en", "tb_nonoverlap_runt"])
def test_missing_cell_is_an_error(bench, name):
    figures, output, _ = bench(name, "missing.sp")
    assert re.search(r"error", output, re.I), output
    assert not {"gap_min_ns", "en_low_gap_ns", "start_ph1_ratio", "gap_runt_ns"} & set(figures)


# EN
# The stand-ins switch with the edges above and g = 0.35 ns, timed from the CLK or EN edge that moves them.
# PH1 is above half VDD from T + 0.98 ns after the edge that starts phase 1 to T + 0.55 ns after the edge that
# ends it, so a whole phase 1 is 10 - 0.43 = 9.57 ns wide. EN falls at 102 ns, passes half VDD at 102.05 ns, and
# phase 1 is off at 102.64 ns, which is 0.59 ns later. The bench's first run sees PH1 pass 10 % at 55.94 ns, so
# the last EN fall starts at 170 + 0.94 + 0.2 - 0.05 = 171.09 ns, and the correct stand-in ends that phase 1
# with the same delay and gap. Each phase starts six times after power-up.
#
# nonoverlap_en_short.sp starts phase 1 as EN rises at 50 ns, 115 ns and 165 ns, and the next CLK edge ends it,
# which gives (55.55 - 50.98) / 9.57 = 0.4775 and (122.55 - 115.98) / 9.57 = 0.6865. After that its phases run
# one CLK edge off, so CLK stops in phase 2 when EN falls at 102 ns and in phase 1 when EN falls at 160 ns. Its
# first PH1 rise after 55 ns is at 65.94 ns, so the bench caps the delay at 4 ns and the last EN fall lands in
# phase 2. Each phase rises seven times.
#
# nonoverlap_en_ignored.sp follows CLK only. Phase 1 lasts from 95 ns to the CLK edge at 122 ns, the pulse
# started at 152 ns ends at the CLK edge at 170 ns, before EN falls, so the restart ratio has no second pulse
# and each phase rises five times.
@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_en_sequence_of_a_correct_cell(bench, vdd):
    figures, output, _ = bench("tb_nonoverlap_en", "nonoverlap_en_good.sp", {"vdd": vdd})
    assert all(en_checks(figures, vdd).values()), output
    assert figures["ph2_powerup_v"] == pytest.approx(vdd, abs=1e-3)
    assert figures["start_ph1_ratio"] == pytest.approx(1, abs=1e-3)
    assert figures["restart_ph1_ratio"] == pytest.approx(1, abs=1e-3)
    for name in ("en_low", "en_early"):
        assert figures[f"{name}_gap_ns"] == pytest.approx(0.35, abs=0.002)
        assert figures[f"{name}_delay_ns"] == pytest.approx(0.59, abs=0.002)
    assert (figures["ph1_pulses"], figures["ph2_pulses"]) == (6, 6)


@pytest.mark.parametrize("stub, failing, start, restart, pulses", [
    ("nonoverlap_en_ignored.sp", {"en_low", "hold", "restart", "phase2", "en_early", "pulses"}, 1, 0, (5, 5)),
    ("nonoverlap_en_short.sp", {"start", "en_low", "hold", "restart", "phase2", "en_early", "pulses"}, 0.4775,
     0.6865, (7, 7)),
])
def test_en_faults_are_told_apart(bench, stub, failing, start, restart, pulses):
    figures, output, status = bench("tb_nonoverlap_en", stub)
    assert status == 0 and not re.search(r"error", output, re.I), output
    checks = en_checks(figures, 1.08)
    assert {name for name, passed in checks.items() if not passed} == failing
    assert figures["start_ph1_ratio"] == pytest.approx(start, abs=1e-3)
    assert figures["restart_ph1_ratio"] == pytest.approx(restart, abs=1e-3)
    for name in ("en_low", "en_early"):
        assert figures[f"{name}_gap_ns"] <= 0
        assert figures[f"{name}_delay_ns"] == 1000
    assert (figures["ph1_pulses"], figures["ph2_pulses"]) == pulses


# Both stand-ins are the correct one up to the last EN fall. In the first, phase 2 starts 0.14 ns before phase 1
# is off, as the landed generator did; in the second the gap holds, but PH2 droops to 60 % of VDD and recovers,
# which counts as a seventh pulse.
@pytest.mark.parametrize("stub, failing, gap, pulses", [
    ("nonoverlap_en_overlap.sp", {"en_early"}, -0.14, (6, 6)),
    ("nonoverlap_en_double.sp", {"pulses"}, 0.35, (6, 7)),
])
def test_en_fall_early_in_phase1(bench, stub, failing, gap, pulses):
    figures, output, status = bench("tb_nonoverlap_en", stub)
    assert status == 0 and not re.search(r"error", output, re.I), output
    checks = en_checks(figures, 1.08)
    assert {name for name, passed in checks.items() if not passed} == failing
    assert figures["en_early_gap_ns"] == pytest.approx(gap, abs=0.002)
    assert figures["en_early_delay_ns"] == pytest.approx(0.59, abs=0.002)
    assert (figures["ph1_pulses"], figures["ph2_pulses"]) == pulses


# SECOND READING
def crossings(time, values, level):
    """Times at which a sampled waveform crosses level, linearly interpolated, with the direction (+1 up)."""
    found = []
    for k in range(1, len(time)):
        a, b = values[k - 1] - level, values[k] - level
        if (a < 0) != (b < 0):
            found.append((time[k - 1] + (time[k] - time[k - 1]) * a / (a - b), 1 if b > a else -1))
    return found


def test_gap_against_a_second_reading(root, tmp_path, built):
    # The schematic at typ and 1.08 V is simulated once with the waveforms written out. Each gap in the bench's
    # window and after each EN fall is read again from the edges around each CLK or EN edge, and each EN fall
    # is read against PH1's 10 % crossing before it.
    deck = built("xschem/tb_phasegap.spice").read_text()
    main = "tran 10p 84n 0 20p\n"
    assert main in deck
    deck = deck.replace(main, main + "wrdata waves.txt v(ph1) v(ph1b) v(ph2) v(ph2b) v(en)\n", 1)
    cell = SimpleNamespace(netlist=lambda: "")
    run = switch.Run("phasegap", "typ", 1.08, deck.split("\n", 1)[1].replace(".end\n", ""))
    figures = switch.simulate(run, cell, tmp_path).values
    rows = [list(map(float, line.split())) for line in (tmp_path / "waves.txt").read_text().splitlines() if line.strip()]
    time = [row[0] for row in rows]
    ph1, ph1b, ph2, ph2b, en = ([row[k] for row in rows] for k in (1, 3, 5, 7, 9))
    lo, hi = 0.108, 0.972

    def edge(values, level, direction, after):
        return next(t for t, d in crossings(time, values, level) if d == direction and t > after)

    def gap_12(after):
        off = max(edge(ph1, lo, -1, after), edge(ph1b, hi, +1, after))
        return min(edge(ph2, lo, +1, after), edge(ph2b, hi, -1, after)) - off

    def gap_21(after):
        off = max(edge(ph2, lo, -1, after), edge(ph2b, hi, +1, after))
        return min(edge(ph1, lo, +1, after), edge(ph1b, hi, -1, after)) - off

    # FIRST PHASE 1
    rise = edge(ph1, lo, +1, 5e-9)
    chain = rise - max(edge(ph2, lo, -1, 5e-9), edge(ph2b, hi, +1, 5e-9))
    assert figures["en_delay_ns"] == pytest.approx((rise - 5e-9) * 1e9, abs=0.001)
    assert figures["en_step_ns"] == pytest.approx(chain / 3 * 1e9, abs=0.001)

    # EN FALLS
    falls = [t for t, d in crossings(time, en, 0.54) if d < 0 and t > 52e-9]
    assert len(falls) == 4
    # The delay of the first run differs from that of a later period by a few picoseconds.
    for k, fall in enumerate(falls):
        offset = fall - edge(ph1, lo, +1, 52e-9 + 8e-9 * k)
        assert offset == pytest.approx(k * chain / 3, abs=6e-12)

    # GAPS
    normal_12 = [gap_12(clk) for clk in (29e-9, 45e-9)]
    forced = [gap_12(fall) for fall in falls]
    normal_21 = [gap_21(clk) for clk in (21e-9, 37e-9, 53e-9, 61e-9, 69e-9, 77e-9)]
    assert figures["gap_12_ns"] == pytest.approx(min(normal_12 + forced) * 1e9, abs=0.001)
    assert figures["gap_21_ns"] == pytest.approx(min(normal_21) * 1e9, abs=0.001)
    assert figures["gap_en_ns"] == pytest.approx(min(forced) * 1e9, abs=0.001)
    assert 0.3 < figures["gap_min_ns"] < 2.0


# Hand calculation: doubling the four 0.25 pF loads adds 4 x 0.25 pF x VDD of charge from the supply
# in each 1 us phase period, 1.08 uA at 1.08 V, whatever the cell draws besides. The rise time of PH1
# is read again from the written waveform.
def test_supply_current_and_edges_against_a_second_reading(tmp_path, built):
    deck = built("xschem/tb_nonoverlap_power.spice").read_text()
    deck = deck.replace("tran 1n 2.3u 0 1n\n", "tran 1n 2.3u 0 1n\nwrdata waves.txt v(ph1)\n", 1)
    body = deck.split("\n", 1)[1].replace(".end\n", "")
    cell = SimpleNamespace(netlist=lambda: "")
    runs = {}
    for load in ("0.25p", "0.5p"):
        folder = tmp_path / load
        loaded = re.sub(r"^(C\w+ ph\w+ 0) 0\.25p", rf"\1 {load}", body, flags=re.M | re.I)
        runs[load] = switch.simulate(switch.Run("power", "typ", 1.08, loaded), cell, folder).values
    added_ua = runs["0.5p"]["supply_ua"] - runs["0.25p"]["supply_ua"]
    assert added_ua == pytest.approx(4 * 0.25e-12 * 1.08 * 1e6 * 1e6, rel=0.05)

    rows = [list(map(float, line.split())) for line in (tmp_path / "0.25p" / "waves.txt").read_text().splitlines()
            if line.strip()]
    time, ph1 = [row[0] for row in rows], [row[1] for row in rows]
    rising_lo = [t for t, d in crossings(time, ph1, 0.108) if d > 0]
    rising_hi = [t for t, d in crossings(time, ph1, 0.972) if d > 0]
    assert runs["0.25p"]["ph1_rise_ps"] == pytest.approx((rising_hi[1] - rising_lo[1]) * 1e12, abs=1.0)
