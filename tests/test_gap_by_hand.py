import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "study"))
import gap_by_hand  # noqa: E402

VDD = 1.2
LOW, HIGH = 0.12, 1.08


def ramp(time, start, rising, width=0.1e-9):
    """A 0 to VDD ramp (or back) that starts at start and lasts width."""
    values = []
    for t in time:
        part = min(max((t - start) / width, 0.0), 1.0)
        values.append(VDD * (part if rising else 1 - part))
    return values


def pulse(time, on, off, high_active=True):
    """A net that turns on at on and off at off, as a gate of the bench does."""
    up = ramp(time, on, high_active)
    down = ramp(time, off, not high_active)
    return [min(a, b) if high_active else max(a, b) for a, b in zip(up, down)]


def columns(edges):
    """Waveforms with each net's on and off start time from edges (ns), sampled every 10 ps."""
    time = [index * 10e-12 for index in range(1001)]
    data = {"time": time, "v(vdd)": [VDD] * len(time)}
    for net, (on, off, high_active) in edges.items():
        data[f"v({net})"] = pulse(time, on * 1e-9, off * 1e-9, high_active)
    return data


# nmos-type nets are on when high, their complements when low. Phase 2 is on at the start, as in the bench.
EDGES = {
    "ph2": (-1, 1.0, True), "ph2b": (-1, 1.0, False), "ph1": (1.5, 4.0, True), "ph1b": (1.5, 4.0, False),
    "x1.xch0_gs": (-1, 1.2, True), "x1.xch0_gsb": (-1, 1.2, False),
    "x1.xch0_go": (1.8, 4.2, True), "x1.xch0_gob": (1.8, 4.2, False),
    "x1.xch0_gi": (1.9, 4.3, True), "x1.xch0_gib": (1.9, 4.3, False),
}


def test_crossing_interpolates():
    time = [0.0, 1.0, 2.0]
    assert gap_by_hand.crossing(time, [0.0, 1.0, 2.0], 0.25, True) == pytest.approx(0.25)
    assert gap_by_hand.crossing(time, [2.0, 1.0, 0.0], 1.5, False) == pytest.approx(0.5)


def test_missing_crossing_is_an_error():
    with pytest.raises(gap_by_hand.HandError, match="no rising crossing"):
        gap_by_hand.crossing([0.0, 1.0], [0.0, 0.1], 0.5, True)


def with_phase2_back(edges, at):
    """Phase 2 and the shunt return after phase 1, so that the second halves of both gaps exist."""
    data = columns(edges)
    time = data["time"]
    for net, high_active in (("ph2", True), ("ph2b", False), ("x1.xch0_gs", True), ("x1.xch0_gsb", False)):
        back = ramp(time, at[net] * 1e-9, high_active)
        data[f"v({net})"] = [max(a, b) if high_active else min(a, b) for a, b in zip(data[f"v({net})"], back)]
    return data


RETURN = {"ph2": 4.6, "ph2b": 4.6, "x1.xch0_gs": 4.9, "x1.xch0_gsb": 4.9}


def test_gaps_read_from_known_edges():
    # off at 10 % (or 90 %) is 90 % of the way down a 0.1 ns ramp, on is 10 % of the way up
    gaps = gap_by_hand.gaps(with_phase2_back(EDGES, RETURN))
    assert gaps["gap_close_0_ns"] == pytest.approx((1.8 + 0.01) - (1.2 + 0.09), abs=1e-6)
    assert gaps["gap_open_0_ns"] == pytest.approx((4.9 + 0.01) - (4.3 + 0.09), abs=1e-6)
    assert gaps["gap_21_1_ns"] == pytest.approx((1.5 + 0.01) - (1.0 + 0.09), abs=1e-6)
    assert gaps["gap_12_1_ns"] == pytest.approx((4.6 + 0.01) - (4.0 + 0.09), abs=1e-6)


@pytest.mark.parametrize("late", ["x1.xch0_go", "x1.xch0_gi"])
def test_close_gap_takes_the_earliest_series_gate(late):
    edges = dict(EDGES)
    for net in (late, late + "b"):
        on, off, high = edges[net]
        edges[net] = (on + 0.3, off, high)
    gaps = gap_by_hand.gaps(with_phase2_back(edges, RETURN))
    earliest = min(edges["x1.xch0_go"][0], edges["x1.xch0_gi"][0])
    assert gaps["gap_close_0_ns"] == pytest.approx(earliest + 0.01 - 1.29, abs=1e-6)


def test_raw_file_is_read():
    text = ("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(ph1)\tvoltage\n"
            "Values:\n 0\t0.000000e+00\n\t1.000000e-01\n 1\t1.000000e-11\n\t2.000000e-01\n")
    data = gap_by_hand.read_raw(text)
    assert data["time"] == [0.0, 1e-11]
    assert data["v(ph1)"] == [0.1, 0.2]


@pytest.mark.parametrize("text", ["", "Title: x\nNo. Variables: 2\nVariables:\n\t0\ttime\ttime\nValues:\n 0\t0.0\n",
                                  "Title: x\nNo. Variables: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
                                  "Values:\n 0\t0.000000e+00\n\t1.000000e-01\n 1\t1.000000e-11\n"])
def test_garbled_raw_file_is_an_error(text):
    with pytest.raises(gap_by_hand.HandError):
        gap_by_hand.read_raw(text)


def test_printed_figure_missing_is_an_error():
    with pytest.raises(gap_by_hand.HandError, match="gap_open_0_ns"):
        gap_by_hand.printed("gap_close_0_ns = 0.5\ngap_21_1_ns = 0.4\ngap_12_1_ns = 0.4\n")


def test_garbled_printed_figure_is_an_error():
    log = "gap_close_0_ns = 0.5x\ngap_open_0_ns = 0.5\ngap_21_1_ns = 0.4\ngap_12_1_ns = 0.4\n"
    with pytest.raises(gap_by_hand.HandError, match="gap_close_0_ns"):
        gap_by_hand.printed(log)
