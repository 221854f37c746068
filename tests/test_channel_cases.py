"""Cases found against the T channel before amux4 exists, each listed until it holds."""

import sys

import pytest

from conftest import ROOT
from test_review_cases import pending_reason

sys.path.insert(0, str(ROOT / "study"))
import switch  # noqa: E402


def inject(tmp_path, corner, vdd, vin, timing):
    channel = switch.Channel()
    run = switch.Run("inj", corner, vdd, switch.inj_deck(channel, vin, timing))
    return switch.simulate(run, channel, tmp_path / "inj").values


# With 0.1 ns input edges, an input gap of 0.38 ns between the starts of the S and H edges is 0.3 ns
# between S below 10 % and H above 10 %, the phase generator's own gap.
@pytest.mark.xfail(strict=False, reason="lonbar:miss:channel_gap_loss: the channel's drivers take up to 0.16 ns "
                   "of the phase gap, so 0.3 ns at its pins leaves 0.14 ns at the switch gates at ss_hot")
def test_phase_gap_reaches_the_switch_gates(root, tmp_path):
    pending_reason(root, "lonbar:miss:channel_gap_loss")
    figures = inject(tmp_path, "ss_hot", 1.08, 0.55, switch.Timing(gap=0.38))
    assert figures["shunt_gap_ns"] >= 0.3


@pytest.mark.xfail(strict=False, reason="lonbar:miss:control_skew: 30 ps between S and SB at the cell's pins "
                   "moves the step past 2 mV")
def test_injection_with_skewed_controls(root, tmp_path):
    pending_reason(root, "lonbar:miss:control_skew")
    figures = inject(tmp_path, "fs_cold", 1.32, 0.1, switch.Timing(skew=-0.03))
    assert abs(figures["step_mv"]) <= 2.0
