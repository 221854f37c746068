"""Ron of the extracted channel with its pad's rppd at ss_cold, the corner of the least margin, in CI.

amux4's own Ron bench costs about 98 core-seconds a run, so the rows that read it stay outside CI
(lonbar:miss:ci_budget). This check takes the part of the path that the block's extraction measures, the
channel and the rppd, at the corner and input where amux4_ron found its largest figure."""

import os
import subprocess
import sys

from conftest import ROOT

sys.path.insert(0, str(ROOT / "study"))
import switch  # noqa: E402

LIMIT_OHM = 2000

DECK = """.option klu reltol=1e-5 vntol=1e-8
.include {extracted}
x1 pad out mid vcm s sb h hb vdd 0 tchannel
XR src pad 0 rppd w=2e-6 l=1.1e-6 b=0
Vdd vdd 0 {{vdd}}
Vcm vcm 0 {{vdd/2}}
Vs s 0 {{vdd}}
Vsb sb 0 0
Vh h 0 0
Vhb hb 0 {{vdd}}
Vsrc src 0 0.1
Iout out 0 10u
.control
dc Vsrc 0.1 1.0 0.01
set drawn = $curplot
alter Iout dc = -10u
dc Vsrc 0.1 1.0 0.01
let a = ({{$drawn}}.v(src) - {{$drawn}}.v(out)) / 10u
let b = (v(out) - v(src)) / 10u
let ron_max_ohm = vecmax(a)
if vecmax(b) gt ron_max_ohm
  let ron_max_ohm = vecmax(b)
end
print ron_max_ohm
.endc
.end
"""


def channel_ron(root, folder, corner="ss_cold", vdd=1.08):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(switch.spiceinit())
    deck = folder / "run.sp"
    deck.write_text(switch.header(switch.corners()[corner], vdd)
                    + DECK.format(extracted=root / "build" / "extracted" / "tchannel.spice"))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    values = switch.parse(result.stdout)
    assert result.returncode == 0 and "ron_max_ohm" in values, result.stdout + result.stderr
    return values["ron_max_ohm"]


def test_channel_ron_at_ss_cold(root, tmp_path):
    result = subprocess.run(["signoff", "extract", "signoff/amux4.toml", "tchannel"], cwd=root, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    assert channel_ron(root, tmp_path) <= LIMIT_OHM
