"""Cases found against the T channel before amux4 exists, each listed until it holds."""

import subprocess
import sys

import pytest

from conftest import ROOT
from test_review_cases import pending_reason

sys.path.insert(0, str(ROOT / "study"))
import bench_cost  # noqa: E402
import pairs  # noqa: E402
import switch  # noqa: E402


def inject(tmp_path, corner, vdd, vin, timing):
    channel = switch.Channel()
    run = switch.Run("inj", corner, vdd, switch.inj_deck(channel, vin, timing))
    return switch.simulate(run, channel, tmp_path / "inj").values


# With 0.1 ns input edges, an input gap of 0.38 ns between the starts of the S and H edges is 0.3 ns
# between S below 10 % and H above 10 %, the phase generator's own gap. The channel alone still loses it; on the
# block the control gives more, and the gap row holds at every switch gate (amux4 notes, Gap).
@pytest.mark.xfail(strict=False, reason="the channel's drivers take up to 0.16 ns of the phase gap, so 0.3 ns at "
                   "its pins leaves 0.14 ns at the switch gates at ss_hot")
def test_phase_gap_reaches_the_switch_gates(tmp_path):
    figures = inject(tmp_path, "ss_hot", 1.08, 0.55, switch.Timing(gap=0.38))
    assert figures["shunt_gap_ns"] >= 0.3


# The select cell's pair at fs_cold and 1.32 V, where the channel's window is narrowest (SB at most 4.4 ps
# early), before layout on the extracted channel.
def test_injection_through_the_select_pairs(root, tmp_path):
    result = subprocess.run(["signoff", "extract", "signoff/amux4.toml", "tchannel"], cwd=root, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    values = pairs.run(("split", 4, "fs_cold", 1.32, 0.1), tmp_path)
    assert abs(values["step_mv"]) <= 2.0
    assert -4.4 <= values["skew_open_ps"] <= 29.6


@pytest.mark.xfail(strict=False, reason="lonbar:miss:ci_budget: the ron bench took 45 to 78 core-s a run in the CI run at ddcf7d5 "
                   "against its 40 core-s ceiling, the amux4 bench shapes cost 25 to 48 times the 4.5 core-s a "
                   "yield run may take, and ron_mc and gap_mc are not written yet (amux4 notes, Bench cost)")
def test_ron_shape_fits_the_yield_ceiling(root, tmp_path):
    pending_reason(root, "lonbar:miss:ci_budget")
    result = subprocess.run(["signoff", "extract", "signoff/amux4.toml", "tchannel", "select", "nonoverlap"], cwd=root,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    seconds, _ = bench_cost.run("ron", "typ", 1.08, tmp_path, klu=True)
    assert 4 * seconds <= 4.5       # four channels a run
