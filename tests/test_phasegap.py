import re
import sys
from types import SimpleNamespace

import pytest

from conftest import ROOT
from test_benches import simulate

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
# Every stand-in edge is a 100 ps ramp, so a rising edge passes 10 % of VDD 10 ps after it starts and 90 % after
# 90 ps, and a falling edge passes 90 % after 10 ps and 10 % after 90 ps. PH1B lags PH1 by 50 ps and PH2B leads
# PH2 by 50 ps. For a CLK edge at T and a gap g (both in ns) the edges start at:
#
#   1 to 2   PH1 falls T + 0.50 (10 % at T + 0.59)   PH1B rises T + 0.55 (90 % at T + 0.64, later, phase 1 off)
#            PH2B falls T + 0.63 + g (90 % at T + 0.64 + g, earlier, phase 2 on)   PH2 rises T + 0.68 + g
#   2 to 1   PH2B rises T + 0.45 (90 % at T + 0.54)   PH2 falls T + 0.50 (10 % at T + 0.59, later, phase 2 off)
#            PH1 rises T + 0.58 + g (10 % at T + 0.59 + g, earlier, phase 1 on)   PH1B falls T + 0.63 + g
#
# so each gap is g. The window holds the 1 to 2 transitions at 35, 55 and 75 ns and the 2 to 1 ones at 25, 45
# and 65 ns. The transitions at 5 ns and 15 ns have g = 0.2 ns and lie before the window.
@pytest.mark.parametrize("stub, gap_12, gap_21", [
    ("nonoverlap_gap12_305.sp", 0.305, 0.42),
    ("nonoverlap_gap12_295.sp", 0.295, 0.42),
    ("nonoverlap_gap21_305.sp", 0.42, 0.305),
    ("nonoverlap_gap21_295.sp", 0.42, 0.295),
])
@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_gap_against_hand_calculation(bench, stub, gap_12, gap_21, vdd):
    figures, output, _ = bench("tb_phasegap", stub, {"vdd": vdd})
    assert figures["gap_12_ns"] == pytest.approx(gap_12, abs=0.002), output
    assert figures["gap_21_ns"] == pytest.approx(gap_21, abs=0.002)
    assert figures["gap_min_ns"] == pytest.approx(min(gap_12, gap_21), abs=0.002)
    assert (figures["gap_min_ns"] >= LIMIT_NS) == (min(gap_12, gap_21) > LIMIT_NS)
    assert figures["transitions_12"] == 3
    assert figures["transitions_21"] == 3


# After the edge at 35 ns PH2B passes 90 % at 35.56 ns, before PH1B at 35.64 ns (g = -0.08 ns). After the edge
# at 45 ns PH1 passes 10 % at 45.49 ns, before PH2 at 45.59 ns (g = -0.1 ns).
def test_overlap_is_a_negative_gap(bench):
    figures, output, _ = bench("tb_phasegap", "nonoverlap_overlap.sp")
    assert figures["gap_12_ns"] == pytest.approx(-0.08, abs=0.002), output
    assert figures["gap_21_ns"] == pytest.approx(-0.1, abs=0.002)
    assert figures["gap_min_ns"] == pytest.approx(-0.1, abs=0.002)
    assert figures["transitions_12"] == 3
    assert figures["transitions_21"] == 3


# Both stand-ins keep gaps of 0.4 ns wherever they do switch, so only the count can fail them.
@pytest.mark.parametrize("stub, transitions_12, transitions_21", [
    ("nonoverlap_stuck.sp", 2, 3),
    ("nonoverlap_no_phase1.sp", 0, 0),
])
def test_missing_edge_fails_the_gap(bench, stub, transitions_12, transitions_21):
    figures, output, status = bench("tb_phasegap", stub)
    assert status == 0 and not re.search(r"error", output, re.I), output
    assert figures["gap_min_ns"] <= 0
    assert figures["transitions_12"] == transitions_12
    assert figures["transitions_21"] == transitions_21


@pytest.mark.parametrize("name", ["tb_phasegap", "tb_nonoverlap_en"])
def test_missing_cell_is_an_error(bench, name):
    figures, output, _ = bench(name, "missing.sp")
    assert re.search(r"error", output, re.I), output
    assert not {"gap_min_ns", "en_low_gap_ns", "start_ph1_ratio"} & set(figures)


# EN
# The stand-ins switch with the edges above and g = 0.35 ns, timed from the CLK or EN edge that moves them.
# PH1 is above half VDD from T + 0.98 ns after the edge that starts phase 1 to T + 0.55 ns after the edge that
# ends it, so a whole phase 1 is 10 - 0.43 = 9.57 ns wide. EN falls at 102 ns, passes half VDD at 102.05 ns, and
# phase 1 is off at 102.64 ns, which is 0.59 ns later.
#
# nonoverlap_en_short.sp starts phase 1 as EN rises at 50 ns and 115 ns, and the next CLK edge ends it, which
# gives (55.55 - 50.98) / 9.57 = 0.4775 and (122.55 - 115.98) / 9.57 = 0.6865. After that its phases run one
# CLK edge off, so CLK stops in phase 2 when EN falls at 102 ns and in phase 1 when EN falls at 160 ns.
#
# nonoverlap_en_ignored.sp follows CLK only. Phase 1 lasts from 95 ns to the CLK edge at 122 ns, and the pulse
# started at 152 ns never ends before EN falls at 160 ns, so the restart ratio has no second pulse.
@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_en_sequence_of_a_correct_cell(bench, vdd):
    figures, output, _ = bench("tb_nonoverlap_en", "nonoverlap_en_good.sp", {"vdd": vdd})
    assert all(en_checks(figures, vdd).values()), output
    assert figures["ph2_powerup_v"] == pytest.approx(vdd, abs=1e-3)
    assert figures["start_ph1_ratio"] == pytest.approx(1, abs=1e-3)
    assert figures["restart_ph1_ratio"] == pytest.approx(1, abs=1e-3)
    assert figures["en_low_gap_ns"] == pytest.approx(0.35, abs=0.002)
    assert figures["en_low_delay_ns"] == pytest.approx(0.59, abs=0.002)


@pytest.mark.parametrize("stub, failing, start, restart", [
    ("nonoverlap_en_ignored.sp", {"en_low", "hold", "restart", "phase2"}, 1, 0),
    ("nonoverlap_en_short.sp", {"start", "en_low", "hold", "restart", "phase2"}, 0.4775, 0.6865),
])
def test_en_faults_are_told_apart(bench, stub, failing, start, restart):
    figures, output, status = bench("tb_nonoverlap_en", stub)
    assert status == 0 and not re.search(r"error", output, re.I), output
    checks = en_checks(figures, 1.08)
    assert {name for name, passed in checks.items() if not passed} == failing
    assert figures["start_ph1_ratio"] == pytest.approx(start, abs=1e-3)
    assert figures["restart_ph1_ratio"] == pytest.approx(restart, abs=1e-3)
    assert figures["en_low_gap_ns"] <= 0
    assert figures["en_low_delay_ns"] == 1000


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
    # The schematic at typ and 1.08 V is simulated once with the waveforms written out, and each gap in
    # the bench's window is read again from the four edges around each CLK edge.
    deck = built("xschem/tb_phasegap.spice").read_text()
    deck = deck.replace("tran 10p 85n\n", "tran 10p 85n\nwrdata waves.txt v(ph1) v(ph1b) v(ph2) v(ph2b)\n", 1)
    cell = SimpleNamespace(netlist=lambda: "")
    run = switch.Run("phasegap", "typ", 1.08, deck.split("\n", 1)[1].replace(".end\n", ""))
    figures = switch.simulate(run, cell, tmp_path).values
    rows = [list(map(float, line.split())) for line in (tmp_path / "waves.txt").read_text().splitlines() if line.strip()]
    time = [row[0] for row in rows]
    ph1, ph1b, ph2, ph2b = ([row[k] for row in rows] for k in (1, 3, 5, 7))
    lo, hi = 0.108, 0.972

    def edge(values, level, direction, after):
        return next(t for t, d in crossings(time, values, level) if d == direction and t > after)

    gaps_12, gaps_21 = [], []
    for clk in (35e-9, 55e-9, 75e-9):
        off = max(edge(ph1, lo, -1, clk), edge(ph1b, hi, +1, clk))
        gaps_12.append(min(edge(ph2, lo, +1, clk), edge(ph2b, hi, -1, clk)) - off)
    for clk in (25e-9, 45e-9, 65e-9):
        off = max(edge(ph2, lo, -1, clk), edge(ph2b, hi, +1, clk))
        gaps_21.append(min(edge(ph1, lo, +1, clk), edge(ph1b, hi, -1, clk)) - off)
    assert figures["gap_12_ns"] == pytest.approx(min(gaps_12) * 1e9, abs=0.001)
    assert figures["gap_21_ns"] == pytest.approx(min(gaps_21) * 1e9, abs=0.001)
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
